rolda loop: differential and common-mode loop gain by double injection at the outputs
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

ven en 0 {vdd}

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

* loop opened between the amplifier's own outputs and the output nets
xdut vdd 0 inp inn outp outn otap otan vocm en gain2 ibias rolda_core
vxp outp otap dc 0 ac 0
vxn outn otan dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0

xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

* en high at dc leaves the off latch bistable, and at ff_hot gmin and source stepping
* found a state with the bias generator near off. The operating point is therefore
* taken as the macro powers up: a transient with the supplies ramped over 5 us and
* held to 16 us (ngspice's optran), with no plain dc iteration first. Steps of 10 ns
* stopped with timestep too small at ff, 3.6 V, -40 C with the core extracted
.control
optran 0 0 0 5n 16u 5u
op
write loop_op.raw v(xdut.ota_on)

* differential, voltage then current
alter vxp ac = 0.5
alter vxn ac = -0.5
ac dec 20 1 1g
let tv_dm = -(v(otap) - v(otan))/(v(outp) - v(outn))
alter vxp ac = 0
alter vxn ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 20 1 1g
let ti_dm = (i(vxp) - i(vxn))/(1 - i(vxp) + i(vxn))

* common mode
alter iip ac = 0
alter iin ac = 0
alter vxp ac = 0.5
alter vxn ac = 0.5
ac dec 20 1 1g
let tv_cm = -(v(otap) + v(otan))/(v(outp) + v(outn))
alter vxp ac = 0
alter vxn ac = 0
alter iip ac = 0.5
alter iin ac = 0.5
ac dec 20 1 1g
let ti_cm = (i(vxp) + i(vxn))/(1 - i(vxp) - i(vxn))

let tv_dm = ac1.tv_dm
let ti_dm = ac2.ti_dm
let tv_cm = ac3.tv_cm
write loop.raw tv_dm ti_dm tv_cm ti_cm
.endc
.end
