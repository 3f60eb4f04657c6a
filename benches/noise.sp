rolda noise: differential output noise, 10 Hz to 1 MHz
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

vsp sp 0 {vcm} ac 1
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

* en high at dc leaves the off latch bistable, and at ff_hot gmin and source stepping
* found a state with the bias generator near off. The operating point is therefore
* taken as the macro powers up: a transient with the supplies ramped over 5 us and
* held to 16 us (ngspice's optran), with no plain dc iteration first
.control
optran 0 0 0 10n 16u 5u
noise v(outp,outn) vsp dec 20 10 1meg
write noise.raw noise1.all
op
write noise_op.raw v(xdut.xcore.ota_on)
.endc
.end
