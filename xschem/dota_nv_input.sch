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
T {MTa: 15 x W 2.5 L 2} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MTa_1
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 790 0 1 {name=lTa_1_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 40 760 0 0 {name=lTa_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 730 0 1 {name=lTa_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 760 0 1 {name=lTa_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 760 0 0 {name=MTa_2
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 790 0 1 {name=lTa_2_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 760 0 0 {name=lTa_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 730 0 1 {name=lTa_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 760 0 1 {name=lTa_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 760 0 0 {name=MTa_3
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 790 0 1 {name=lTa_3_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 360 760 0 0 {name=lTa_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 730 0 1 {name=lTa_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 760 0 1 {name=lTa_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 760 0 0 {name=MTa_4
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 790 0 1 {name=lTa_4_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 760 0 0 {name=lTa_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 730 0 1 {name=lTa_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 760 0 1 {name=lTa_4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 760 0 0 {name=MTa_5
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 790 0 1 {name=lTa_5_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 680 760 0 0 {name=lTa_5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 730 0 1 {name=lTa_5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 760 0 1 {name=lTa_5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 760 0 0 {name=MTa_6
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 790 0 1 {name=lTa_6_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 840 760 0 0 {name=lTa_6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 730 0 1 {name=lTa_6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 760 0 1 {name=lTa_6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 760 0 0 {name=MTa_7
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 790 0 1 {name=lTa_7_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1000 760 0 0 {name=lTa_7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 730 0 1 {name=lTa_7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 760 0 1 {name=lTa_7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 760 0 0 {name=MTa_8
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 790 0 1 {name=lTa_8_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1160 760 0 0 {name=lTa_8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 730 0 1 {name=lTa_8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 760 0 1 {name=lTa_8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 870 0 0 {name=MTa_9
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 900 0 1 {name=lTa_9_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 40 870 0 0 {name=lTa_9_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 840 0 1 {name=lTa_9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 870 0 1 {name=lTa_9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 870 0 0 {name=MTa_10
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 900 0 1 {name=lTa_10_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 870 0 0 {name=lTa_10_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 840 0 1 {name=lTa_10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 870 0 1 {name=lTa_10_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 870 0 0 {name=MTa_11
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 900 0 1 {name=lTa_11_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 360 870 0 0 {name=lTa_11_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 840 0 1 {name=lTa_11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 870 0 1 {name=lTa_11_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 870 0 0 {name=MTa_12
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 900 0 1 {name=lTa_12_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 870 0 0 {name=lTa_12_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 840 0 1 {name=lTa_12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 870 0 1 {name=lTa_12_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 870 0 0 {name=MTa_13
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 900 0 1 {name=lTa_13_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 680 870 0 0 {name=lTa_13_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 840 0 1 {name=lTa_13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 870 0 1 {name=lTa_13_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 870 0 0 {name=MTa_14
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 900 0 1 {name=lTa_14_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 840 870 0 0 {name=lTa_14_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 840 0 1 {name=lTa_14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 870 0 1 {name=lTa_14_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 870 0 0 {name=MTa_15
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 900 0 1 {name=lTa_15_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1000 870 0 0 {name=lTa_15_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 840 0 1 {name=lTa_15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 870 0 1 {name=lTa_15_B sig_type=std_logic lab=vdd}
T {MTb: 15 x W 2.5 L 2} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1040 0 0 {name=MTb_1
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1070 0 1 {name=lTb_1_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1040 0 0 {name=lTb_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1010 0 1 {name=lTb_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1040 0 1 {name=lTb_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1040 0 0 {name=MTb_2
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1070 0 1 {name=lTb_2_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1040 0 0 {name=lTb_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1010 0 1 {name=lTb_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1040 0 1 {name=lTb_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1040 0 0 {name=MTb_3
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1070 0 1 {name=lTb_3_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1040 0 0 {name=lTb_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1010 0 1 {name=lTb_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1040 0 1 {name=lTb_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1040 0 0 {name=MTb_4
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1070 0 1 {name=lTb_4_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1040 0 0 {name=lTb_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1010 0 1 {name=lTb_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1040 0 1 {name=lTb_4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1040 0 0 {name=MTb_5
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1070 0 1 {name=lTb_5_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1040 0 0 {name=lTb_5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1010 0 1 {name=lTb_5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1040 0 1 {name=lTb_5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1040 0 0 {name=MTb_6
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1070 0 1 {name=lTb_6_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1040 0 0 {name=lTb_6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1010 0 1 {name=lTb_6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 1 {name=lTb_6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1040 0 0 {name=MTb_7
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1070 0 1 {name=lTb_7_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1040 0 0 {name=lTb_7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1010 0 1 {name=lTb_7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1040 0 1 {name=lTb_7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1040 0 0 {name=MTb_8
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1070 0 1 {name=lTb_8_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1160 1040 0 0 {name=lTb_8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1010 0 1 {name=lTb_8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1040 0 1 {name=lTb_8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1150 0 0 {name=MTb_9
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1180 0 1 {name=lTb_9_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1150 0 0 {name=lTb_9_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1120 0 1 {name=lTb_9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1150 0 1 {name=lTb_9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1150 0 0 {name=MTb_10
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1180 0 1 {name=lTb_10_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1150 0 0 {name=lTb_10_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1120 0 1 {name=lTb_10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1150 0 1 {name=lTb_10_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1150 0 0 {name=MTb_11
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1180 0 1 {name=lTb_11_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1150 0 0 {name=lTb_11_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1120 0 1 {name=lTb_11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1150 0 1 {name=lTb_11_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1150 0 0 {name=MTb_12
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1180 0 1 {name=lTb_12_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1150 0 0 {name=lTb_12_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1120 0 1 {name=lTb_12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1150 0 1 {name=lTb_12_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1150 0 0 {name=MTb_13
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1180 0 1 {name=lTb_13_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1150 0 0 {name=lTb_13_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1120 0 1 {name=lTb_13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1150 0 1 {name=lTb_13_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1150 0 0 {name=MTb_14
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1180 0 1 {name=lTb_14_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1150 0 0 {name=lTb_14_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1120 0 1 {name=lTb_14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1150 0 1 {name=lTb_14_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1150 0 0 {name=MTb_15
W=2.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1180 0 1 {name=lTb_15_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1150 0 0 {name=lTb_15_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1120 0 1 {name=lTb_15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1150 0 1 {name=lTb_15_B sig_type=std_logic lab=vdd}
T {MM1: 2 x W 1 L 1} 0 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1320 0 0 {name=MM1_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1350 0 1 {name=lM1_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1320 0 0 {name=lM1_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1290 0 1 {name=lM1_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1320 0 1 {name=lM1_1_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 1320 0 0 {name=MM1_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1350 0 1 {name=lM1_2_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 1320 0 0 {name=lM1_2_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 1290 0 1 {name=lM1_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1320 0 1 {name=lM1_2_B sig_type=std_logic lab=ta}
T {MM3: 14 x W 1 L 1} 0 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1490 0 0 {name=MM3_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1520 0 1 {name=lM3_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 1490 0 0 {name=lM3_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 1460 0 1 {name=lM3_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1490 0 1 {name=lM3_1_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 1490 0 0 {name=MM3_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1520 0 1 {name=lM3_2_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 1490 0 0 {name=lM3_2_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 1460 0 1 {name=lM3_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1490 0 1 {name=lM3_2_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 380 1490 0 0 {name=MM3_3
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1520 0 1 {name=lM3_3_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 360 1490 0 0 {name=lM3_3_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 1460 0 1 {name=lM3_3_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 1490 0 1 {name=lM3_3_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 540 1490 0 0 {name=MM3_4
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1520 0 1 {name=lM3_4_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 520 1490 0 0 {name=lM3_4_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 560 1460 0 1 {name=lM3_4_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 1490 0 1 {name=lM3_4_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 700 1490 0 0 {name=MM3_5
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1520 0 1 {name=lM3_5_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 680 1490 0 0 {name=lM3_5_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 1460 0 1 {name=lM3_5_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 720 1490 0 1 {name=lM3_5_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 860 1490 0 0 {name=MM3_6
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1520 0 1 {name=lM3_6_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 840 1490 0 0 {name=lM3_6_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 880 1460 0 1 {name=lM3_6_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 880 1490 0 1 {name=lM3_6_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1490 0 0 {name=MM3_7
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1520 0 1 {name=lM3_7_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 1000 1490 0 0 {name=lM3_7_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 1040 1460 0 1 {name=lM3_7_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 1040 1490 0 1 {name=lM3_7_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1490 0 0 {name=MM3_8
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1520 0 1 {name=lM3_8_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 1160 1490 0 0 {name=lM3_8_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 1200 1460 0 1 {name=lM3_8_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 1200 1490 0 1 {name=lM3_8_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 60 1600 0 0 {name=MM3_9
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1630 0 1 {name=lM3_9_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 1600 0 0 {name=lM3_9_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 1570 0 1 {name=lM3_9_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1600 0 1 {name=lM3_9_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 1600 0 0 {name=MM3_10
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1630 0 1 {name=lM3_10_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 1600 0 0 {name=lM3_10_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 1570 0 1 {name=lM3_10_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1600 0 1 {name=lM3_10_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 380 1600 0 0 {name=MM3_11
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1630 0 1 {name=lM3_11_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 360 1600 0 0 {name=lM3_11_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 1570 0 1 {name=lM3_11_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 1600 0 1 {name=lM3_11_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 540 1600 0 0 {name=MM3_12
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1630 0 1 {name=lM3_12_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 520 1600 0 0 {name=lM3_12_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 560 1570 0 1 {name=lM3_12_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 1600 0 1 {name=lM3_12_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MM3_13
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1630 0 1 {name=lM3_13_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 680 1600 0 0 {name=lM3_13_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 1570 0 1 {name=lM3_13_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 720 1600 0 1 {name=lM3_13_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 860 1600 0 0 {name=MM3_14
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1630 0 1 {name=lM3_14_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 840 1600 0 0 {name=lM3_14_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 880 1570 0 1 {name=lM3_14_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 880 1600 0 1 {name=lM3_14_B sig_type=std_logic lab=ta}
T {MM4: 14 x W 1 L 1} 0 1690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1770 0 0 {name=MM4_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1800 0 1 {name=lM4_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1770 0 0 {name=lM4_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1740 0 1 {name=lM4_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 1770 0 1 {name=lM4_1_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 1770 0 0 {name=MM4_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1800 0 1 {name=lM4_2_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 1770 0 0 {name=lM4_2_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 1740 0 1 {name=lM4_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 1770 0 1 {name=lM4_2_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 380 1770 0 0 {name=MM4_3
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1800 0 1 {name=lM4_3_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 360 1770 0 0 {name=lM4_3_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 1740 0 1 {name=lM4_3_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 400 1770 0 1 {name=lM4_3_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 540 1770 0 0 {name=MM4_4
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1800 0 1 {name=lM4_4_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 520 1770 0 0 {name=lM4_4_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 1740 0 1 {name=lM4_4_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 560 1770 0 1 {name=lM4_4_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 700 1770 0 0 {name=MM4_5
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1800 0 1 {name=lM4_5_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 680 1770 0 0 {name=lM4_5_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 1740 0 1 {name=lM4_5_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 720 1770 0 1 {name=lM4_5_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 860 1770 0 0 {name=MM4_6
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1800 0 1 {name=lM4_6_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 840 1770 0 0 {name=lM4_6_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 880 1740 0 1 {name=lM4_6_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 1770 0 1 {name=lM4_6_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1770 0 0 {name=MM4_7
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1800 0 1 {name=lM4_7_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 1000 1770 0 0 {name=lM4_7_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 1040 1740 0 1 {name=lM4_7_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 1040 1770 0 1 {name=lM4_7_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1770 0 0 {name=MM4_8
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1800 0 1 {name=lM4_8_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 1160 1770 0 0 {name=lM4_8_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 1200 1740 0 1 {name=lM4_8_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 1200 1770 0 1 {name=lM4_8_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 60 1880 0 0 {name=MM4_9
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1910 0 1 {name=lM4_9_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1880 0 0 {name=lM4_9_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1850 0 1 {name=lM4_9_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 1880 0 1 {name=lM4_9_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 1880 0 0 {name=MM4_10
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1910 0 1 {name=lM4_10_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 1880 0 0 {name=lM4_10_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 1850 0 1 {name=lM4_10_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 1880 0 1 {name=lM4_10_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 380 1880 0 0 {name=MM4_11
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1910 0 1 {name=lM4_11_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 360 1880 0 0 {name=lM4_11_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 1850 0 1 {name=lM4_11_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 400 1880 0 1 {name=lM4_11_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 540 1880 0 0 {name=MM4_12
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1910 0 1 {name=lM4_12_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 520 1880 0 0 {name=lM4_12_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 1850 0 1 {name=lM4_12_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 560 1880 0 1 {name=lM4_12_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 700 1880 0 0 {name=MM4_13
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1910 0 1 {name=lM4_13_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 680 1880 0 0 {name=lM4_13_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 1850 0 1 {name=lM4_13_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 720 1880 0 1 {name=lM4_13_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 860 1880 0 0 {name=MM4_14
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1910 0 1 {name=lM4_14_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 840 1880 0 0 {name=lM4_14_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 880 1850 0 1 {name=lM4_14_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 1880 0 1 {name=lM4_14_B sig_type=std_logic lab=tb}
T {MM2: 2 x W 1 L 1} 0 1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2050 0 0 {name=MM2_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2080 0 1 {name=lM2_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 2050 0 0 {name=lM2_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 2020 0 1 {name=lM2_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2050 0 1 {name=lM2_1_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 2050 0 0 {name=MM2_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2080 0 1 {name=lM2_2_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 2050 0 0 {name=lM2_2_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 2020 0 1 {name=lM2_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2050 0 1 {name=lM2_2_B sig_type=std_logic lab=tb}
