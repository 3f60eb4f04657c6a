v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {estimated wire loads} -990 330 0 0 0.4 0.4 {}
N -870 70 -850 70 {lab=en}
N -610 70 -590 70 {lab=bias_on}
N -610 90 -590 90 {lab=bias_onb}
N -610 110 -590 110 {lab=casc_on}
N -610 130 -590 130 {lab=casc_onb}
N -610 150 -590 150 {lab=ota_on}
N -610 170 -590 170 {lab=ota_onb}
N -730 0 -730 20 {lab=vdd}
N -730 220 -730 240 {lab=vss}
N -400 60 -380 60 {lab=ibias}
N -400 100 -380 100 {lab=bias_on}
N -400 120 -380 120 {lab=bias_onb}
N -400 140 -380 140 {lab=ota_on}
N -100 60 -80 60 {lab=vbn}
N -100 80 -80 80 {lab=vbp1}
N -100 100 -80 100 {lab=vbp2}
N -100 120 -80 120 {lab=vbpo}
N -100 140 -80 140 {lab=vbnc_raw}
N -100 160 -80 160 {lab=vbpc_raw}
N -100 180 -80 180 {lab=vo1_rep}
N -240 -10 -240 10 {lab=vdd}
N -240 230 -240 250 {lab=vss}
N 130 80 150 80 {lab=vbnc_raw}
N 130 100 150 100 {lab=vbpc_raw}
N 130 140 150 140 {lab=casc_on}
N 130 160 150 160 {lab=casc_onb}
N 410 80 430 80 {lab=vbnc}
N 410 100 430 100 {lab=vbpc}
N 280 10 280 30 {lab=vdd}
N 280 210 280 230 {lab=vss}
N -380 -430 -360 -430 {lab=vbp1}
N -380 -410 -360 -410 {lab=vbpo}
N -380 -390 -360 -390 {lab=vbn}
N -380 -370 -360 -370 {lab=vbnc}
N -380 -350 -360 -350 {lab=vbpc}
N -380 -330 -360 -330 {lab=vcmfb}
N -380 -310 -360 -310 {lab=vo1_rep}
N -380 -290 -360 -290 {lab=ota_on}
N -380 -270 -360 -270 {lab=ota_onb}
N -120 -490 -100 -490 {lab=ota_outp}
N -120 -470 -100 -470 {lab=ota_outn}
N -240 -560 -240 -540 {lab=vdd}
N -240 -220 -240 -200 {lab=vss}
N 590 -430 610 -430 {lab=vsense}
N 590 -410 610 -410 {lab=vocm}
N 590 -370 610 -370 {lab=vo1_rep}
N 590 -350 610 -350 {lab=vbp2}
N 590 -330 610 -330 {lab=vbnc_raw}
N 590 -310 610 -310 {lab=ota_on}
N 590 -290 610 -290 {lab=ota_onb}
N 870 -430 890 -430 {lab=vcmfb}
N 740 -500 740 -480 {lab=vdd}
N 740 -240 740 -220 {lab=vss}
N 130 -250 150 -250 {lab=outp}
N 130 -230 150 -230 {lab=outn}
N 410 -250 430 -250 {lab=vsense}
N 280 -180 280 -160 {lab=vss}
N -800 -490 -780 -490 {lab=inp}
N -800 -470 -780 -470 {lab=inn}
N -560 -450 -540 -450 {lab=outp}
N -560 -430 -540 -430 {lab=outn}
N -800 -430 -780 -430 {lab=gain2}
N -670 -560 -670 -540 {lab=vdd}
N -670 -380 -670 -360 {lab=vss}
N 130 -470 150 -470 {lab=ota_on}
N 130 -450 150 -450 {lab=ota_onb}
N 410 -470 430 -470 {lab=outp}
N 410 -450 430 -450 {lab=outn}
N 280 -540 280 -520 {lab=vdd}
N 280 -400 280 -380 {lab=vss}
N -560 -490 -520 -490 {lab=sump}
N -520 -490 -360 -490 {lab=sump}
N -560 -470 -520 -470 {lab=sumn}
N -520 -470 -360 -470 {lab=sumn}
N -870 410 -870 430 {lab=sump}
N -870 490 -870 510 {lab=vss}
N -730 410 -730 430 {lab=sumn}
N -730 490 -730 510 {lab=vss}
N -590 410 -590 430 {lab=outp}
N -590 490 -590 510 {lab=vss}
N -450 410 -450 430 {lab=outn}
N -450 490 -450 510 {lab=vss}
N -310 410 -310 430 {lab=vsense}
N -310 490 -310 510 {lab=vss}
N -170 410 -170 430 {lab=vbnc}
N -170 490 -170 510 {lab=vss}
N -30 410 -30 430 {lab=vbpc}
N -30 490 -30 510 {lab=vss}
N 110 410 110 430 {lab=ibias}
N 110 490 110 510 {lab=vss}
N -870 590 -870 610 {lab=vbn}
N -870 670 -870 690 {lab=vss}
N -730 590 -730 610 {lab=bias_on}
N -730 670 -730 690 {lab=vss}
N -590 590 -590 610 {lab=bias_onb}
N -590 670 -590 690 {lab=vss}
N -450 590 -450 610 {lab=casc_on}
N -450 670 -450 690 {lab=vss}
N -310 590 -310 610 {lab=casc_onb}
N -310 670 -310 690 {lab=vss}
N -170 590 -170 610 {lab=ota_on}
N -170 670 -170 690 {lab=vss}
N -30 590 -30 610 {lab=ota_onb}
N -30 670 -30 690 {lab=vss}
C {rolda_seq.sym} -730 120 0 0 {name=xseq}
C {devices/lab_pin.sym} -870 70 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -590 70 0 1 {name=l2 sig_type=std_logic lab=bias_on}
C {devices/lab_pin.sym} -590 90 0 1 {name=l3 sig_type=std_logic lab=bias_onb}
C {devices/lab_pin.sym} -590 110 0 1 {name=l4 sig_type=std_logic lab=casc_on}
C {devices/lab_pin.sym} -590 130 0 1 {name=l5 sig_type=std_logic lab=casc_onb}
C {devices/lab_pin.sym} -590 150 0 1 {name=l6 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} -590 170 0 1 {name=l7 sig_type=std_logic lab=ota_onb}
C {devices/lab_pin.sym} -730 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -730 240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {rolda_bias.sym} -240 120 0 0 {name=xbias}
C {devices/lab_pin.sym} -400 60 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -400 100 0 0 {name=l11 sig_type=std_logic lab=bias_on}
C {devices/lab_pin.sym} -400 120 0 0 {name=l12 sig_type=std_logic lab=bias_onb}
C {devices/lab_pin.sym} -400 140 0 0 {name=l13 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} -80 60 0 1 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 80 0 1 {name=l15 sig_type=std_logic lab=vbp1}
C {devices/lab_pin.sym} -80 100 0 1 {name=l16 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} -80 120 0 1 {name=l17 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} -80 140 0 1 {name=l18 sig_type=std_logic lab=vbnc_raw}
C {devices/lab_pin.sym} -80 160 0 1 {name=l19 sig_type=std_logic lab=vbpc_raw}
C {devices/lab_pin.sym} -80 180 0 1 {name=l20 sig_type=std_logic lab=vo1_rep}
C {devices/lab_pin.sym} -240 -10 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 250 0 0 {name=l22 sig_type=std_logic lab=vss}
C {rolda_cbias.sym} 280 120 0 0 {name=xcbias}
C {devices/lab_pin.sym} 130 80 0 0 {name=l23 sig_type=std_logic lab=vbnc_raw}
C {devices/lab_pin.sym} 130 100 0 0 {name=l24 sig_type=std_logic lab=vbpc_raw}
C {devices/lab_pin.sym} 130 140 0 0 {name=l25 sig_type=std_logic lab=casc_on}
C {devices/lab_pin.sym} 130 160 0 0 {name=l26 sig_type=std_logic lab=casc_onb}
C {devices/lab_pin.sym} 430 80 0 1 {name=l27 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 430 100 0 1 {name=l28 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 280 10 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {rolda_ota.sym} -240 -380 0 0 {name=xota}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l31 sig_type=std_logic lab=vbp1}
C {devices/lab_pin.sym} -380 -410 0 0 {name=l32 sig_type=std_logic lab=vbpo}
C {devices/lab_pin.sym} -380 -390 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -380 -370 0 0 {name=l34 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -380 -350 0 0 {name=l35 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l36 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} -380 -310 0 0 {name=l37 sig_type=std_logic lab=vo1_rep}
C {devices/lab_pin.sym} -380 -290 0 0 {name=l38 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l39 sig_type=std_logic lab=ota_onb}
C {devices/lab_pin.sym} -100 -490 0 1 {name=l40 sig_type=std_logic lab=ota_outp}
C {devices/lab_pin.sym} -100 -470 0 1 {name=l41 sig_type=std_logic lab=ota_outn}
C {devices/lab_pin.sym} -240 -560 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -200 0 0 {name=l43 sig_type=std_logic lab=vss}
C {rolda_cmfb.sym} 740 -360 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 590 -430 0 0 {name=l44 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 590 -410 0 0 {name=l45 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 590 -370 0 0 {name=l46 sig_type=std_logic lab=vo1_rep}
C {devices/lab_pin.sym} 590 -350 0 0 {name=l47 sig_type=std_logic lab=vbp2}
C {devices/lab_pin.sym} 590 -330 0 0 {name=l48 sig_type=std_logic lab=vbnc_raw}
C {devices/lab_pin.sym} 590 -310 0 0 {name=l49 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} 590 -290 0 0 {name=l50 sig_type=std_logic lab=ota_onb}
C {devices/lab_pin.sym} 890 -430 0 1 {name=l51 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -220 0 0 {name=l53 sig_type=std_logic lab=vss}
C {rolda_cmsense.sym} 280 -240 0 0 {name=xsense}
C {devices/lab_pin.sym} 130 -250 0 0 {name=l54 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 130 -230 0 0 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 430 -250 0 1 {name=l56 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l57 sig_type=std_logic lab=vss}
C {rolda_gain.sym} -670 -460 0 0 {name=xgain}
C {devices/lab_pin.sym} -800 -490 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -800 -470 0 0 {name=l59 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -540 -450 0 1 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -540 -430 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -800 -430 0 0 {name=l112 sig_type=std_logic lab=gain2}
C {devices/lab_pin.sym} -670 -560 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -670 -360 0 0 {name=l62 sig_type=std_logic lab=vss}
C {rolda_outsw.sym} 280 -460 0 0 {name=xsw}
C {devices/lab_pin.sym} 130 -470 0 0 {name=l63 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} 130 -450 0 0 {name=l64 sig_type=std_logic lab=ota_onb}
C {devices/lab_pin.sym} 430 -470 0 1 {name=l65 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 430 -450 0 1 {name=l66 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -380 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 -490 0 1 {name=l69 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -520 -470 0 1 {name=l70 sig_type=std_logic lab=sumn}
C {devices/ipin.sym} -970 -580 0 0 {name=p71 lab=inp}
C {devices/ipin.sym} -970 -550 0 0 {name=p72 lab=inn}
C {devices/ipin.sym} -970 -520 0 0 {name=p73 lab=vocm}
C {devices/ipin.sym} -970 -490 0 0 {name=p74 lab=en}
C {devices/ipin.sym} -970 -460 0 0 {name=p114 lab=gain2}
C {devices/ipin.sym} -970 -430 0 0 {name=p75 lab=ibias}
C {devices/iopin.sym} -970 -380 0 0 {name=p76 lab=vdd}
C {devices/iopin.sym} -970 -350 0 0 {name=p77 lab=vss}
C {devices/opin.sym} 1000 -580 0 0 {name=p78 lab=outp}
C {devices/opin.sym} 1000 -550 0 0 {name=p79 lab=outn}
C {devices/opin.sym} 1000 -520 0 0 {name=p80 lab=ota_outp}
C {devices/opin.sym} 1000 -490 0 0 {name=p81 lab=ota_outn}
C {sg13g2_pr/cap_cpara.sym} -870 460 0 0 {name=xwsp model=cparasitic C=40f spiceprefix=""}
C {devices/lab_pin.sym} -870 410 0 0 {name=l82 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -870 510 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -730 460 0 0 {name=xwsn model=cparasitic C=40f spiceprefix=""}
C {devices/lab_pin.sym} -730 410 0 0 {name=l84 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} -730 510 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -590 460 0 0 {name=xwop model=cparasitic C=60f spiceprefix=""}
C {devices/lab_pin.sym} -590 410 0 0 {name=l86 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -590 510 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -450 460 0 0 {name=xwon model=cparasitic C=60f spiceprefix=""}
C {devices/lab_pin.sym} -450 410 0 0 {name=l88 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -450 510 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -310 460 0 0 {name=xwvs model=cparasitic C=20f spiceprefix=""}
C {devices/lab_pin.sym} -310 410 0 0 {name=l90 sig_type=std_logic lab=vsense}
C {devices/lab_pin.sym} -310 510 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -170 460 0 0 {name=xwnc model=cparasitic C=30f spiceprefix=""}
C {devices/lab_pin.sym} -170 410 0 0 {name=l92 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -170 510 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -30 460 0 0 {name=xwpc model=cparasitic C=30f spiceprefix=""}
C {devices/lab_pin.sym} -30 410 0 0 {name=l94 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -30 510 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 110 460 0 0 {name=xwib model=cparasitic C=50f spiceprefix=""}
C {devices/lab_pin.sym} 110 410 0 0 {name=l96 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 110 510 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -870 640 0 0 {name=xwbn model=cparasitic C=30f spiceprefix=""}
C {devices/lab_pin.sym} -870 590 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -870 690 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -730 640 0 0 {name=xwb1 model=cparasitic C=20f spiceprefix=""}
C {devices/lab_pin.sym} -730 590 0 0 {name=l100 sig_type=std_logic lab=bias_on}
C {devices/lab_pin.sym} -730 690 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -590 640 0 0 {name=xwb2 model=cparasitic C=20f spiceprefix=""}
C {devices/lab_pin.sym} -590 590 0 0 {name=l102 sig_type=std_logic lab=bias_onb}
C {devices/lab_pin.sym} -590 690 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -450 640 0 0 {name=xwc1 model=cparasitic C=20f spiceprefix=""}
C {devices/lab_pin.sym} -450 590 0 0 {name=l104 sig_type=std_logic lab=casc_on}
C {devices/lab_pin.sym} -450 690 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -310 640 0 0 {name=xwc2 model=cparasitic C=20f spiceprefix=""}
C {devices/lab_pin.sym} -310 590 0 0 {name=l106 sig_type=std_logic lab=casc_onb}
C {devices/lab_pin.sym} -310 690 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -170 640 0 0 {name=xwo1 model=cparasitic C=30f spiceprefix=""}
C {devices/lab_pin.sym} -170 590 0 0 {name=l108 sig_type=std_logic lab=ota_on}
C {devices/lab_pin.sym} -170 690 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -30 640 0 0 {name=xwo2 model=cparasitic C=30f spiceprefix=""}
C {devices/lab_pin.sym} -30 590 0 0 {name=l110 sig_type=std_logic lab=ota_onb}
C {devices/lab_pin.sym} -30 690 0 0 {name=l111 sig_type=std_logic lab=vss}
