rolda offset: output offset with the inputs at common mode, referred to the input
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}

* gain2 from the parameter gain, inputs scaled by 1/gain
.param gain=1
.csparam gain_control={gain}
vg2 g2x 0 {(gain-1)*vdd}
rg2 g2x gain2 1k

ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren enx en 1k

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn)
tran 5n 8u 0 5n
let vdiff = v(outp) - v(outn)
meas tran vout avg vdiff from=7u to=8u
* referred to the input through the closed-loop gain
let vos_mv = -vout*1e3/gain_control
print vos_mv
.endc
.end
