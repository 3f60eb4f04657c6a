v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_cmsense.sym]]/../spice/rolda_cmsense.spice])"
}
V {}
S {}
E {}
L 4 -110 -40 110 -40 {}
L 4 110 -40 110 40 {}
L 4 -110 40 110 40 {}
L 4 -110 -40 -110 40 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 110 -10 130 -10 {}
L 4 0 40 0 60 {}
B 5 -132.5 -12.5 -127.5 -7.5 {name=outp dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=outn dir=in}
B 5 127.5 -12.5 132.5 -7.5 {name=vsense dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {outp} -105 -10 0 0 0.2 0.2 {vcenter=true}
T {outn} -105 10 0 0 0.2 0.2 {vcenter=true}
T {vsense} 105 -10 0 1 0.2 0.2 {vcenter=true}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -58 0 0 0.2 0.2 {}
