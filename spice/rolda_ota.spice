.subckt rolda_ota inp inn outp outn vbp1 vbpo vbn vbnc vbpc vcmfb vo1_rep ota_on ota_onb vdd vss

* first-stage gate lines, held off until ota_on
xsp1n pgate ota_on vbp1 vss sg13_hv_nmos w=2u l=0.45u
xsp1p pgate ota_onb vbp1 vdd sg13_hv_pmos w=4u l=0.4u
xsp1t pgate ota_on vdd vdd sg13_hv_pmos w=2u l=0.4u
xsn1 ngate ota_on vbn vss sg13_hv_nmos w=2u l=0.45u
xsn1t ngate ota_onb vss vss sg13_hv_nmos w=2u l=0.45u

* tail, 10 units of 10 uA
xtail tail pgate vdd vdd sg13_hv_pmos w=60u l=1u ng=10

* input pair, gm/Id near 13 at 50 uA, own well at the tail
xinp foldp inp tail tail sg13_hv_pmos w=120u l=0.5u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=120u l=0.5u ng=12

* folding sinks: about 32 uA fixed, the rest (about 78 uA) from vcmfb, so the fixed
* part stays under the 60 uA load at every corner
* The fixed part is three times longer and wider than a 3.25-unit copy of the l = 2 um
* diode, for a ninth of its flicker noise, and 6% narrower, because the longer device
* carries more current at the diode's gate voltage. It does not track the diode over
* the corners, so the width splits the output common-mode error between ss_cold (low)
* and ff_hot (high).
xsfp foldp ngate vss vss sg13_hv_nmos w=36.5u l=6u ng=4
xsfn foldn ngate vss vss sg13_hv_nmos w=36.5u l=6u ng=4
xscp foldp vcmfb vss vss sg13_hv_nmos w=32u l=2u ng=8
xscn foldn vcmfb vss vss sg13_hv_nmos w=32u l=2u ng=8

* nmos cascodes
xncp o1p vbnc foldp vss sg13_hv_nmos w=20u l=0.5u ng=2
xncn o1n vbnc foldn vss sg13_hv_nmos w=20u l=0.5u ng=2

* cascode loads, 60 uA each, above half the tail
* Three times longer and wider than 6 units of the l = 1 um diode, for a ninth of the
* flicker noise, and 17% wider than that to carry the same current.
xlp lp pgate vdd vdd sg13_hv_pmos w=126.88u l=3u ng=13
xln ln pgate vdd vdd sg13_hv_pmos w=126.88u l=3u ng=13
xpcp o1p vbpc lp vdd sg13_hv_pmos w=40u l=0.5u ng=4
xpcn o1n vbpc ln vdd sg13_hv_pmos w=40u l=0.5u ng=4

* second stage, 25 units of 10 uA, load live from bias_on
xdp outp o1p vss vss sg13_hv_nmos w=50u l=1u ng=25
xdn outn o1n vss vss sg13_hv_nmos w=50u l=1u ng=25
xldp outp vbpo vdd vdd sg13_hv_pmos w=150u l=1u ng=25
xldn outn vbpo vdd vdd sg13_hv_pmos w=150u l=1u ng=25

* miller compensation, rz near (1 + cl/cc)/gm2
xrzp o1p zp vss rppd w=2u l=6u b=0
xrzn o1n zn vss rppd w=2u l=6u b=0
* four units a side in the layout (30 um at most per unit), same area as 36.5u x 36.5u
xccp1 zp outp cap_cmim w=17.2u l=19.36u
xccp2 zp outp cap_cmim w=17.2u l=19.36u
xccp3 zp outp cap_cmim w=17.2u l=19.36u
xccp4 zp outp cap_cmim w=17.2u l=19.36u
xccn1 zn outn cap_cmim w=17.2u l=19.36u
xccn2 zn outn cap_cmim w=17.2u l=19.36u
xccn3 zn outn cap_cmim w=17.2u l=19.36u
xccn4 zn outn cap_cmim w=17.2u l=19.36u

* o1 hold at the driver's quiescent gate voltage until ota_on
xhp o1p ota_onb vo1_rep vss sg13_hv_nmos w=4u l=0.45u
xhn o1n ota_onb vo1_rep vss sg13_hv_nmos w=4u l=0.45u

.ends rolda_ota
