v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 -110 80 110 80 {}
L 4 -110 -80 -110 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -130 -50 -110 -50 {}
L 4 -130 -30 -110 -30 {}
L 4 110 -50 130 -50 {}
L 4 110 -10 130 -10 {}
L 4 110 -30 130 -30 {}
L 4 110 10 130 10 {}
L 4 -130 10 -110 10 {}
L 4 -130 30 -110 30 {}
L 4 -130 50 -110 50 {}
L 4 -130 70 -110 70 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -132.5 -52.5 -127.5 -47.5 {name=inp dir=in}
B 5 -132.5 -32.5 -127.5 -27.5 {name=inn dir=in}
B 5 127.5 -52.5 132.5 -47.5 {name=outp dir=out}
B 5 127.5 -12.5 132.5 -7.5 {name=outn dir=out}
B 5 127.5 -32.5 132.5 -27.5 {name=ota_outp dir=out}
B 5 127.5 7.5 132.5 12.5 {name=ota_outn dir=out}
B 5 -132.5 7.5 -127.5 12.5 {name=vocm dir=in}
B 5 -132.5 27.5 -127.5 32.5 {name=en dir=in}
B 5 -132.5 47.5 -127.5 52.5 {name=gain2 dir=in}
B 5 -132.5 67.5 -127.5 72.5 {name=ibias dir=in}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 63 0 0 0.2 0.2 {hcenter=true}
T {inp} -105 -50 0 0 0.2 0.2 {vcenter=true}
T {inn} -105 -30 0 0 0.2 0.2 {vcenter=true}
T {outp} 105 -50 0 1 0.2 0.2 {vcenter=true}
T {outn} 105 -10 0 1 0.2 0.2 {vcenter=true}
T {ota_outp} 105 -30 0 1 0.2 0.2 {vcenter=true}
T {ota_outn} 105 10 0 1 0.2 0.2 {vcenter=true}
T {vocm} -105 10 0 0 0.2 0.2 {vcenter=true}
T {en} -105 30 0 0 0.2 0.2 {vcenter=true}
T {gain2} -105 50 0 0 0.2 0.2 {vcenter=true}
T {ibias} -105 70 0 0 0.2 0.2 {vcenter=true}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true vcenter=true}
T {@name} -110 -98 0 0 0.2 0.2 {}
