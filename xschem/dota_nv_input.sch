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
T {MTa: 30 x W 1.25 L 2} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=MTa_1
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
W=1.25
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 870 0 0 {name=MTa_16
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 900 0 1 {name=lTa_16_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1160 870 0 0 {name=lTa_16_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 840 0 1 {name=lTa_16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 870 0 1 {name=lTa_16_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 980 0 0 {name=MTa_17
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1010 0 1 {name=lTa_17_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 40 980 0 0 {name=lTa_17_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 950 0 1 {name=lTa_17_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 980 0 1 {name=lTa_17_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 980 0 0 {name=MTa_18
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1010 0 1 {name=lTa_18_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 980 0 0 {name=lTa_18_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 950 0 1 {name=lTa_18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 980 0 1 {name=lTa_18_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 980 0 0 {name=MTa_19
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1010 0 1 {name=lTa_19_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 360 980 0 0 {name=lTa_19_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 950 0 1 {name=lTa_19_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 980 0 1 {name=lTa_19_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 980 0 0 {name=MTa_20
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1010 0 1 {name=lTa_20_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 980 0 0 {name=lTa_20_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 950 0 1 {name=lTa_20_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 980 0 1 {name=lTa_20_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 980 0 0 {name=MTa_21
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1010 0 1 {name=lTa_21_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 680 980 0 0 {name=lTa_21_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 950 0 1 {name=lTa_21_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 980 0 1 {name=lTa_21_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 980 0 0 {name=MTa_22
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1010 0 1 {name=lTa_22_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 840 980 0 0 {name=lTa_22_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 950 0 1 {name=lTa_22_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 980 0 1 {name=lTa_22_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 980 0 0 {name=MTa_23
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1010 0 1 {name=lTa_23_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1000 980 0 0 {name=lTa_23_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 950 0 1 {name=lTa_23_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 980 0 1 {name=lTa_23_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 980 0 0 {name=MTa_24
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1010 0 1 {name=lTa_24_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 1160 980 0 0 {name=lTa_24_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 950 0 1 {name=lTa_24_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 980 0 1 {name=lTa_24_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1090 0 0 {name=MTa_25
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1120 0 1 {name=lTa_25_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 40 1090 0 0 {name=lTa_25_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1060 0 1 {name=lTa_25_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1090 0 1 {name=lTa_25_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1090 0 0 {name=MTa_26
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1120 0 1 {name=lTa_26_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 1090 0 0 {name=lTa_26_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1060 0 1 {name=lTa_26_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1090 0 1 {name=lTa_26_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1090 0 0 {name=MTa_27
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1120 0 1 {name=lTa_27_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 360 1090 0 0 {name=lTa_27_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1060 0 1 {name=lTa_27_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1090 0 1 {name=lTa_27_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1090 0 0 {name=MTa_28
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1120 0 1 {name=lTa_28_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 1090 0 0 {name=lTa_28_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1060 0 1 {name=lTa_28_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1090 0 1 {name=lTa_28_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1090 0 0 {name=MTa_29
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1120 0 1 {name=lTa_29_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 680 1090 0 0 {name=lTa_29_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1060 0 1 {name=lTa_29_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1090 0 1 {name=lTa_29_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1090 0 0 {name=MTa_30
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1120 0 1 {name=lTa_30_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 840 1090 0 0 {name=lTa_30_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1060 0 1 {name=lTa_30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1090 0 1 {name=lTa_30_B sig_type=std_logic lab=vdd}
T {MTb: 30 x W 1.25 L 2} 0 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1260 0 0 {name=MTb_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1290 0 1 {name=lTb_1_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1260 0 0 {name=lTb_1_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1230 0 1 {name=lTb_1_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1260 0 1 {name=lTb_1_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1260 0 0 {name=MTb_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1290 0 1 {name=lTb_2_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1260 0 0 {name=lTb_2_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1230 0 1 {name=lTb_2_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1260 0 1 {name=lTb_2_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1260 0 0 {name=MTb_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1290 0 1 {name=lTb_3_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1260 0 0 {name=lTb_3_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1230 0 1 {name=lTb_3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1260 0 1 {name=lTb_3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1260 0 0 {name=MTb_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1290 0 1 {name=lTb_4_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1260 0 0 {name=lTb_4_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1230 0 1 {name=lTb_4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1260 0 1 {name=lTb_4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1260 0 0 {name=MTb_5
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1290 0 1 {name=lTb_5_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1260 0 0 {name=lTb_5_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1230 0 1 {name=lTb_5_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1260 0 1 {name=lTb_5_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1260 0 0 {name=MTb_6
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1290 0 1 {name=lTb_6_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1260 0 0 {name=lTb_6_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1230 0 1 {name=lTb_6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1260 0 1 {name=lTb_6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1260 0 0 {name=MTb_7
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1290 0 1 {name=lTb_7_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1260 0 0 {name=lTb_7_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1230 0 1 {name=lTb_7_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1260 0 1 {name=lTb_7_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1260 0 0 {name=MTb_8
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1290 0 1 {name=lTb_8_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1160 1260 0 0 {name=lTb_8_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1230 0 1 {name=lTb_8_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1260 0 1 {name=lTb_8_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1370 0 0 {name=MTb_9
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1400 0 1 {name=lTb_9_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1370 0 0 {name=lTb_9_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1340 0 1 {name=lTb_9_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1370 0 1 {name=lTb_9_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1370 0 0 {name=MTb_10
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1400 0 1 {name=lTb_10_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1370 0 0 {name=lTb_10_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1340 0 1 {name=lTb_10_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1370 0 1 {name=lTb_10_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1370 0 0 {name=MTb_11
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1400 0 1 {name=lTb_11_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1370 0 0 {name=lTb_11_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1340 0 1 {name=lTb_11_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1370 0 1 {name=lTb_11_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1370 0 0 {name=MTb_12
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1400 0 1 {name=lTb_12_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1370 0 0 {name=lTb_12_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1340 0 1 {name=lTb_12_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1370 0 1 {name=lTb_12_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1370 0 0 {name=MTb_13
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1400 0 1 {name=lTb_13_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1370 0 0 {name=lTb_13_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1340 0 1 {name=lTb_13_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1370 0 1 {name=lTb_13_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1370 0 0 {name=MTb_14
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1400 0 1 {name=lTb_14_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1370 0 0 {name=lTb_14_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1340 0 1 {name=lTb_14_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1370 0 1 {name=lTb_14_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1370 0 0 {name=MTb_15
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1400 0 1 {name=lTb_15_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1370 0 0 {name=lTb_15_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1340 0 1 {name=lTb_15_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1370 0 1 {name=lTb_15_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1370 0 0 {name=MTb_16
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1400 0 1 {name=lTb_16_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1160 1370 0 0 {name=lTb_16_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1340 0 1 {name=lTb_16_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1370 0 1 {name=lTb_16_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1480 0 0 {name=MTb_17
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1510 0 1 {name=lTb_17_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1480 0 0 {name=lTb_17_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1450 0 1 {name=lTb_17_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1480 0 1 {name=lTb_17_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1480 0 0 {name=MTb_18
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1510 0 1 {name=lTb_18_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1480 0 0 {name=lTb_18_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1450 0 1 {name=lTb_18_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1480 0 1 {name=lTb_18_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1480 0 0 {name=MTb_19
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1510 0 1 {name=lTb_19_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1480 0 0 {name=lTb_19_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1450 0 1 {name=lTb_19_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1480 0 1 {name=lTb_19_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1480 0 0 {name=MTb_20
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1510 0 1 {name=lTb_20_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1480 0 0 {name=lTb_20_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1450 0 1 {name=lTb_20_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1480 0 1 {name=lTb_20_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1480 0 0 {name=MTb_21
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1510 0 1 {name=lTb_21_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1480 0 0 {name=lTb_21_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1450 0 1 {name=lTb_21_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1480 0 1 {name=lTb_21_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1480 0 0 {name=MTb_22
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1510 0 1 {name=lTb_22_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1480 0 0 {name=lTb_22_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1450 0 1 {name=lTb_22_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1480 0 1 {name=lTb_22_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1480 0 0 {name=MTb_23
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1510 0 1 {name=lTb_23_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1000 1480 0 0 {name=lTb_23_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1040 1450 0 1 {name=lTb_23_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1480 0 1 {name=lTb_23_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1480 0 0 {name=MTb_24
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1510 0 1 {name=lTb_24_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 1160 1480 0 0 {name=lTb_24_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 1200 1450 0 1 {name=lTb_24_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1480 0 1 {name=lTb_24_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 60 1590 0 0 {name=MTb_25
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1620 0 1 {name=lTb_25_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 1590 0 0 {name=lTb_25_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 80 1560 0 1 {name=lTb_25_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1590 0 1 {name=lTb_25_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 1590 0 0 {name=MTb_26
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1620 0 1 {name=lTb_26_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 1590 0 0 {name=lTb_26_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 240 1560 0 1 {name=lTb_26_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1590 0 1 {name=lTb_26_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 380 1590 0 0 {name=MTb_27
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1620 0 1 {name=lTb_27_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 1590 0 0 {name=lTb_27_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 400 1560 0 1 {name=lTb_27_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1590 0 1 {name=lTb_27_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 540 1590 0 0 {name=MTb_28
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1620 0 1 {name=lTb_28_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 1590 0 0 {name=lTb_28_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 560 1560 0 1 {name=lTb_28_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 1590 0 1 {name=lTb_28_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1590 0 0 {name=MTb_29
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1620 0 1 {name=lTb_29_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 680 1590 0 0 {name=lTb_29_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 1560 0 1 {name=lTb_29_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1590 0 1 {name=lTb_29_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1590 0 0 {name=MTb_30
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1620 0 1 {name=lTb_30_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 840 1590 0 0 {name=lTb_30_G sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 1560 0 1 {name=lTb_30_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1590 0 1 {name=lTb_30_B sig_type=std_logic lab=vdd}
T {MM1: 2 x W 1 L 1} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1760 0 0 {name=MM1_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1790 0 1 {name=lM1_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 1760 0 0 {name=lM1_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 1730 0 1 {name=lM1_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1760 0 1 {name=lM1_1_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 1760 0 0 {name=MM1_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1790 0 1 {name=lM1_2_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 1760 0 0 {name=lM1_2_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 1730 0 1 {name=lM1_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1760 0 1 {name=lM1_2_B sig_type=std_logic lab=ta}
T {MM3: 14 x W 1 L 1} 0 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1930 0 0 {name=MM3_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1960 0 1 {name=lM3_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 1930 0 0 {name=lM3_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 1900 0 1 {name=lM3_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1930 0 1 {name=lM3_1_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 1930 0 0 {name=MM3_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1960 0 1 {name=lM3_2_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 1930 0 0 {name=lM3_2_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 1900 0 1 {name=lM3_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1930 0 1 {name=lM3_2_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 380 1930 0 0 {name=MM3_3
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1960 0 1 {name=lM3_3_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 360 1930 0 0 {name=lM3_3_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 1900 0 1 {name=lM3_3_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 1930 0 1 {name=lM3_3_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 540 1930 0 0 {name=MM3_4
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1960 0 1 {name=lM3_4_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 520 1930 0 0 {name=lM3_4_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 560 1900 0 1 {name=lM3_4_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 1930 0 1 {name=lM3_4_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 700 1930 0 0 {name=MM3_5
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 1960 0 1 {name=lM3_5_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 680 1930 0 0 {name=lM3_5_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 1900 0 1 {name=lM3_5_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 720 1930 0 1 {name=lM3_5_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 860 1930 0 0 {name=MM3_6
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 1960 0 1 {name=lM3_6_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 840 1930 0 0 {name=lM3_6_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 880 1900 0 1 {name=lM3_6_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 880 1930 0 1 {name=lM3_6_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1930 0 0 {name=MM3_7
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 1960 0 1 {name=lM3_7_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 1000 1930 0 0 {name=lM3_7_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 1040 1900 0 1 {name=lM3_7_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 1040 1930 0 1 {name=lM3_7_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 1180 1930 0 0 {name=MM3_8
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 1960 0 1 {name=lM3_8_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 1160 1930 0 0 {name=lM3_8_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 1200 1900 0 1 {name=lM3_8_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 1200 1930 0 1 {name=lM3_8_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 60 2040 0 0 {name=MM3_9
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2070 0 1 {name=lM3_9_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 2040 0 0 {name=lM3_9_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 2010 0 1 {name=lM3_9_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 2040 0 1 {name=lM3_9_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 220 2040 0 0 {name=MM3_10
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2070 0 1 {name=lM3_10_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 2040 0 0 {name=lM3_10_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 2010 0 1 {name=lM3_10_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 2040 0 1 {name=lM3_10_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 380 2040 0 0 {name=MM3_11
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 2070 0 1 {name=lM3_11_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 360 2040 0 0 {name=lM3_11_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 400 2010 0 1 {name=lM3_11_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 400 2040 0 1 {name=lM3_11_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 540 2040 0 0 {name=MM3_12
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 2070 0 1 {name=lM3_12_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 520 2040 0 0 {name=lM3_12_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 560 2010 0 1 {name=lM3_12_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 560 2040 0 1 {name=lM3_12_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 700 2040 0 0 {name=MM3_13
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 2070 0 1 {name=lM3_13_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 680 2040 0 0 {name=lM3_13_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 720 2010 0 1 {name=lM3_13_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 720 2040 0 1 {name=lM3_13_B sig_type=std_logic lab=ta}
C {sky130_fd_pr/pfet_01v8.sym} 860 2040 0 0 {name=MM3_14
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2070 0 1 {name=lM3_14_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 840 2040 0 0 {name=lM3_14_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 880 2010 0 1 {name=lM3_14_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 880 2040 0 1 {name=lM3_14_B sig_type=std_logic lab=ta}
T {MM4: 14 x W 1 L 1} 0 2130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2210 0 0 {name=MM4_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2240 0 1 {name=lM4_1_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 2210 0 0 {name=lM4_1_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 2180 0 1 {name=lM4_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2210 0 1 {name=lM4_1_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 2210 0 0 {name=MM4_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2240 0 1 {name=lM4_2_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 2210 0 0 {name=lM4_2_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 2180 0 1 {name=lM4_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2210 0 1 {name=lM4_2_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 380 2210 0 0 {name=MM4_3
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 2240 0 1 {name=lM4_3_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 360 2210 0 0 {name=lM4_3_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 2180 0 1 {name=lM4_3_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 400 2210 0 1 {name=lM4_3_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 540 2210 0 0 {name=MM4_4
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 2240 0 1 {name=lM4_4_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 520 2210 0 0 {name=lM4_4_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 2180 0 1 {name=lM4_4_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 560 2210 0 1 {name=lM4_4_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 700 2210 0 0 {name=MM4_5
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 2240 0 1 {name=lM4_5_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 680 2210 0 0 {name=lM4_5_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 2180 0 1 {name=lM4_5_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 720 2210 0 1 {name=lM4_5_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 860 2210 0 0 {name=MM4_6
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2240 0 1 {name=lM4_6_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 840 2210 0 0 {name=lM4_6_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 880 2180 0 1 {name=lM4_6_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 2210 0 1 {name=lM4_6_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2210 0 0 {name=MM4_7
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 2240 0 1 {name=lM4_7_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 1000 2210 0 0 {name=lM4_7_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 1040 2180 0 1 {name=lM4_7_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 1040 2210 0 1 {name=lM4_7_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2210 0 0 {name=MM4_8
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 2240 0 1 {name=lM4_8_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 1160 2210 0 0 {name=lM4_8_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 1200 2180 0 1 {name=lM4_8_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 1200 2210 0 1 {name=lM4_8_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 60 2320 0 0 {name=MM4_9
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2350 0 1 {name=lM4_9_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 40 2320 0 0 {name=lM4_9_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 80 2290 0 1 {name=lM4_9_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2320 0 1 {name=lM4_9_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 2320 0 0 {name=MM4_10
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2350 0 1 {name=lM4_10_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 200 2320 0 0 {name=lM4_10_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 240 2290 0 1 {name=lM4_10_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2320 0 1 {name=lM4_10_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 380 2320 0 0 {name=MM4_11
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 2350 0 1 {name=lM4_11_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 360 2320 0 0 {name=lM4_11_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 2290 0 1 {name=lM4_11_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 400 2320 0 1 {name=lM4_11_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 540 2320 0 0 {name=MM4_12
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 2350 0 1 {name=lM4_12_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 520 2320 0 0 {name=lM4_12_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 560 2290 0 1 {name=lM4_12_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 560 2320 0 1 {name=lM4_12_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 700 2320 0 0 {name=MM4_13
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 2350 0 1 {name=lM4_13_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 680 2320 0 0 {name=lM4_13_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 720 2290 0 1 {name=lM4_13_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 720 2320 0 1 {name=lM4_13_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 860 2320 0 0 {name=MM4_14
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2350 0 1 {name=lM4_14_D sig_type=std_logic lab=side1}
C {lab_pin.sym} 840 2320 0 0 {name=lM4_14_G sig_type=std_logic lab=fp}
C {lab_pin.sym} 880 2290 0 1 {name=lM4_14_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 880 2320 0 1 {name=lM4_14_B sig_type=std_logic lab=tb}
T {MM2: 2 x W 1 L 1} 0 2410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2490 0 0 {name=MM2_1
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2520 0 1 {name=lM2_1_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 40 2490 0 0 {name=lM2_1_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 80 2460 0 1 {name=lM2_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2490 0 1 {name=lM2_1_B sig_type=std_logic lab=tb}
C {sky130_fd_pr/pfet_01v8.sym} 220 2490 0 0 {name=MM2_2
W=1
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2520 0 1 {name=lM2_2_D sig_type=std_logic lab=side2}
C {lab_pin.sym} 200 2490 0 0 {name=lM2_2_G sig_type=std_logic lab=fn}
C {lab_pin.sym} 240 2460 0 1 {name=lM2_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2490 0 1 {name=lM2_2_B sig_type=std_logic lab=tb}
