v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_seq.sym]]/../spice/rolda_seq.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -50 -100 -50 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=en dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=bias_on dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=bias_onb dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=casc_on dir=out}
B 5 117.5 7.5 122.5 12.5 {name=casc_onb dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ota_on dir=out}
B 5 117.5 47.5 122.5 52.5 {name=ota_onb dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {en} -95 -50 0 0 0.2 0.2 {vcenter=true}
T {bias_on} 95 -50 0 1 0.2 0.2 {vcenter=true}
T {bias_onb} 95 -30 0 1 0.2 0.2 {vcenter=true}
T {casc_on} 95 -10 0 1 0.2 0.2 {vcenter=true}
T {casc_onb} 95 10 0 1 0.2 0.2 {vcenter=true}
T {ota_on} 95 30 0 1 0.2 0.2 {vcenter=true}
T {ota_onb} 95 50 0 1 0.2 0.2 {vcenter=true}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -98 0 0 0.2 0.2 {}
