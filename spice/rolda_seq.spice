.subckt rolda_seq en bias_on bias_onb casc_on casc_onb ota_on ota_onb vdd vss

* each schmitt pulls its stack midpoints fully to a rail from its buffered output, so none is
* left to leakage. the usual source-follower feedback made ngspice stop more often with
* timestep too small.

* enable input
xm1 en_p en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm2 en_n en en_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm3 en_n en en_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm4 en_m en vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm5 en_p en_s vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1 ; low threshold 0.36 vdd
xm6 en_m en_s vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1 ; high threshold 0.63 vdd
xm7 en_s en_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm8 en_s en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* off latch
* run_n = not (en_s and (run or (reset1 and reset2))), so a low en sets off at once
* and off clears only with en high and both delay capacitors reset
xm9 run_n en_s latch_n vss sg13_hv_nmos w=1u l=0.45u ng=1
xm10 latch_n run vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm11 latch_n reset1 latch_r vss sg13_hv_nmos w=1u l=0.45u ng=1
xm12 latch_r reset2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm13 run_n en_s vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm14 latch_p run vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm15 run_n reset1 latch_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm16 run_n reset2 latch_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm17 run run_n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm18 run run_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* delay 1
xm19 top1 run_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; switch, small against r1
xr1 top1 ramp1 vss rppd w=0.5u l=788u b=0 ; 400k
xc1 ramp1 vss cap_cmim w=31.6u l=31.6u ; 1.5p, rc 0.6 us for t1
xm20 ramp1 run_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; clears 1.5p in a few ns

* delay 1 detector
xm21 ramp1_p ramp1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm22 reset1 ramp1 ramp1_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm23 reset1 ramp1 ramp1_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm24 ramp1_m ramp1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm25 ramp1_p charged1 vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1
xm26 ramp1_m charged1 vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1
xm27 charged1 reset1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm28 charged1 reset1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* cascode release
xm29 casc_x run_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm30 casc reset1 casc_x vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm31 casc run_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm32 casc reset1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm33 casc_n casc vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm34 casc_n casc vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* delay 2
xm35 top2 casc_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xr2 top2 ramp2 vss rppd w=0.5u l=1576u b=0 ; 800k
xc2 ramp2 vss cap_cmim w=31.6u l=31.6u ; rc 1.2 us, 4 filter tau
xm36 ramp2 casc_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* delay 2 detector
xm37 ramp2_p ramp2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm38 reset2 ramp2 ramp2_p vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm39 reset2 ramp2 ramp2_m vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm40 ramp2_m ramp2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm41 ramp2_p charged2 vss vss sg13_hv_nmos w=0.3u l=1.5u ng=1
xm42 ramp2_m charged2 vdd vdd sg13_hv_pmos w=0.4u l=0.4u ng=1
xm43 charged2 reset2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm44 charged2 reset2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ota release
xm45 ota_x casc_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm46 ota reset2 ota_x vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm47 ota casc_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm48 ota reset2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xm49 ota_n ota vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xm50 ota_n ota vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* output drivers
* each pair is driven from both phases of one node, so the two edges are within one small inverter delay
xm51 bias_on run_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; 200f in about 2 ns
xm52 bias_on run_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm53 bias_onb run vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm54 bias_onb run vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm55 casc_on casc_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm56 casc_on casc_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm57 casc_onb casc vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm58 casc_onb casc vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm59 ota_on ota_n vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm60 ota_on ota_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xm61 ota_onb ota vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xm62 ota_onb ota vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends rolda_seq
