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
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 140 -40 120 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=vdd dir=inout}
T {vdd} 115 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=vss dir=inout}
T {vss} 115 -26 0 1 0.2 0.2 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=ibias dir=in}
T {ibias} -115 -6 0 0 0.2 0.2 {}
L 4 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=pb dir=out}
T {pb} 115 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
B 5 137.5 17.5 142.5 22.5 {name=vcn dir=out}
T {vcn} 115 14 0 1 0.2 0.2 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=vcp dir=out}
T {vcp} 115 34 0 1 0.2 0.2 {}
T {@symname} -60 -85 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
