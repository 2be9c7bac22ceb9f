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
L 4 -120 -30 120 -30 {}
L 4 120 -30 120 30 {}
L 4 120 30 -120 30 {}
L 4 -120 30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=in dir=in}
T {in} -115 -16 0 0 0.2 0.2 {}
L 4 140 -10 120 -10 {}
B 5 137.5 -12.5 142.5 -7.5 {name=out dir=inout}
T {out} 115 -16 0 1 0.2 0.2 {}
L 4 -140 10 -120 10 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vc dir=in}
T {vc} -115 4 0 0 0.2 0.2 {}
L 4 140 10 120 10 {}
B 5 137.5 7.5 142.5 12.5 {name=s dir=inout}
T {s} 115 4 0 1 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.3 0.3 {}
T {@name} -60 35 0 0 0.2 0.2 {}
