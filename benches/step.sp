rolda step: 1.5 V differential step, settling to 0.5 mV
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}
ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren enx en 1k

* output from +0.75 V to -0.75 V differential at 8 us
vsp sp 0 pwl(0 {vcm-0.375} 8u {vcm-0.375} 8.005u {vcm+0.375})
vsn sn 0 pwl(0 {vcm+0.375} 8u {vcm+0.375} 8.005u {vcm-0.375})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn)
tran 0.1n 10u 0 0.5n
write step.raw v(outp) v(outn)
.endc
.end
