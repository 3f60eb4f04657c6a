.include rolda_ota.spice
.include rolda_cmfb.spice
.include rolda_cmsense.spice
.include rolda_gain.spice
.include rolda_bias.spice
.include rolda_cbias.spice
.include rolda_seq.spice
.include rolda_outsw.spice

* ota_outp and ota_outn are the amplifier's own output nets, joined to outp and
* outn by the top level and opened only by the loop-gain testbench
.subckt rolda_core vdd vss inp inn outp outn ota_outp ota_outn vocm en gain2 ibias

xseq en bias_on bias_onb casc_on casc_onb ota_on ota_onb vdd vss rolda_seq
xbias ibias vbn vbp1 vbp2 vbpo vbnc_raw vbpc_raw vo1_rep bias_on bias_onb ota_on vdd vss rolda_bias
xcbias vbnc_raw vbpc_raw vbnc vbpc casc_on casc_onb vdd vss rolda_cbias
xota sump sumn ota_outp ota_outn vbp1 vbpo vbn vbnc vbpc vcmfb vo1_rep ota_on ota_onb vdd vss rolda_ota
xcmfb vsense vocm vcmfb vo1_rep vbp2 vbnc_raw ota_on ota_onb vdd vss rolda_cmfb
xsense outp outn vsense vss rolda_cmsense
xgain inp inn sump sumn outp outn gain2 vdd vss rolda_gain
xsw outp outn ota_on ota_onb vdd vss rolda_outsw

* estimated wire loads
xwsp sump vss cparasitic c=40f
xwsn sumn vss cparasitic c=40f
xwop outp vss cparasitic c=60f
xwon outn vss cparasitic c=60f
xwvs vsense vss cparasitic c=20f
xwnc vbnc vss cparasitic c=30f
xwpc vbpc vss cparasitic c=30f
xwib ibias vss cparasitic c=50f
xwbn vbn vss cparasitic c=30f
xwb1 bias_on vss cparasitic c=20f
xwb2 bias_onb vss cparasitic c=20f
xwc1 casc_on vss cparasitic c=20f
xwc2 casc_onb vss cparasitic c=20f
xwo1 ota_on vss cparasitic c=30f
xwo2 ota_onb vss cparasitic c=30f

.ends rolda_core

.subckt rolda vdd vss inp inn outp outn vocm en gain2 ibias
xcore vdd vss inp inn outp outn outp outn vocm en gain2 ibias rolda_core
.ends rolda
