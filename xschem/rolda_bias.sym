v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_bias.sym]]/../spice/rolda_bias.spice])"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 120 -90 120 90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 -140 -60 -120 -60 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=vbn dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=vbp1 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=vbp2 dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=vbpo dir=out}
B 5 137.5 17.5 142.5 22.5 {name=vbnc_raw dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vbpc_raw dir=out}
B 5 137.5 57.5 142.5 62.5 {name=vo1_rep dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=bias_on dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=bias_onb dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ota_on dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {ibias} -115 -60 0 0 0.2 0.2 {vcenter=true}
T {vbn} 115 -60 0 1 0.2 0.2 {vcenter=true}
T {vbp1} 115 -40 0 1 0.2 0.2 {vcenter=true}
T {vbp2} 115 -20 0 1 0.2 0.2 {vcenter=true}
T {vbpo} 115 0 0 1 0.2 0.2 {vcenter=true}
T {vbnc_raw} 115 20 0 1 0.2 0.2 {vcenter=true}
T {vbpc_raw} 115 40 0 1 0.2 0.2 {vcenter=true}
T {vo1_rep} 115 60 0 1 0.2 0.2 {vcenter=true}
T {bias_on} -115 -20 0 0 0.2 0.2 {vcenter=true}
T {bias_onb} -115 0 0 0 0.2 0.2 {vcenter=true}
T {ota_on} -115 20 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 73 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -120 -108 0 0 0.2 0.2 {}
