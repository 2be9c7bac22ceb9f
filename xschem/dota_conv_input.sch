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
C {ipin.sym} -300 60 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 90 0 0 {name=p_inn lab=inn}
C {opin.sym} -300 120 0 0 {name=p_side1 lab=side1}
C {opin.sym} -300 150 0 0 {name=p_side2 lab=side2}
C {ipin.sym} -300 180 0 0 {name=p_nb lab=nb}
C {ipin.sym} -300 210 0 0 {name=p_pb lab=pb}
T {MFp: 4 x W 5 L 1} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=MFp_1
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 50 0 1 {name=lFp_1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 80 0 0 {name=lFp_1_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 110 0 1 {name=lFp_1_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 80 0 1 {name=lFp_1_B sig_type=std_logic lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 220 80 0 0 {name=MFp_2
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 50 0 1 {name=lFp_2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 80 0 0 {name=lFp_2_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 240 110 0 1 {name=lFp_2_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 80 0 1 {name=lFp_2_B sig_type=std_logic lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 380 80 0 0 {name=MFp_3
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 50 0 1 {name=lFp_3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 80 0 0 {name=lFp_3_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 110 0 1 {name=lFp_3_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 80 0 1 {name=lFp_3_B sig_type=std_logic lab=fp}
C {sky130_fd_pr/nfet_01v8.sym} 540 80 0 0 {name=MFp_4
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 50 0 1 {name=lFp_4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 80 0 0 {name=lFp_4_G sig_type=std_logic lab=inp}
C {lab_pin.sym} 560 110 0 1 {name=lFp_4_S sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 80 0 1 {name=lFp_4_B sig_type=std_logic lab=fp}
T {MSp: 6 x W 2.5 L 2} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=MSp_1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 220 0 1 {name=lSp_1_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 40 250 0 0 {name=lSp_1_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 280 0 1 {name=lSp_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 250 0 1 {name=lSp_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 0 {name=MSp_2
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 220 0 1 {name=lSp_2_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 200 250 0 0 {name=lSp_2_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 280 0 1 {name=lSp_2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 250 0 1 {name=lSp_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 250 0 0 {name=MSp_3
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 220 0 1 {name=lSp_3_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 360 250 0 0 {name=lSp_3_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 280 0 1 {name=lSp_3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 250 0 1 {name=lSp_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 250 0 0 {name=MSp_4
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 220 0 1 {name=lSp_4_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 520 250 0 0 {name=lSp_4_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 280 0 1 {name=lSp_4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 250 0 1 {name=lSp_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MSp_5
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 220 0 1 {name=lSp_5_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 680 250 0 0 {name=lSp_5_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 280 0 1 {name=lSp_5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=lSp_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 250 0 0 {name=MSp_6
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 220 0 1 {name=lSp_6_D sig_type=std_logic lab=fp}
C {lab_pin.sym} 840 250 0 0 {name=lSp_6_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 280 0 1 {name=lSp_6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 250 0 1 {name=lSp_6_B sig_type=std_logic lab=vss}
T {MFn: 4 x W 5 L 1} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 420 0 0 {name=MFn_1
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 390 0 1 {name=lFn_1_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 420 0 0 {name=lFn_1_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 80 450 0 1 {name=lFn_1_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 420 0 1 {name=lFn_1_B sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 220 420 0 0 {name=MFn_2
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 390 0 1 {name=lFn_2_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 420 0 0 {name=lFn_2_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 450 0 1 {name=lFn_2_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 420 0 1 {name=lFn_2_B sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 380 420 0 0 {name=MFn_3
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 390 0 1 {name=lFn_3_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 420 0 0 {name=lFn_3_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 450 0 1 {name=lFn_3_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 420 0 1 {name=lFn_3_B sig_type=std_logic lab=fn}
C {sky130_fd_pr/nfet_01v8.sym} 540 420 0 0 {name=MFn_4
W=5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 390 0 1 {name=lFn_4_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 420 0 0 {name=lFn_4_G sig_type=std_logic lab=inn}
C {lab_pin.sym} 560 450 0 1 {name=lFn_4_S sig_type=std_logic lab=fn}
C {lab_pin.sym} 560 420 0 1 {name=lFn_4_B sig_type=std_logic lab=fn}
T {MSn: 6 x W 2.5 L 2} 0 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 590 0 0 {name=MSn_1
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 560 0 1 {name=lSn_1_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 40 590 0 0 {name=lSn_1_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 620 0 1 {name=lSn_1_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 590 0 1 {name=lSn_1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 590 0 0 {name=MSn_2
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 560 0 1 {name=lSn_2_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 200 590 0 0 {name=lSn_2_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 620 0 1 {name=lSn_2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 590 0 1 {name=lSn_2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 590 0 0 {name=MSn_3
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 560 0 1 {name=lSn_3_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 360 590 0 0 {name=lSn_3_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 400 620 0 1 {name=lSn_3_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 590 0 1 {name=lSn_3_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 590 0 0 {name=MSn_4
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 560 0 1 {name=lSn_4_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 520 590 0 0 {name=lSn_4_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 620 0 1 {name=lSn_4_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 590 0 1 {name=lSn_4_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 590 0 0 {name=MSn_5
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 560 0 1 {name=lSn_5_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 680 590 0 0 {name=lSn_5_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 620 0 1 {name=lSn_5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 590 0 1 {name=lSn_5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 590 0 0 {name=MSn_6
W=2.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 560 0 1 {name=lSn_6_D sig_type=std_logic lab=fn}
C {lab_pin.sym} 840 590 0 0 {name=lSn_6_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 880 620 0 1 {name=lSn_6_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 590 0 1 {name=lSn_6_B sig_type=std_logic lab=vss}
T {MT: 60 x W 1.25 L 2} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MT_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 790 0 1 {name=lT_1_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 760 0 0 {name=lT_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 730 0 1 {name=lT_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=lT_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 760 0 0 {name=MT_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 790 0 1 {name=lT_2_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 760 0 0 {name=lT_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 730 0 1 {name=lT_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 760 0 1 {name=lT_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 760 0 0 {name=MT_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 790 0 1 {name=lT_3_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 760 0 0 {name=lT_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 730 0 1 {name=lT_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 760 0 1 {name=lT_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 760 0 0 {name=MT_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 790 0 1 {name=lT_4_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 760 0 0 {name=lT_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 730 0 1 {name=lT_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 760 0 1 {name=lT_4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=MT_5
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 790 0 1 {name=lT_5_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 760 0 0 {name=lT_5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 730 0 1 {name=lT_5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 760 0 1 {name=lT_5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 760 0 0 {name=MT_6
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 790 0 1 {name=lT_6_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 760 0 0 {name=lT_6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 730 0 1 {name=lT_6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 760 0 1 {name=lT_6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 0 0 {name=MT_7
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 790 0 1 {name=lT_7_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 760 0 0 {name=lT_7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 730 0 1 {name=lT_7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 760 0 1 {name=lT_7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 760 0 0 {name=MT_8
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 790 0 1 {name=lT_8_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 760 0 0 {name=lT_8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 730 0 1 {name=lT_8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 760 0 1 {name=lT_8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 870 0 0 {name=MT_9
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 900 0 1 {name=lT_9_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 870 0 0 {name=lT_9_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 840 0 1 {name=lT_9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 870 0 1 {name=lT_9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 870 0 0 {name=MT_10
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 900 0 1 {name=lT_10_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 870 0 0 {name=lT_10_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 840 0 1 {name=lT_10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 870 0 1 {name=lT_10_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 870 0 0 {name=MT_11
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 900 0 1 {name=lT_11_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 870 0 0 {name=lT_11_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 840 0 1 {name=lT_11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 870 0 1 {name=lT_11_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 870 0 0 {name=MT_12
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 900 0 1 {name=lT_12_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 870 0 0 {name=lT_12_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 840 0 1 {name=lT_12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 870 0 1 {name=lT_12_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 870 0 0 {name=MT_13
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 900 0 1 {name=lT_13_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 870 0 0 {name=lT_13_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 840 0 1 {name=lT_13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 870 0 1 {name=lT_13_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 870 0 0 {name=MT_14
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 900 0 1 {name=lT_14_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 870 0 0 {name=lT_14_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 840 0 1 {name=lT_14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 870 0 1 {name=lT_14_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 870 0 0 {name=MT_15
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 900 0 1 {name=lT_15_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 870 0 0 {name=lT_15_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 840 0 1 {name=lT_15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 870 0 1 {name=lT_15_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 870 0 0 {name=MT_16
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 900 0 1 {name=lT_16_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 870 0 0 {name=lT_16_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 840 0 1 {name=lT_16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 870 0 1 {name=lT_16_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 980 0 0 {name=MT_17
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1010 0 1 {name=lT_17_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 980 0 0 {name=lT_17_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 950 0 1 {name=lT_17_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 980 0 1 {name=lT_17_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 980 0 0 {name=MT_18
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1010 0 1 {name=lT_18_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 980 0 0 {name=lT_18_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 950 0 1 {name=lT_18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 980 0 1 {name=lT_18_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 980 0 0 {name=MT_19
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1010 0 1 {name=lT_19_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 980 0 0 {name=lT_19_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 950 0 1 {name=lT_19_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 980 0 1 {name=lT_19_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 980 0 0 {name=MT_20
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1010 0 1 {name=lT_20_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 980 0 0 {name=lT_20_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 950 0 1 {name=lT_20_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 980 0 1 {name=lT_20_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 980 0 0 {name=MT_21
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1010 0 1 {name=lT_21_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 980 0 0 {name=lT_21_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 950 0 1 {name=lT_21_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 980 0 1 {name=lT_21_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 980 0 0 {name=MT_22
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1010 0 1 {name=lT_22_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 980 0 0 {name=lT_22_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 950 0 1 {name=lT_22_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 980 0 1 {name=lT_22_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 980 0 0 {name=MT_23
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=lT_23_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 980 0 0 {name=lT_23_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 950 0 1 {name=lT_23_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 980 0 1 {name=lT_23_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 980 0 0 {name=MT_24
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1010 0 1 {name=lT_24_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 980 0 0 {name=lT_24_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 950 0 1 {name=lT_24_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 980 0 1 {name=lT_24_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1090 0 0 {name=MT_25
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1120 0 1 {name=lT_25_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 1090 0 0 {name=lT_25_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1060 0 1 {name=lT_25_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1090 0 1 {name=lT_25_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1090 0 0 {name=MT_26
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1120 0 1 {name=lT_26_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 1090 0 0 {name=lT_26_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1060 0 1 {name=lT_26_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1090 0 1 {name=lT_26_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1090 0 0 {name=MT_27
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1120 0 1 {name=lT_27_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 1090 0 0 {name=lT_27_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1060 0 1 {name=lT_27_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1090 0 1 {name=lT_27_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1090 0 0 {name=MT_28
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1120 0 1 {name=lT_28_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 1090 0 0 {name=lT_28_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1060 0 1 {name=lT_28_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1090 0 1 {name=lT_28_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1090 0 0 {name=MT_29
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1120 0 1 {name=lT_29_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 1090 0 0 {name=lT_29_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1060 0 1 {name=lT_29_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1090 0 1 {name=lT_29_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1090 0 0 {name=MT_30
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1120 0 1 {name=lT_30_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 1090 0 0 {name=lT_30_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1060 0 1 {name=lT_30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1090 0 1 {name=lT_30_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1090 0 0 {name=MT_31
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1120 0 1 {name=lT_31_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 1090 0 0 {name=lT_31_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1060 0 1 {name=lT_31_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1090 0 1 {name=lT_31_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1090 0 0 {name=MT_32
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1120 0 1 {name=lT_32_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 1090 0 0 {name=lT_32_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1060 0 1 {name=lT_32_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1090 0 1 {name=lT_32_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1200 0 0 {name=MT_33
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1230 0 1 {name=lT_33_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 1200 0 0 {name=lT_33_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1170 0 1 {name=lT_33_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1200 0 1 {name=lT_33_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1200 0 0 {name=MT_34
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1230 0 1 {name=lT_34_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 1200 0 0 {name=lT_34_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1170 0 1 {name=lT_34_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1200 0 1 {name=lT_34_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1200 0 0 {name=MT_35
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1230 0 1 {name=lT_35_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 1200 0 0 {name=lT_35_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1170 0 1 {name=lT_35_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1200 0 1 {name=lT_35_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1200 0 0 {name=MT_36
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1230 0 1 {name=lT_36_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 1200 0 0 {name=lT_36_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1170 0 1 {name=lT_36_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1200 0 1 {name=lT_36_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=MT_37
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1230 0 1 {name=lT_37_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 1200 0 0 {name=lT_37_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1170 0 1 {name=lT_37_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1200 0 1 {name=lT_37_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1200 0 0 {name=MT_38
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1230 0 1 {name=lT_38_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 1200 0 0 {name=lT_38_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1170 0 1 {name=lT_38_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1200 0 1 {name=lT_38_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1200 0 0 {name=MT_39
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1230 0 1 {name=lT_39_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 1200 0 0 {name=lT_39_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1170 0 1 {name=lT_39_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1200 0 1 {name=lT_39_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1200 0 0 {name=MT_40
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1230 0 1 {name=lT_40_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 1200 0 0 {name=lT_40_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1170 0 1 {name=lT_40_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1200 0 1 {name=lT_40_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1310 0 0 {name=MT_41
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1340 0 1 {name=lT_41_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 1310 0 0 {name=lT_41_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1280 0 1 {name=lT_41_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1310 0 1 {name=lT_41_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1310 0 0 {name=MT_42
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1340 0 1 {name=lT_42_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 1310 0 0 {name=lT_42_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1280 0 1 {name=lT_42_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1310 0 1 {name=lT_42_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1310 0 0 {name=MT_43
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1340 0 1 {name=lT_43_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 1310 0 0 {name=lT_43_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1280 0 1 {name=lT_43_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1310 0 1 {name=lT_43_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1310 0 0 {name=MT_44
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1340 0 1 {name=lT_44_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 1310 0 0 {name=lT_44_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1280 0 1 {name=lT_44_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1310 0 1 {name=lT_44_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1310 0 0 {name=MT_45
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1340 0 1 {name=lT_45_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 1310 0 0 {name=lT_45_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1280 0 1 {name=lT_45_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1310 0 1 {name=lT_45_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1310 0 0 {name=MT_46
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1340 0 1 {name=lT_46_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 1310 0 0 {name=lT_46_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1280 0 1 {name=lT_46_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1310 0 1 {name=lT_46_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1310 0 0 {name=MT_47
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1340 0 1 {name=lT_47_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 1310 0 0 {name=lT_47_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1280 0 1 {name=lT_47_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1310 0 1 {name=lT_47_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1310 0 0 {name=MT_48
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1340 0 1 {name=lT_48_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 1310 0 0 {name=lT_48_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1280 0 1 {name=lT_48_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1310 0 1 {name=lT_48_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1420 0 0 {name=MT_49
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1450 0 1 {name=lT_49_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 1420 0 0 {name=lT_49_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1390 0 1 {name=lT_49_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1420 0 1 {name=lT_49_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1420 0 0 {name=MT_50
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1450 0 1 {name=lT_50_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 1420 0 0 {name=lT_50_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1390 0 1 {name=lT_50_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1420 0 1 {name=lT_50_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1420 0 0 {name=MT_51
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1450 0 1 {name=lT_51_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 1420 0 0 {name=lT_51_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1390 0 1 {name=lT_51_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1420 0 1 {name=lT_51_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1420 0 0 {name=MT_52
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1450 0 1 {name=lT_52_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 1420 0 0 {name=lT_52_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1390 0 1 {name=lT_52_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1420 0 1 {name=lT_52_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1420 0 0 {name=MT_53
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1450 0 1 {name=lT_53_D sig_type=std_logic lab=t}
C {lab_pin.sym} 680 1420 0 0 {name=lT_53_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1390 0 1 {name=lT_53_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1420 0 1 {name=lT_53_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1420 0 0 {name=MT_54
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1450 0 1 {name=lT_54_D sig_type=std_logic lab=t}
C {lab_pin.sym} 840 1420 0 0 {name=lT_54_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1390 0 1 {name=lT_54_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1420 0 1 {name=lT_54_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1420 0 0 {name=MT_55
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1450 0 1 {name=lT_55_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1000 1420 0 0 {name=lT_55_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1390 0 1 {name=lT_55_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1420 0 1 {name=lT_55_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1420 0 0 {name=MT_56
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1450 0 1 {name=lT_56_D sig_type=std_logic lab=t}
C {lab_pin.sym} 1160 1420 0 0 {name=lT_56_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1390 0 1 {name=lT_56_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1420 0 1 {name=lT_56_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1530 0 0 {name=MT_57
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1560 0 1 {name=lT_57_D sig_type=std_logic lab=t}
C {lab_pin.sym} 40 1530 0 0 {name=lT_57_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1500 0 1 {name=lT_57_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1530 0 1 {name=lT_57_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1530 0 0 {name=MT_58
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1560 0 1 {name=lT_58_D sig_type=std_logic lab=t}
C {lab_pin.sym} 200 1530 0 0 {name=lT_58_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1500 0 1 {name=lT_58_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1530 0 1 {name=lT_58_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1530 0 0 {name=MT_59
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1560 0 1 {name=lT_59_D sig_type=std_logic lab=t}
C {lab_pin.sym} 360 1530 0 0 {name=lT_59_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1500 0 1 {name=lT_59_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1530 0 1 {name=lT_59_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1530 0 0 {name=MT_60
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1560 0 1 {name=lT_60_D sig_type=std_logic lab=t}
C {lab_pin.sym} 520 1530 0 0 {name=lT_60_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1500 0 1 {name=lT_60_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1530 0 1 {name=lT_60_B sig_type=std_logic lab=vdd}
T {MM1: 1 x W 1.37 L 1} 0 1620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1700 0 0 {name=MM1_1
W=1.37
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1730 0 1 {name=lM1_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1700 0 0 {name=lM1_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1670 0 1 {name=lM1_1_S sig_type=std_logic lab=t}
C {lab_pin.sym} 80 1700 0 1 {name=lM1_1_B sig_type=std_logic lab=t}
T {MM2: 1 x W 1.37 L 1} 0 1790 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1870 0 0 {name=MM2_1
W=1.37
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1900 0 1 {name=lM2_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 1870 0 0 {name=lM2_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 1840 0 1 {name=lM2_1_S sig_type=std_logic lab=t}
C {lab_pin.sym} 80 1870 0 1 {name=lM2_1_B sig_type=std_logic lab=t}
