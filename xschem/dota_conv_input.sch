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
T {MSp: 3 x W 5 L 2} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=MSp_1
W=5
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
W=5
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
W=5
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
T {MSn: 3 x W 5 L 2} 0 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 590 0 0 {name=MSn_1
W=5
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
W=5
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
W=5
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
T {MT: 30 x W 2.5 L 2} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MT_1
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
W=2.5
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
T {MM1: 1 x W 1.37 L 1} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1260 0 0 {name=MM1_1
W=1.37
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1290 0 1 {name=lM1_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1260 0 0 {name=lM1_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1230 0 1 {name=lM1_1_S sig_type=std_logic lab=t}
C {lab_pin.sym} 80 1260 0 1 {name=lM1_1_B sig_type=std_logic lab=t}
T {MM2: 1 x W 1.37 L 1} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1430 0 0 {name=MM2_1
W=1.37
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1460 0 1 {name=lM2_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 1430 0 0 {name=lM2_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 1400 0 1 {name=lM2_1_S sig_type=std_logic lab=t}
C {lab_pin.sym} 80 1430 0 1 {name=lM2_1_B sig_type=std_logic lab=t}
