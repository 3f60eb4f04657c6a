rolda enable: short en pulses at full-scale input
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}

* gain2 from the parameter gain, inputs scaled by 1/gain
.param gain=1
vg2 g2x 0 {(gain-1)*vdd}
rg2 g2x gain2 1k

* awake by 6 us; en held low for 2, 30 and 80 ns at 6, 12 and 18 us (plus 5 ns edges);
* off at 24 us, high for 0.2 us at 26 us (shorter than t1), high again at 30 us
ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd}
+ 6u {vdd} 6.005u 0 6.007u 0 6.012u {vdd}
+ 12u {vdd} 12.005u 0 12.035u 0 12.04u {vdd}
+ 18u {vdd} 18.005u 0 18.085u 0 18.09u {vdd}
+ 24u {vdd} 24.005u 0
+ 26u 0 26.005u {vdd} 26.2u {vdd} 26.205u 0
+ 30u 0 30.005u {vdd})
ren enx en 1k

* +1.5 V differential held
vsp sp 0 {vcm+0.75/gain}
vsn sn 0 {vcm-0.75/gain}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

* copies of the first-stage sources, whose vdss is saved
.include sources_copy.spice
xc xdut.xcore.xota.foldp xdut.xcore.xota.foldn xdut.xcore.xota.tail xdut.xcore.xota.lp xdut.xcore.xota.ln xdut.xcore.xota.ngate xdut.xcore.xota.pgate xdut.xcore.vcmfb vdd sources_copy

.control
save v(enx) v(outp) v(outn) v(xdut.xcore.bias_on) v(xdut.xcore.casc_on) v(xdut.xcore.ota_on)
save v(xdut.xcore.xota.tail) v(xdut.xcore.xota.foldp) v(xdut.xcore.xota.foldn) v(xdut.xcore.xota.lp) v(xdut.xcore.xota.ln)
save v(xdut.xcore.xota.o1p) v(xdut.xcore.xota.o1n)
save @n.xc.xsfp.nsg13_hv_nmos[vdss] @n.xc.xsfn.nsg13_hv_nmos[vdss] @n.xc.xscp.nsg13_hv_nmos[vdss] @n.xc.xscn.nsg13_hv_nmos[vdss]
save @n.xc.xtail.nsg13_hv_pmos[vdss] @n.xc.xlp.nsg13_hv_pmos[vdss] @n.xc.xln.nsg13_hv_pmos[vdss]
tran 1n 36u 0 2n
write enable.raw all
.endc
.end
