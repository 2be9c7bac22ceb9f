v {xschem version=3.4.5 file_version=1.2
* Written by xschem/schematic.tcl from sizing/dota_nv.sizes and sizing/dota_conv.sizes; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 30 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 60 0 0 {name=p_ibias lab=ibias}
C {opin.sym} -300 90 0 0 {name=p_pb lab=pb}
C {opin.sym} -300 120 0 0 {name=p_vcn lab=vcn}
C {opin.sym} -300 150 0 0 {name=p_vcp lab=vcp}
T {MR: 8 x W 2.5 L 2} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=MR_1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 50 0 1 {name=lR_1_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 40 80 0 0 {name=lR_1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 110 0 1 {name=lR_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 80 0 1 {name=lR_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 80 0 0 {name=MR_2
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 50 0 1 {name=lR_2_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 80 0 0 {name=lR_2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 110 0 1 {name=lR_2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 80 0 1 {name=lR_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=MR_3
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 50 0 1 {name=lR_3_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 80 0 0 {name=lR_3_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 110 0 1 {name=lR_3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 80 0 1 {name=lR_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 0 {name=MR_4
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 50 0 1 {name=lR_4_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 80 0 0 {name=lR_4_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 110 0 1 {name=lR_4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=lR_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MR_5
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 50 0 1 {name=lR_5_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 80 0 0 {name=lR_5_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 110 0 1 {name=lR_5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 80 0 1 {name=lR_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 80 0 0 {name=MR_6
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 50 0 1 {name=lR_6_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 80 0 0 {name=lR_6_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 880 110 0 1 {name=lR_6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 80 0 1 {name=lR_6_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 80 0 0 {name=MR_7
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 50 0 1 {name=lR_7_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 80 0 0 {name=lR_7_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 110 0 1 {name=lR_7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 80 0 1 {name=lR_7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 80 0 0 {name=MR_8
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 50 0 1 {name=lR_8_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1160 80 0 0 {name=lR_8_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1200 110 0 1 {name=lR_8_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 80 0 1 {name=lR_8_B sig_type=std_logic lab=vss}
T {MQ: 4 x W 2.5 L 2} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=MQ_1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 220 0 1 {name=lQ_1_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 40 250 0 0 {name=lQ_1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 280 0 1 {name=lQ_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 250 0 1 {name=lQ_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 0 {name=MQ_2
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 220 0 1 {name=lQ_2_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 250 0 0 {name=lQ_2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 280 0 1 {name=lQ_2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=lQ_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 250 0 0 {name=MQ_3
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 220 0 1 {name=lQ_3_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 250 0 0 {name=lQ_3_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 280 0 1 {name=lQ_3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=lQ_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 250 0 0 {name=MQ_4
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 220 0 1 {name=lQ_4_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 250 0 0 {name=lQ_4_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 280 0 1 {name=lQ_4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 250 0 1 {name=lQ_4_B sig_type=std_logic lab=vss}
T {MP: 8 x W 1.25 L 2} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 420 0 0 {name=MP_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 450 0 1 {name=lP_1_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 40 420 0 0 {name=lP_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 390 0 1 {name=lP_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 420 0 1 {name=lP_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 420 0 0 {name=MP_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 450 0 1 {name=lP_2_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 420 0 0 {name=lP_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 390 0 1 {name=lP_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 420 0 1 {name=lP_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 420 0 0 {name=MP_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 450 0 1 {name=lP_3_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 360 420 0 0 {name=lP_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 390 0 1 {name=lP_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 420 0 1 {name=lP_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 420 0 0 {name=MP_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 450 0 1 {name=lP_4_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 420 0 0 {name=lP_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 390 0 1 {name=lP_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 420 0 1 {name=lP_4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MP_5
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 450 0 1 {name=lP_5_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 680 420 0 0 {name=lP_5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 390 0 1 {name=lP_5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 420 0 1 {name=lP_5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 420 0 0 {name=MP_6
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 450 0 1 {name=lP_6_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 420 0 0 {name=lP_6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 390 0 1 {name=lP_6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 420 0 1 {name=lP_6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 420 0 0 {name=MP_7
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 450 0 1 {name=lP_7_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 1000 420 0 0 {name=lP_7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 390 0 1 {name=lP_7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 420 0 1 {name=lP_7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 420 0 0 {name=MP_8
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 450 0 1 {name=lP_8_D sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 420 0 0 {name=lP_8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 390 0 1 {name=lP_8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 420 0 1 {name=lP_8_B sig_type=std_logic lab=vdd}
T {MU: 4 x W 1.25 L 2} 0 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 590 0 0 {name=MU_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 620 0 1 {name=lU_1_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 40 590 0 0 {name=lU_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 560 0 1 {name=lU_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 590 0 1 {name=lU_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 590 0 0 {name=MU_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 620 0 1 {name=lU_2_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 200 590 0 0 {name=lU_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 560 0 1 {name=lU_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 590 0 1 {name=lU_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 590 0 0 {name=MU_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 620 0 1 {name=lU_3_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 360 590 0 0 {name=lU_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 560 0 1 {name=lU_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 590 0 1 {name=lU_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 590 0 0 {name=MU_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 620 0 1 {name=lU_4_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 520 590 0 0 {name=lU_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 560 0 1 {name=lU_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 590 0 1 {name=lU_4_B sig_type=std_logic lab=vdd}
T {MV: 1 x W 0.42 L 8} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 760 0 0 {name=MV_1
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 730 0 1 {name=lV_1_D sig_type=std_logic lab=vcn}
C {lab_pin.sym} 40 760 0 0 {name=lV_1_G sig_type=std_logic lab=vcn}
C {lab_pin.sym} 80 790 0 1 {name=lV_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 760 0 1 {name=lV_1_B sig_type=std_logic lab=vss}
T {MW: 2 x W 2.5 L 2} 0 850 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 930 0 0 {name=MW_1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 900 0 1 {name=lW_1_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 40 930 0 0 {name=lW_1_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 960 0 1 {name=lW_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 930 0 1 {name=lW_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 930 0 0 {name=MW_2
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 900 0 1 {name=lW_2_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 200 930 0 0 {name=lW_2_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 240 960 0 1 {name=lW_2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 930 0 1 {name=lW_2_B sig_type=std_logic lab=vss}
T {MY: 1 x W 0.7 L 8} 0 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1100 0 0 {name=MY_1
W=0.7
L=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1130 0 1 {name=lY_1_D sig_type=std_logic lab=vcp}
C {lab_pin.sym} 40 1100 0 0 {name=lY_1_G sig_type=std_logic lab=vcp}
C {lab_pin.sym} 80 1070 0 1 {name=lY_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1100 0 1 {name=lY_1_B sig_type=std_logic lab=vdd}
