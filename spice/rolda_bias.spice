.subckt rolda_bias ibias vbn vbp1 vbp2 vbpo vbnc_raw vbpc_raw vo1_rep bias_on bias_onb ota_on vdd vss

* input diode, unit sink geometry
xdin ibias ibias vss vss sg13_hv_nmos w=4u l=2u

* reference held by 2 pF through the charge the gate lines draw at bias_on and
* ota_on; without it ngspice stopped at those edges with timestep too small
xcin ibias vss cap_cmim w=36.5u l=36.5u

* gate line cut and tied off while bias_on is low
xcut ibias bias_on vbn vss sg13_hv_nmos w=4u l=0.45u
xtie vbn bias_onb vss vss sg13_hv_nmos w=2u l=0.45u

* first-stage pmos line, 4 pF so the gate line switched on at ota_on takes its
* charge without starving the tail and loads
xm1 vbp1 vbn vss vss sg13_hv_nmos w=4u l=2u
xd1 vbp1 vbp1 vdd vdd sg13_hv_pmos w=6u l=1u
xt1 vbp1 bias_on vdd vdd sg13_hv_pmos w=2u l=0.4u
xcp1 vdd vbp1 cap_cmim w=51.6u l=51.6u

* second-stage and error-amplifier pmos line
xm2 vbp2 vbn vss vss sg13_hv_nmos w=4u l=2u
xd2 vbp2 vbp2 vdd vdd sg13_hv_pmos w=6u l=1u
xt2 vbp2 bias_on vdd vdd sg13_hv_pmos w=2u l=0.4u

* second-stage load line, 0.1 us low-pass so that the held o1 and the common-mode
* hold keep up as the loads turn on; tied off at once when bias_on falls
xrpo vbp2 vbpo vss rppd w=0.5u l=192u b=0
xtpo vbpo bias_on vdd vdd sg13_hv_pmos w=4u l=0.4u

* nmos cascode gate, weak diode puts the folding node near 0.4 V
xm3 vbnc_raw vbp2 vdd vdd sg13_hv_pmos w=6u l=1u
xd3 vbnc_raw vbnc_raw vss vss sg13_hv_nmos w=0.8u l=2u
xt3 vbnc_raw bias_onb vss vss sg13_hv_nmos w=2u l=0.45u

* pmos cascode gate, weak diode leaves the load sources about 1 V
xm4 vbpc_raw vbn vss vss sg13_hv_nmos w=4u l=2u
xd4 vbpc_raw vbpc_raw vdd vdd sg13_hv_pmos w=0.5u l=2u
xt4 vbpc_raw bias_on vdd vdd sg13_hv_pmos w=2u l=0.4u

* driver replica, 5 units of the second stage at 50 uA so that o1 and its miller
* capacitor follow vbp2 while held, plus the 80 uA the error amplifier's hold
* mirror draws from it; off once ota_on releases o1
xs5 vo1_rep ota_on rep_d vdd sg13_hv_pmos w=8u l=0.4u
xm5 rep_d vbp2 vdd vdd sg13_hv_pmos w=87u l=1u ng=15
xd5 vo1_rep vo1_rep vss vss sg13_hv_nmos w=10.5u l=1u ng=5  ; 5% wider than 5 driver units, for the driver's higher drain voltage
xt5 vo1_rep bias_onb vss vss sg13_hv_nmos w=2u l=0.45u

.ends rolda_bias
