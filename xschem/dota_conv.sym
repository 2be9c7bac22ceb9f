v {xschem version=3.4.5 file_version=1.2
* Written by xschem/schematic.tcl from sizing/dota_nv.sizes and sizing/dota_conv.sizes; do not edit.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 120 -50 120 50 {}
L 4 120 50 -120 50 {}
L 4 -120 50 -120 -50 {}
L 4 140 -30 120 -30 {}
B 5 137.5 -32.5 142.5 -27.5 {name=vdd dir=inout}
T {vdd} 115 -36 0 1 0.2 0.2 {}
L 4 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=vss dir=inout}
T {vss} 115 -16 0 1 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=inp dir=in}
T {inp} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=inn dir=in}
T {inn} -115 -6 0 0 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=outp dir=inout}
T {outp} 115 4 0 1 0.2 0.2 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=outn dir=inout}
T {outn} 115 24 0 1 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ibias dir=in}
T {ibias} -115 14 0 0 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
