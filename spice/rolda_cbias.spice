.subckt rolda_cbias vbnc_raw vbpc_raw vbnc vbpc casc_on casc_onb vdd vss

* low-pass, 160 kOhm and 1.5 pF, tau about 0.4 us at tt with the source impedance
xrn vbnc_raw vbnc vss rppd w=0.5u l=308u b=0
xcn vbnc vss cap_cmim w=31.6u l=31.6u
xrp vbpc_raw vbpc vss rppd w=0.5u l=308u b=0
xcp vdd vbpc cap_cmim w=31.6u l=31.6u

* hold at the rails until casc_on
xhn vbnc casc_onb vss vss sg13_hv_nmos w=2u l=0.45u
xhp vbpc casc_on vdd vdd sg13_hv_pmos w=4u l=0.4u

.ends rolda_cbias
