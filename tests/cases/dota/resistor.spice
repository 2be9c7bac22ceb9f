** a block with a resistor where a kit device belongs
.subckt dota_nv vdd vss inp inn outp outn ibias
XMR_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 mult=1 m=1
R1 outp outn 1k
.ends
.end
