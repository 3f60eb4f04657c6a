v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_ota.sym]]/../spice/rolda_ota.spice])"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 -120 -110 -100 -110 {}
L 4 -120 -90 -100 -90 {}
L 4 100 -110 120 -110 {}
L 4 100 -90 120 -90 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 -120 90 -100 90 {}
L 4 -120 110 -100 110 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=inp dir=in}
B 5 -122.5 -92.5 -117.5 -87.5 {name=inn dir=in}
B 5 117.5 -112.5 122.5 -107.5 {name=outp dir=out}
B 5 117.5 -92.5 122.5 -87.5 {name=outn dir=out}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbp1 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vbpo dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=vbn dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=vbnc dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vbpc dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=vcmfb dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=vo1_rep dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=ota_on dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=ota_onb dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {inp} -95 -110 0 0 0.2 0.2 {vcenter=true}
T {inn} -95 -90 0 0 0.2 0.2 {vcenter=true}
T {outp} 95 -110 0 1 0.2 0.2 {vcenter=true}
T {outn} 95 -90 0 1 0.2 0.2 {vcenter=true}
T {vbp1} -95 -50 0 0 0.2 0.2 {vcenter=true}
T {vbpo} -95 -30 0 0 0.2 0.2 {vcenter=true}
T {vbn} -95 -10 0 0 0.2 0.2 {vcenter=true}
T {vbnc} -95 10 0 0 0.2 0.2 {vcenter=true}
T {vbpc} -95 30 0 0 0.2 0.2 {vcenter=true}
T {vcmfb} -95 50 0 0 0.2 0.2 {vcenter=true}
T {vo1_rep} -95 70 0 0 0.2 0.2 {vcenter=true}
T {ota_on} -95 90 0 0 0.2 0.2 {vcenter=true}
T {ota_onb} -95 110 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -135 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 123 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -100 -158 0 0 0.2 0.2 {}
