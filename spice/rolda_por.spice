.subckt rolda_por vdd vss ok

* the trip is two pmos thresholds and one nmos threshold, each taken at a current from
* the reference. The overdrives at those currents grow with temperature and cancel much
* of the threshold drift, which a plain stack of three thresholds would leave in the trip.

* reference
xm1 pbias pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; long for a low vds error at 2 to 9 nA
xm2 nbias pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; 1:1 with xm1
xm3 rgate pbias vdd vdd sg13_hv_pmos w=2u l=8u ng=1 ; 2:1 sets the gate drive of xm7
xm4 nbias nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 ; weak inversion at the reference current
xm5 pbias nbias degen vss sg13_hv_nmos w=16u l=4u ng=1 ; 4:1 with xm4, loop gain above one at small currents
xm6 rgate rgate vss vss sg13_hv_nmos w=0.3u l=15u ng=1 ; strong inversion, sets 2.4 nA (ss_cold) to 8.9 nA (ff_hot)
xm7 degen rgate vss vss sg13_hv_nmos w=0.3u l=15u ng=1 ; triode, same size as xm6

* level shift
xm8 stack stack vdd vdd sg13_hv_pmos w=0.3u l=30u ng=1 ; first threshold, moderate inversion at 2x reference
xm9 level level stack stack sg13_hv_pmos w=0.3u l=30u ng=1 ; second threshold, own well
xm10 level nbias vss vss sg13_hv_nmos w=8u l=4u ng=1 ; 2x reference

* trip
xm11 below level vss vss sg13_hv_nmos w=0.3u l=30u ng=1 ; third threshold
xm12 below pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; 1x reference load
xm13 hyst pbias vdd vdd sg13_hv_pmos w=2u l=8u ng=1 ; 2x load more while ok is low, about 0.1 V of hysteresis
xm14 below ok hyst vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* output
* valid is pulled up only by a reference mirror, so ok stays low while the reference
* is off. xm18 and xm23 are leakage pull-downs for the supply range where no device conducts.
xm15 valid below pull vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xm16 pull pbias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 ; 1x reference
xm17 valid below vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm18 valid vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; off, leakage only
xm19 valid_n valid vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xm20 valid_n valid vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm21 ok valid_n vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xm22 ok valid_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xm23 ok vss vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ; off, holds ok under 60 mV below 0.6 V supply
xc1 valid_n vdd cap_cmim w=4u l=4u ; 24 fF, starting states on a fast ramp
xc2 ok vss cap_cmim w=4u l=4u

* start-up
* the stack below runs only while ok is low, and xm29 pulls pbias down until the
* reference current, mirrored 20 times by xm28, outweighs a tenth of the stack current
xm24 start_top ok vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
xm25 start_bias start_bias start_top start_top sg13_hv_pmos w=3u l=30u ng=1 ; 10x xm27
xm26 start_bias start_bias vss vss sg13_hv_nmos w=0.3u l=30u ng=1 ; two thresholds, conducts from about 1.6 V (ss_cold)
xm27 start start_bias start_top start_top sg13_hv_pmos w=0.3u l=30u ng=1
xm28 start nbias vss vss sg13_hv_nmos w=96u l=1u ng=1 ; about 20x reference
xm29 pbias start vss vss sg13_hv_nmos w=0.3u l=40u ng=1 ; weak, so the reference does not overshoot on a fast ramp

.ends rolda_por
