v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=outp dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=outn dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=vocm dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=en dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=gain2 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=ibias dir=in}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {inp} -75 -50 0 0 0.2 0.2 {vcenter=true}
T {inn} -75 -30 0 0 0.2 0.2 {vcenter=true}
T {outp} 75 -50 0 1 0.2 0.2 {vcenter=true}
T {outn} 75 -30 0 1 0.2 0.2 {vcenter=true}
T {vocm} -75 10 0 0 0.2 0.2 {vcenter=true}
T {en} -75 30 0 0 0.2 0.2 {vcenter=true}
T {gain2} -75 50 0 0 0.2 0.2 {vcenter=true}
T {ibias} -75 70 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -80 -98 0 0 0.2 0.2 {}
