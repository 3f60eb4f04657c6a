rolda noise: differential output noise, 10 Hz to 1 MHz
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}
ven en 0 {vdd}

vsp sp 0 {vcm} ac 1
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

* en high at dc leaves the off latch bistable, so the operating point is steered to run,
* and to the amplifier's own operating point, which ff_hot did not find unaided
.nodeset v(xdut.xcore.xseq.run)={vdd} v(xdut.xcore.xseq.run_n)=0 v(outp)={vcm} v(outn)={vcm}
+ v(xdut.xcore.xota.o1p)=0.85 v(xdut.xcore.xota.o1n)=0.85 v(xdut.xcore.sump)={vcm} v(xdut.xcore.sumn)={vcm}

.control
noise v(outp,outn) vsp dec 20 10 1meg
write noise.raw noise1.all
op
write noise_op.raw v(xdut.xcore.ota_on)
.endc
.end
