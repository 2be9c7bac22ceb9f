v {xschem version=3.4.5 file_version=1.2
* Written by xschem/schematic.tcl from sizing/dota_nv.sizes and sizing/dota_conv.sizes; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p_in lab=in}
C {iopin.sym} -300 30 0 0 {name=p_out lab=out}
C {ipin.sym} -300 60 0 0 {name=p_vc lab=vc}
C {iopin.sym} -300 90 0 0 {name=p_s lab=s}
T {MI: 2 x W 4 L 1} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 80 0 0 {name=MI_1
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 110 0 1 {name=lI_1_D sig_type=std_logic lab=xin}
C {lab_pin.sym} 40 80 0 0 {name=lI_1_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 50 0 1 {name=lI_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 80 0 1 {name=lI_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 80 0 0 {name=MI_2
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 110 0 1 {name=lI_2_D sig_type=std_logic lab=xin}
C {lab_pin.sym} 200 80 0 0 {name=lI_2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 50 0 1 {name=lI_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 80 0 1 {name=lI_2_B sig_type=std_logic lab=s}
T {MJ: 2 x W 12.28 L 1} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 250 0 0 {name=MJ_1
W=12.28
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 280 0 1 {name=lJ_1_D sig_type=std_logic lab=in}
C {lab_pin.sym} 40 250 0 0 {name=lJ_1_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 80 220 0 1 {name=lJ_1_S sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 250 0 1 {name=lJ_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 250 0 0 {name=MJ_2
W=12.28
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 280 0 1 {name=lJ_2_D sig_type=std_logic lab=in}
C {lab_pin.sym} 200 250 0 0 {name=lJ_2_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 240 220 0 1 {name=lJ_2_S sig_type=std_logic lab=xin}
C {lab_pin.sym} 240 250 0 1 {name=lJ_2_B sig_type=std_logic lab=s}
T {MO: 12 x W 4 L 1} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 420 0 0 {name=MO_1
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 450 0 1 {name=lO_1_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 40 420 0 0 {name=lO_1_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 390 0 1 {name=lO_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 420 0 1 {name=lO_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 420 0 0 {name=MO_2
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 450 0 1 {name=lO_2_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 200 420 0 0 {name=lO_2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 390 0 1 {name=lO_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 420 0 1 {name=lO_2_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 380 420 0 0 {name=MO_3
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 450 0 1 {name=lO_3_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 360 420 0 0 {name=lO_3_G sig_type=std_logic lab=in}
C {lab_pin.sym} 400 390 0 1 {name=lO_3_S sig_type=std_logic lab=s}
C {lab_pin.sym} 400 420 0 1 {name=lO_3_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 540 420 0 0 {name=MO_4
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 450 0 1 {name=lO_4_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 520 420 0 0 {name=lO_4_G sig_type=std_logic lab=in}
C {lab_pin.sym} 560 390 0 1 {name=lO_4_S sig_type=std_logic lab=s}
C {lab_pin.sym} 560 420 0 1 {name=lO_4_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MO_5
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 450 0 1 {name=lO_5_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 680 420 0 0 {name=lO_5_G sig_type=std_logic lab=in}
C {lab_pin.sym} 720 390 0 1 {name=lO_5_S sig_type=std_logic lab=s}
C {lab_pin.sym} 720 420 0 1 {name=lO_5_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 860 420 0 0 {name=MO_6
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 450 0 1 {name=lO_6_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 840 420 0 0 {name=lO_6_G sig_type=std_logic lab=in}
C {lab_pin.sym} 880 390 0 1 {name=lO_6_S sig_type=std_logic lab=s}
C {lab_pin.sym} 880 420 0 1 {name=lO_6_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1020 420 0 0 {name=MO_7
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 450 0 1 {name=lO_7_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 1000 420 0 0 {name=lO_7_G sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 390 0 1 {name=lO_7_S sig_type=std_logic lab=s}
C {lab_pin.sym} 1040 420 0 1 {name=lO_7_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1180 420 0 0 {name=MO_8
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 450 0 1 {name=lO_8_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 1160 420 0 0 {name=lO_8_G sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 390 0 1 {name=lO_8_S sig_type=std_logic lab=s}
C {lab_pin.sym} 1200 420 0 1 {name=lO_8_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 60 530 0 0 {name=MO_9
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 560 0 1 {name=lO_9_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 40 530 0 0 {name=lO_9_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 500 0 1 {name=lO_9_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 530 0 1 {name=lO_9_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 530 0 0 {name=MO_10
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 560 0 1 {name=lO_10_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 200 530 0 0 {name=lO_10_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 500 0 1 {name=lO_10_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 530 0 1 {name=lO_10_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 380 530 0 0 {name=MO_11
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 560 0 1 {name=lO_11_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 360 530 0 0 {name=lO_11_G sig_type=std_logic lab=in}
C {lab_pin.sym} 400 500 0 1 {name=lO_11_S sig_type=std_logic lab=s}
C {lab_pin.sym} 400 530 0 1 {name=lO_11_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 540 530 0 0 {name=MO_12
W=4
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 560 0 1 {name=lO_12_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 520 530 0 0 {name=lO_12_G sig_type=std_logic lab=in}
C {lab_pin.sym} 560 500 0 1 {name=lO_12_S sig_type=std_logic lab=s}
C {lab_pin.sym} 560 530 0 1 {name=lO_12_B sig_type=std_logic lab=s}
T {MC: 12 x W 32 L 2} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 700 0 0 {name=MC_1
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 730 0 1 {name=lC_1_D sig_type=std_logic lab=out}
C {lab_pin.sym} 40 700 0 0 {name=lC_1_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 80 670 0 1 {name=lC_1_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 80 700 0 1 {name=lC_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 700 0 0 {name=MC_2
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 730 0 1 {name=lC_2_D sig_type=std_logic lab=out}
C {lab_pin.sym} 200 700 0 0 {name=lC_2_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 240 670 0 1 {name=lC_2_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 240 700 0 1 {name=lC_2_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 380 700 0 0 {name=MC_3
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 730 0 1 {name=lC_3_D sig_type=std_logic lab=out}
C {lab_pin.sym} 360 700 0 0 {name=lC_3_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 670 0 1 {name=lC_3_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 400 700 0 1 {name=lC_3_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 540 700 0 0 {name=MC_4
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 730 0 1 {name=lC_4_D sig_type=std_logic lab=out}
C {lab_pin.sym} 520 700 0 0 {name=lC_4_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 560 670 0 1 {name=lC_4_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 560 700 0 1 {name=lC_4_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MC_5
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 730 0 1 {name=lC_5_D sig_type=std_logic lab=out}
C {lab_pin.sym} 680 700 0 0 {name=lC_5_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 720 670 0 1 {name=lC_5_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 720 700 0 1 {name=lC_5_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 860 700 0 0 {name=MC_6
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 730 0 1 {name=lC_6_D sig_type=std_logic lab=out}
C {lab_pin.sym} 840 700 0 0 {name=lC_6_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 670 0 1 {name=lC_6_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 880 700 0 1 {name=lC_6_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1020 700 0 0 {name=MC_7
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 730 0 1 {name=lC_7_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 700 0 0 {name=lC_7_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1040 670 0 1 {name=lC_7_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 1040 700 0 1 {name=lC_7_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1180 700 0 0 {name=MC_8
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 730 0 1 {name=lC_8_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 700 0 0 {name=lC_8_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 1200 670 0 1 {name=lC_8_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 1200 700 0 1 {name=lC_8_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 60 810 0 0 {name=MC_9
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 840 0 1 {name=lC_9_D sig_type=std_logic lab=out}
C {lab_pin.sym} 40 810 0 0 {name=lC_9_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 80 780 0 1 {name=lC_9_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 80 810 0 1 {name=lC_9_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 220 810 0 0 {name=MC_10
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 840 0 1 {name=lC_10_D sig_type=std_logic lab=out}
C {lab_pin.sym} 200 810 0 0 {name=lC_10_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 240 780 0 1 {name=lC_10_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 240 810 0 1 {name=lC_10_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 380 810 0 0 {name=MC_11
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 840 0 1 {name=lC_11_D sig_type=std_logic lab=out}
C {lab_pin.sym} 360 810 0 0 {name=lC_11_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 400 780 0 1 {name=lC_11_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 400 810 0 1 {name=lC_11_B sig_type=std_logic lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 540 810 0 0 {name=MC_12
W=32
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 840 0 1 {name=lC_12_D sig_type=std_logic lab=out}
C {lab_pin.sym} 520 810 0 0 {name=lC_12_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 560 780 0 1 {name=lC_12_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 560 810 0 1 {name=lC_12_B sig_type=std_logic lab=s}
