rolda gainchange: gain2 toggled while enabled, inputs held at +-0.75 V differential
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
vocm vocm 0 {vcm}
ven enx 0 pwl(0 0 0.5u 0 0.505u {vdd})
renp enx enp 1k
renm enx enm 1k

* gain -1 until 5 us, gain -2 until 6.5 us, then gain -1 again
vg2 g2x 0 pwl(0 0 5u 0 5.005u {vdd} 6.5u {vdd} 6.505u 0)
rg2p g2x gain2p 1k
rg2m g2x gain2m 1k

* full scale at gain -2, one macro a polarity
iibp bsup ibiasp {ibias}
ribp bsup ibiasp 100meg
vspp spp 0 {vcm+0.375}
vspn spn 0 {vcm-0.375}
rspp spp inpp 1k
rspn spn innp 1k
xdutp vdd 0 inpp innp outpp outnp vocm enp gain2p ibiasp rolda
xlpp outpp 0 cap_cmim w=36.5u l=36.5u
xlpn outnp 0 cap_cmim w=36.5u l=36.5u

iibm bsup ibiasm {ibias}
ribm bsup ibiasm 100meg
vsmp smp 0 {vcm-0.375}
vsmn smn 0 {vcm+0.375}
rsmp smp inpm 1k
rsmn smn innm 1k
xdutm vdd 0 inpm innm outpm outnm vocm enm gain2m ibiasm rolda
xlmp outpm 0 cap_cmim w=36.5u l=36.5u
xlmn outnm 0 cap_cmim w=36.5u l=36.5u

.control
save v(g2x) v(outpp) v(outnp) v(outpm) v(outnm)
tran 1n 8u 0 2n
write gainchange.raw v(g2x) v(outpp) v(outnp) v(outpm) v(outnm)
.endc
.end
