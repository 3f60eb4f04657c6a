.subckt rolda_cmfb vsense vocm vcmfb vo1_rep vbp2 vbnc_raw ota_on ota_onb vdd vss

* split tail, one unit a side
xta sa vbp2 vdd vdd sg13_hv_pmos w=6u l=1u
xtb sb vbp2 vdd vdd sg13_hv_pmos w=6u l=1u

* degeneration, 30 kOhm a side, holds the common-mode crossover near 5 MHz (5.2 MHz
* at tt in the loop testbench) with the 8:1 vcmfb mirror
xrdeg sa sb vss rppd w=0.5u l=115u b=0

* error pair
xes dsense vsense sa vdd sg13_hv_pmos w=10u l=0.5u ng=2
xer dref vocm sb vdd sg13_hv_pmos w=10u l=0.5u ng=2

* diode loads, unit sink geometry, cascoded so the drain sits at the folding-node voltage
xds xs dsense vss vss sg13_hv_nmos w=4u l=2u
xcs dsense vbnc_raw xs vss sg13_hv_nmos w=3.4u l=0.5u
xdr xr dref vss vss sg13_hv_nmos w=4u l=2u
xcr dref vbnc_raw xr vss sg13_hv_nmos w=3.4u l=0.5u

* vcmfb line held at vss until ota_on
xsw dsense ota_on vcmfb vss sg13_hv_nmos w=4u l=0.45u
xtie vcmfb ota_onb vss vss sg13_hv_nmos w=2u l=0.45u

* while o1 is held, about 8 times the sense-side diode current pulls on the driver
* replica, so the error amplifier holds the output common mode through the second
* stage; short channel, to keep its gate off the common-mode loop
xhm hm dsense vss vss sg13_hv_nmos w=8u l=0.5u ng=2
xhs vo1_rep ota_onb hm vss sg13_hv_nmos w=4u l=0.45u

.ends rolda_cmfb
