v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rolda_cmfb.sym]]/../spice/rolda_cmfb.spice])"
}
V {}
S {}
E {}
L 4 -110 -100 110 -100 {}
L 4 110 -100 110 100 {}
L 4 -110 100 110 100 {}
L 4 -110 -100 -110 100 {}
L 4 -130 -70 -110 -70 {}
L 4 -130 -50 -110 -50 {}
L 4 110 -70 130 -70 {}
L 4 -130 -10 -110 -10 {}
L 4 -130 10 -110 10 {}
L 4 -130 30 -110 30 {}
L 4 -130 50 -110 50 {}
L 4 -130 70 -110 70 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -132.5 -72.5 -127.5 -67.5 {name=vsense dir=in}
B 5 -132.5 -52.5 -127.5 -47.5 {name=vocm dir=in}
B 5 127.5 -72.5 132.5 -67.5 {name=vcmfb dir=out}
B 5 -132.5 -12.5 -127.5 -7.5 {name=vo1_rep dir=in}
B 5 -132.5 7.5 -127.5 12.5 {name=vbp2 dir=in}
B 5 -132.5 27.5 -127.5 32.5 {name=vbnc_raw dir=in}
B 5 -132.5 47.5 -127.5 52.5 {name=ota_on dir=in}
B 5 -132.5 67.5 -127.5 72.5 {name=ota_onb dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vsense} -105 -70 0 0 0.2 0.2 {vcenter=true}
T {vocm} -105 -50 0 0 0.2 0.2 {vcenter=true}
T {vcmfb} 105 -70 0 1 0.2 0.2 {vcenter=true}
T {vo1_rep} -105 -10 0 0 0.2 0.2 {vcenter=true}
T {vbp2} -105 10 0 0 0.2 0.2 {vcenter=true}
T {vbnc_raw} -105 30 0 0 0.2 0.2 {vcenter=true}
T {ota_on} -105 50 0 0 0.2 0.2 {vcenter=true}
T {ota_onb} -105 70 0 0 0.2 0.2 {vcenter=true}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 83 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -118 0 0 0.2 0.2 {}
