rolda thd: 3.0 Vpp differential at 50 kHz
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

* full scale, 0.75 V amplitude a side, after wake
vsp sp 0 sin({vcm} {0.75/gain} 50k 5u)
vsn sn 0 sin({vcm} {-0.75/gain} 50k 5u)
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn)
tran 2n 55u 0 5n
write thd.raw v(outp) v(outn)
.endc
.end
