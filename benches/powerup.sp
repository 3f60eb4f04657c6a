rolda powerup: en tied to a slowly rising supply, inputs at common mode
.include ../spice/rolda.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vbsup bsup 0 {vdd}
iib bsup ibias {ibias}
rib bsup ibias 100meg
vocm vocm 0 {vcm}

* gain2 from the parameter gain, driven to the rising supply when high
.param gain=1
vg2 g2x 0 pwl(0 0 10u {(gain-1)*vdd})
rg2 g2x gain2 1k
ren vdd en 1k

vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn vocm en gain2 ibias rolda
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u

.control
save v(outp) v(outn) v(vocm) v(xdut.xcore.ota_on)
* steps of 1 ns at most, because longer ones stopped with timestep too small while the
* ramp crosses the sequencer thresholds (ibias named) with the core extracted
tran 5n 20u 0 1n
let cm = (v(outp) + v(outn))/2
let dm = v(outp) - v(outn)
meas tran cm_end avg cm from=19u to=20u
meas tran dm_end avg dm from=19u to=20u
meas tran vocm_end avg v(vocm) from=19u to=20u
meas tran ota_on_end avg v(xdut.xcore.ota_on) from=19u to=20u
let cm_error_mv = abs(cm_end - vocm_end)*1e3
let dm_error_mv = abs(dm_end)*1e3
print cm_error_mv dm_error_mv ota_on_end
.endc
.end
