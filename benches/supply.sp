rolda supply: enabled and disabled supply current
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}

* gain2 from the parameter gain
.param gain=1
vg2 g2x 0 {(gain-1)*vdd}
rg2 g2x gain2 1k

* on from 0.5 us to 10 us, then off to 20 us
ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd} 10u {vdd} 10.005u 0)
ren enx en 1k

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save i(vdd)
tran 5n 20u 0 5n
meas tran idd_on avg i(vdd) from=9u to=10u
meas tran idd_off avg i(vdd) from=19u to=20u
let idd_on_ma = -idd_on*1e3
let idd_off_ua = -idd_off*1e6
print idd_on_ma idd_off_ua
.endc
.end
