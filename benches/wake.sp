rolda wake: enable edge with the inputs held at 0, +1.5 and -1.5 V differential
.include ../spice/rolda.spice

vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
vocm vocm 0 {vcm}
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
xdut0 vdd 0 inp0 inn0 outp0 outn0 vocm en0 ibias0 rolda
xl0p outp0 0 cap_cmim w=36.5u l=36.5u
xl0n outn0 0 cap_cmim w=36.5u l=36.5u

iibp bsup ibiasp {ibias}
ribp bsup ibiasp 100meg
vspp spp 0 {vcm+0.75}
vspn spn 0 {vcm-0.75}
rspp spp inpp 1k
rspn spn innp 1k
xdutp vdd 0 inpp innp outpp outnp vocm enp ibiasp rolda
xlpp outpp 0 cap_cmim w=36.5u l=36.5u
xlpn outnp 0 cap_cmim w=36.5u l=36.5u

iibm bsup ibiasm {ibias}
ribm bsup ibiasm 100meg
vsmp smp 0 {vcm-0.75}
vsmn smn 0 {vcm+0.75}
rsmp smp inpm 1k
rsmn smn innm 1k
xdutm vdd 0 inpm innm outpm outnm vocm enm ibiasm rolda
xlmp outpm 0 cap_cmim w=36.5u l=36.5u
xlmn outnm 0 cap_cmim w=36.5u l=36.5u

.control
save v(enx) v(outp0) v(outn0) v(outpp) v(outnp) v(outpm) v(outnm)
save v(xdut0.xcore.casc_on) v(xdut0.xcore.ota_on) v(xdut0.xcore.vbnc) v(xdut0.xcore.vbpc)
save v(xdut0.xcore.xota.tail) v(xdut0.xcore.xota.foldp) v(xdut0.xcore.xota.foldn) v(xdut0.xcore.xota.lp) v(xdut0.xcore.xota.ln)
save v(xdutp.xcore.xota.tail) v(xdutp.xcore.xota.foldp) v(xdutp.xcore.xota.foldn) v(xdutp.xcore.xota.lp) v(xdutp.xcore.xota.ln)
save v(xdutm.xcore.xota.tail) v(xdutm.xcore.xota.foldp) v(xdutm.xcore.xota.foldn) v(xdutm.xcore.xota.lp) v(xdutm.xcore.xota.ln)
save @n.xdut0.xcore.xota.xsfp.nsg13_hv_nmos[vdss] @n.xdut0.xcore.xota.xsfn.nsg13_hv_nmos[vdss] @n.xdut0.xcore.xota.xscp.nsg13_hv_nmos[vdss] @n.xdut0.xcore.xota.xscn.nsg13_hv_nmos[vdss]
save @n.xdut0.xcore.xota.xtail.nsg13_hv_pmos[vdss] @n.xdut0.xcore.xota.xlp.nsg13_hv_pmos[vdss] @n.xdut0.xcore.xota.xln.nsg13_hv_pmos[vdss]
save @n.xdutp.xcore.xota.xsfp.nsg13_hv_nmos[vdss] @n.xdutp.xcore.xota.xsfn.nsg13_hv_nmos[vdss] @n.xdutp.xcore.xota.xscp.nsg13_hv_nmos[vdss] @n.xdutp.xcore.xota.xscn.nsg13_hv_nmos[vdss]
save @n.xdutp.xcore.xota.xtail.nsg13_hv_pmos[vdss] @n.xdutp.xcore.xota.xlp.nsg13_hv_pmos[vdss] @n.xdutp.xcore.xota.xln.nsg13_hv_pmos[vdss]
save @n.xdutm.xcore.xota.xsfp.nsg13_hv_nmos[vdss] @n.xdutm.xcore.xota.xsfn.nsg13_hv_nmos[vdss] @n.xdutm.xcore.xota.xscp.nsg13_hv_nmos[vdss] @n.xdutm.xcore.xota.xscn.nsg13_hv_nmos[vdss]
save @n.xdutm.xcore.xota.xtail.nsg13_hv_pmos[vdss] @n.xdutm.xcore.xota.xlp.nsg13_hv_pmos[vdss] @n.xdutm.xcore.xota.xln.nsg13_hv_pmos[vdss]
tran 1n 9u 0 2n
write wake.raw all
.endc
.end
