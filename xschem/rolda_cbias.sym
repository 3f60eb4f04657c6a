v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_cbias.sym]]/../spice/rolda_cbias.spice])"
}
V {}
S {}
E {}
L 4 -110 -70 110 -70 {}
L 4 110 -70 110 70 {}
L 4 -110 70 110 70 {}
L 4 -110 -70 -110 70 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 -20 -110 -20 {}
L 4 110 -40 130 -40 {}
L 4 110 -20 130 -20 {}
L 4 -130 20 -110 20 {}
L 4 -130 40 -110 40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=vbnc_raw dir=in}
B 5 -132.5 -22.5 -127.5 -17.5 {name=vbpc_raw dir=in}
B 5 127.5 -42.5 132.5 -37.5 {name=vbnc dir=out}
B 5 127.5 -22.5 132.5 -17.5 {name=vbpc dir=out}
B 5 -132.5 17.5 -127.5 22.5 {name=casc_on dir=in}
B 5 -132.5 37.5 -127.5 42.5 {name=casc_onb dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vbnc_raw} -105 -40 0 0 0.2 0.2 {vcenter=true}
T {vbpc_raw} -105 -20 0 0 0.2 0.2 {vcenter=true}
T {vbnc} 105 -40 0 1 0.2 0.2 {vcenter=true}
T {vbpc} 105 -20 0 1 0.2 0.2 {vcenter=true}
T {casc_on} -105 20 0 0 0.2 0.2 {vcenter=true}
T {casc_onb} -105 40 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -65 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 53 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -88 0 0 0.2 0.2 {}
