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
L 4 -140 -30 -120 -30 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=inp dir=in}
T {inp} -115 -36 0 0 0.2 0.2 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=inn dir=in}
T {inn} -115 -16 0 0 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=side1 dir=out}
T {side1} 115 4 0 1 0.2 0.2 {}
L 4 140 30 120 30 {}
B 5 137.5 27.5 142.5 32.5 {name=side2 dir=out}
T {side2} 115 24 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=nb dir=in}
T {nb} -115 4 0 0 0.2 0.2 {}
L 4 -140 30 -120 30 {}
B 5 -142.5 27.5 -137.5 32.5 {name=pb dir=in}
T {pb} -115 24 0 0 0.2 0.2 {}
T {@symname} -60 -75 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}
