rolda step: 1.5 V differential step, settling to 0.5 mV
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

ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren enx en 1k

* output from +0.75 V to -0.75 V differential at 8 us
vsp sp 0 pwl(0 {vcm-0.375/gain} 8u {vcm-0.375/gain} 8.005u {vcm+0.375/gain})
vsn sn 0 pwl(0 {vcm+0.375/gain} 8u {vcm+0.375/gain} 8.005u {vcm-0.375/gain})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn)
tran 0.1n 10u 0 0.5n
write step.raw v(outp) v(outn)
.endc
.end
