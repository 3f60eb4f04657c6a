v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_gain.sym]]/../spice/rolda_gain.spice])"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 90 -60 90 60 {}
L 4 -90 60 90 60 {}
L 4 -90 -60 -90 60 {}
L 4 -110 -30 -90 -30 {}
L 4 -110 -10 -90 -10 {}
L 4 -110 30 -90 30 {}
L 4 90 -30 110 -30 {}
L 4 90 -10 110 -10 {}
L 4 90 10 110 10 {}
L 4 90 30 110 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=inp dir=in}
B 5 -112.5 -12.5 -107.5 -7.5 {name=inn dir=in}
B 5 107.5 -32.5 112.5 -27.5 {name=sump dir=out}
B 5 107.5 -12.5 112.5 -7.5 {name=sumn dir=out}
B 5 107.5 7.5 112.5 12.5 {name=outp dir=out}
B 5 107.5 27.5 112.5 32.5 {name=outn dir=out}
B 5 -112.5 27.5 -107.5 32.5 {name=gain2 dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -85 -30 0 0 0.2 0.2 {vcenter=true}
T {inn} -85 -10 0 0 0.2 0.2 {vcenter=true}
T {sump} 85 -30 0 1 0.2 0.2 {vcenter=true}
T {sumn} 85 -10 0 1 0.2 0.2 {vcenter=true}
T {outp} 85 10 0 1 0.2 0.2 {vcenter=true}
T {outn} 85 30 0 1 0.2 0.2 {vcenter=true}
T {gain2} -85 30 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 43 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -90 -78 0 0 0.2 0.2 {}
