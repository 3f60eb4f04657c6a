v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_outsw.sym]]/../spice/rolda_outsw.spice])"
}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 110 -40 110 40 {}
L 4 -110 40 110 40 {}
L 4 -110 -40 -110 40 {}
L 4 110 -10 130 -10 {}
L 4 110 10 130 10 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 127.5 -12.5 132.5 -7.5 {name=outp dir=inout}
B 5 127.5 7.5 132.5 12.5 {name=outn dir=inout}
B 5 -132.5 -12.5 -127.5 -7.5 {name=ota_on dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=ota_onb dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {outp} 105 -10 0 1 0.2 0.2 {vcenter=true}
T {outn} 105 10 0 1 0.2 0.2 {vcenter=true}
T {ota_on} -105 -10 0 0 0.2 0.2 {vcenter=true}
T {ota_onb} -105 10 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -58 0 0 0.2 0.2 {}
