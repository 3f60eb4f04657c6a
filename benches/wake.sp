rolda wake: enable edge with the inputs held at 0, +1.5 and -1.5 V differential
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
vocm vocm 0 {vcm}

* gain2 from the parameter gain, inputs scaled by 1/gain
.param gain=1
vg2 g2x 0 {(gain-1)*vdd}
rg2 g2x gain2 1k

ven enx 0 pwl(0 0 1u 0 1.005u {vdd})
ren0 enx en0 1k
renp enx enp 1k
renm enx enm 1k

* one macro a case, each with its own sources and loads; 100 MOhm is the
* bench current source's output resistance
iib0 bsup ibias0 {ibias}
rib0 bsup ibias0 100meg
vs0 s0 0 {vcm}
rs0p s0 inp0 1k
rs0n s0 inn0 1k
xdut0 vdd 0 inp0 inn0 outp0 outn0 vocm en0 gain2 ibias0 rolda
xl0p outp0 0 cap_cmim w=36.5u l=36.5u
xl0n outn0 0 cap_cmim w=36.5u l=36.5u

iibp bsup ibiasp {ibias}
ribp bsup ibiasp 100meg
vspp spp 0 {vcm+0.75/gain}
vspn spn 0 {vcm-0.75/gain}
rspp spp inpp 1k
rspn spn innp 1k
xdutp vdd 0 inpp innp outpp outnp vocm enp gain2 ibiasp rolda
xlpp outpp 0 cap_cmim w=36.5u l=36.5u
xlpn outnp 0 cap_cmim w=36.5u l=36.5u

iibm bsup ibiasm {ibias}
ribm bsup ibiasm 100meg
vsmp smp 0 {vcm-0.75/gain}
vsmn smn 0 {vcm+0.75/gain}
rsmp smp inpm 1k
rsmn smn innm 1k
xdutm vdd 0 inpm innm outpm outnm vocm enm gain2 ibiasm rolda
xlmp outpm 0 cap_cmim w=36.5u l=36.5u
xlmn outnm 0 cap_cmim w=36.5u l=36.5u

* copies of the first-stage sources, whose vdss is saved
.include sources_copy.spice

xc0 xdut0.xcore.xota.foldp xdut0.xcore.xota.foldn xdut0.xcore.xota.tail xdut0.xcore.xota.lp xdut0.xcore.xota.ln xdut0.xcore.xota.ngate xdut0.xcore.xota.pgate xdut0.xcore.vcmfb vdd sources_copy
xcp xdutp.xcore.xota.foldp xdutp.xcore.xota.foldn xdutp.xcore.xota.tail xdutp.xcore.xota.lp xdutp.xcore.xota.ln xdutp.xcore.xota.ngate xdutp.xcore.xota.pgate xdutp.xcore.vcmfb vdd sources_copy
xcm xdutm.xcore.xota.foldp xdutm.xcore.xota.foldn xdutm.xcore.xota.tail xdutm.xcore.xota.lp xdutm.xcore.xota.ln xdutm.xcore.xota.ngate xdutm.xcore.xota.pgate xdutm.xcore.vcmfb vdd sources_copy

.control
save v(enx) v(outp0) v(outn0) v(outpp) v(outnp) v(outpm) v(outnm)
save v(xdut0.xcore.bias_on) v(xdut0.xcore.casc_on) v(xdut0.xcore.ota_on) v(xdut0.xcore.vbnc) v(xdut0.xcore.vbpc)
save v(xdut0.xcore.xota.tail) v(xdut0.xcore.xota.foldp) v(xdut0.xcore.xota.foldn) v(xdut0.xcore.xota.lp) v(xdut0.xcore.xota.ln)
save v(xdut0.xcore.xota.o1p) v(xdut0.xcore.xota.o1n)
save v(xdutp.xcore.xota.tail) v(xdutp.xcore.xota.foldp) v(xdutp.xcore.xota.foldn) v(xdutp.xcore.xota.lp) v(xdutp.xcore.xota.ln)
save v(xdutp.xcore.xota.o1p) v(xdutp.xcore.xota.o1n) v(xdutp.xcore.vbnc) v(xdutp.xcore.vbpc)
save v(xdutm.xcore.xota.tail) v(xdutm.xcore.xota.foldp) v(xdutm.xcore.xota.foldn) v(xdutm.xcore.xota.lp) v(xdutm.xcore.xota.ln)
save v(xdutm.xcore.xota.o1p) v(xdutm.xcore.xota.o1n) v(xdutm.xcore.vbnc) v(xdutm.xcore.vbpc)
save @n.xc0.xsfp.nsg13_hv_nmos[vdss] @n.xc0.xsfn.nsg13_hv_nmos[vdss] @n.xc0.xscp.nsg13_hv_nmos[vdss] @n.xc0.xscn.nsg13_hv_nmos[vdss]
save @n.xc0.xtail.nsg13_hv_pmos[vdss] @n.xc0.xlp.nsg13_hv_pmos[vdss] @n.xc0.xln.nsg13_hv_pmos[vdss]
save @n.xcp.xsfp.nsg13_hv_nmos[vdss] @n.xcp.xsfn.nsg13_hv_nmos[vdss] @n.xcp.xscp.nsg13_hv_nmos[vdss] @n.xcp.xscn.nsg13_hv_nmos[vdss]
save @n.xcp.xtail.nsg13_hv_pmos[vdss] @n.xcp.xlp.nsg13_hv_pmos[vdss] @n.xcp.xln.nsg13_hv_pmos[vdss]
save @n.xcm.xsfp.nsg13_hv_nmos[vdss] @n.xcm.xsfn.nsg13_hv_nmos[vdss] @n.xcm.xscp.nsg13_hv_nmos[vdss] @n.xcm.xscn.nsg13_hv_nmos[vdss]
save @n.xcm.xtail.nsg13_hv_pmos[vdss] @n.xcm.xlp.nsg13_hv_pmos[vdss] @n.xcm.xln.nsg13_hv_pmos[vdss]
tran 1n 7u 0 2n
write wake.raw all
.endc
.end
