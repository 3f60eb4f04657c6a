v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -190 -50 -130 -50 {lab=inp}
N -190 -30 -130 -30 {lab=inn}
N -190 10 -130 10 {lab=vocm}
N -190 30 -130 30 {lab=en}
N -190 50 -130 50 {lab=gain2}
N -190 70 -130 70 {lab=ibias}
N 0 -140 0 -100 {lab=vdd}
N 0 100 0 140 {lab=vss}
N 130 -50 160 -50 {lab=outp}
N 160 -50 190 -50 {lab=outp}
N 130 -30 160 -30 {lab=outp}
N 160 -50 160 -30 {lab=outp}
N 130 -10 160 -10 {lab=outn}
N 160 -10 190 -10 {lab=outn}
N 130 10 160 10 {lab=outn}
N 160 -10 160 10 {lab=outn}
C {rolda_core.sym} 0 0 0 0 {name=xcore}
C {devices/ipin.sym} -190 -50 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -190 -30 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -190 10 0 0 {name=p3 lab=vocm}
C {devices/ipin.sym} -190 30 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -190 50 0 0 {name=p10 lab=gain2}
C {devices/ipin.sym} -190 70 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} 0 -140 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 140 0 0 {name=p7 lab=vss}
C {devices/opin.sym} 190 -50 0 0 {name=p8 lab=outp}
C {devices/opin.sym} 190 -10 0 0 {name=p9 lab=outn}
