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
C {iopin.sym} -300 60 0 0 {name=p_out2 lab=out2}
C {ipin.sym} -300 90 0 0 {name=p_vc lab=vc}
C {ipin.sym} -300 120 0 0 {name=p_vb lab=vb}
C {iopin.sym} -300 150 0 0 {name=p_va lab=va}
C {iopin.sym} -300 180 0 0 {name=p_s lab=s}
T {MI: 2 x W 2 L 1} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 80 0 0 {name=MI_1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 50 0 1 {name=lI_1_D sig_type=std_logic lab=xin}
C {lab_pin.sym} 40 80 0 0 {name=lI_1_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 110 0 1 {name=lI_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 80 0 1 {name=lI_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 80 0 0 {name=MI_2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 50 0 1 {name=lI_2_D sig_type=std_logic lab=xin}
C {lab_pin.sym} 200 80 0 0 {name=lI_2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 110 0 1 {name=lI_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 80 0 1 {name=lI_2_B sig_type=std_logic lab=s}
T {MJ: 2 x W 4 L 0.5} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 250 0 0 {name=MJ_1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 220 0 1 {name=lJ_1_D sig_type=std_logic lab=in}
C {lab_pin.sym} 40 250 0 0 {name=lJ_1_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 80 280 0 1 {name=lJ_1_S sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 250 0 1 {name=lJ_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 250 0 0 {name=MJ_2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 220 0 1 {name=lJ_2_D sig_type=std_logic lab=in}
C {lab_pin.sym} 200 250 0 0 {name=lJ_2_G sig_type=std_logic lab=vc}
C {lab_pin.sym} 240 280 0 1 {name=lJ_2_S sig_type=std_logic lab=xin}
C {lab_pin.sym} 240 250 0 1 {name=lJ_2_B sig_type=std_logic lab=s}
T {MOout: 12 x W 2 L 1} 0 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 420 0 0 {name=MOout_1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 390 0 1 {name=lOout_1_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 40 420 0 0 {name=lOout_1_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 450 0 1 {name=lOout_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 420 0 1 {name=lOout_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 420 0 0 {name=MOout_2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 390 0 1 {name=lOout_2_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 200 420 0 0 {name=lOout_2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 450 0 1 {name=lOout_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 420 0 1 {name=lOout_2_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 380 420 0 0 {name=MOout_3
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 390 0 1 {name=lOout_3_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 360 420 0 0 {name=lOout_3_G sig_type=std_logic lab=in}
C {lab_pin.sym} 400 450 0 1 {name=lOout_3_S sig_type=std_logic lab=s}
C {lab_pin.sym} 400 420 0 1 {name=lOout_3_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 540 420 0 0 {name=MOout_4
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 390 0 1 {name=lOout_4_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 520 420 0 0 {name=lOout_4_G sig_type=std_logic lab=in}
C {lab_pin.sym} 560 450 0 1 {name=lOout_4_S sig_type=std_logic lab=s}
C {lab_pin.sym} 560 420 0 1 {name=lOout_4_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=MOout_5
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 390 0 1 {name=lOout_5_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 680 420 0 0 {name=lOout_5_G sig_type=std_logic lab=in}
C {lab_pin.sym} 720 450 0 1 {name=lOout_5_S sig_type=std_logic lab=s}
C {lab_pin.sym} 720 420 0 1 {name=lOout_5_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 860 420 0 0 {name=MOout_6
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 390 0 1 {name=lOout_6_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 840 420 0 0 {name=lOout_6_G sig_type=std_logic lab=in}
C {lab_pin.sym} 880 450 0 1 {name=lOout_6_S sig_type=std_logic lab=s}
C {lab_pin.sym} 880 420 0 1 {name=lOout_6_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1020 420 0 0 {name=MOout_7
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 390 0 1 {name=lOout_7_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 1000 420 0 0 {name=lOout_7_G sig_type=std_logic lab=in}
C {lab_pin.sym} 1040 450 0 1 {name=lOout_7_S sig_type=std_logic lab=s}
C {lab_pin.sym} 1040 420 0 1 {name=lOout_7_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1180 420 0 0 {name=MOout_8
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 390 0 1 {name=lOout_8_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 1160 420 0 0 {name=lOout_8_G sig_type=std_logic lab=in}
C {lab_pin.sym} 1200 450 0 1 {name=lOout_8_S sig_type=std_logic lab=s}
C {lab_pin.sym} 1200 420 0 1 {name=lOout_8_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 60 530 0 0 {name=MOout_9
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 500 0 1 {name=lOout_9_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 40 530 0 0 {name=lOout_9_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 560 0 1 {name=lOout_9_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 530 0 1 {name=lOout_9_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 530 0 0 {name=MOout_10
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 500 0 1 {name=lOout_10_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 200 530 0 0 {name=lOout_10_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 560 0 1 {name=lOout_10_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 530 0 1 {name=lOout_10_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 380 530 0 0 {name=MOout_11
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 500 0 1 {name=lOout_11_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 360 530 0 0 {name=lOout_11_G sig_type=std_logic lab=in}
C {lab_pin.sym} 400 560 0 1 {name=lOout_11_S sig_type=std_logic lab=s}
C {lab_pin.sym} 400 530 0 1 {name=lOout_11_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 540 530 0 0 {name=MOout_12
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 500 0 1 {name=lOout_12_D sig_type=std_logic lab=xout}
C {lab_pin.sym} 520 530 0 0 {name=lOout_12_G sig_type=std_logic lab=in}
C {lab_pin.sym} 560 560 0 1 {name=lOout_12_S sig_type=std_logic lab=s}
C {lab_pin.sym} 560 530 0 1 {name=lOout_12_B sig_type=std_logic lab=s}
T {MCout: 12 x W 4 L 0.5} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 700 0 0 {name=MCout_1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 670 0 1 {name=lCout_1_D sig_type=std_logic lab=out}
C {lab_pin.sym} 40 700 0 0 {name=lCout_1_G sig_type=std_logic lab=g}
C {lab_pin.sym} 80 730 0 1 {name=lCout_1_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 80 700 0 1 {name=lCout_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 700 0 0 {name=MCout_2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 670 0 1 {name=lCout_2_D sig_type=std_logic lab=out}
C {lab_pin.sym} 200 700 0 0 {name=lCout_2_G sig_type=std_logic lab=g}
C {lab_pin.sym} 240 730 0 1 {name=lCout_2_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 240 700 0 1 {name=lCout_2_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 380 700 0 0 {name=MCout_3
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 670 0 1 {name=lCout_3_D sig_type=std_logic lab=out}
C {lab_pin.sym} 360 700 0 0 {name=lCout_3_G sig_type=std_logic lab=g}
C {lab_pin.sym} 400 730 0 1 {name=lCout_3_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 400 700 0 1 {name=lCout_3_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 540 700 0 0 {name=MCout_4
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 670 0 1 {name=lCout_4_D sig_type=std_logic lab=out}
C {lab_pin.sym} 520 700 0 0 {name=lCout_4_G sig_type=std_logic lab=g}
C {lab_pin.sym} 560 730 0 1 {name=lCout_4_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 560 700 0 1 {name=lCout_4_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MCout_5
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 670 0 1 {name=lCout_5_D sig_type=std_logic lab=out}
C {lab_pin.sym} 680 700 0 0 {name=lCout_5_G sig_type=std_logic lab=g}
C {lab_pin.sym} 720 730 0 1 {name=lCout_5_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 720 700 0 1 {name=lCout_5_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 860 700 0 0 {name=MCout_6
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 670 0 1 {name=lCout_6_D sig_type=std_logic lab=out}
C {lab_pin.sym} 840 700 0 0 {name=lCout_6_G sig_type=std_logic lab=g}
C {lab_pin.sym} 880 730 0 1 {name=lCout_6_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 880 700 0 1 {name=lCout_6_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1020 700 0 0 {name=MCout_7
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1040 670 0 1 {name=lCout_7_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 700 0 0 {name=lCout_7_G sig_type=std_logic lab=g}
C {lab_pin.sym} 1040 730 0 1 {name=lCout_7_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 1040 700 0 1 {name=lCout_7_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1180 700 0 0 {name=MCout_8
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1200 670 0 1 {name=lCout_8_D sig_type=std_logic lab=out}
C {lab_pin.sym} 1160 700 0 0 {name=lCout_8_G sig_type=std_logic lab=g}
C {lab_pin.sym} 1200 730 0 1 {name=lCout_8_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 1200 700 0 1 {name=lCout_8_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 60 810 0 0 {name=MCout_9
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 780 0 1 {name=lCout_9_D sig_type=std_logic lab=out}
C {lab_pin.sym} 40 810 0 0 {name=lCout_9_G sig_type=std_logic lab=g}
C {lab_pin.sym} 80 840 0 1 {name=lCout_9_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 80 810 0 1 {name=lCout_9_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 810 0 0 {name=MCout_10
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 780 0 1 {name=lCout_10_D sig_type=std_logic lab=out}
C {lab_pin.sym} 200 810 0 0 {name=lCout_10_G sig_type=std_logic lab=g}
C {lab_pin.sym} 240 840 0 1 {name=lCout_10_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 240 810 0 1 {name=lCout_10_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 380 810 0 0 {name=MCout_11
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 780 0 1 {name=lCout_11_D sig_type=std_logic lab=out}
C {lab_pin.sym} 360 810 0 0 {name=lCout_11_G sig_type=std_logic lab=g}
C {lab_pin.sym} 400 840 0 1 {name=lCout_11_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 400 810 0 1 {name=lCout_11_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 540 810 0 0 {name=MCout_12
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 780 0 1 {name=lCout_12_D sig_type=std_logic lab=out}
C {lab_pin.sym} 520 810 0 0 {name=lCout_12_G sig_type=std_logic lab=g}
C {lab_pin.sym} 560 840 0 1 {name=lCout_12_S sig_type=std_logic lab=xout}
C {lab_pin.sym} 560 810 0 1 {name=lCout_12_B sig_type=std_logic lab=s}
T {MTa: 4 x W 1.25 L 2} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 980 0 0 {name=MTa_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1010 0 1 {name=lTa_1_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 40 980 0 0 {name=lTa_1_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 950 0 1 {name=lTa_1_S sig_type=std_logic lab=va}
C {lab_pin.sym} 80 980 0 1 {name=lTa_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 980 0 0 {name=MTa_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1010 0 1 {name=lTa_2_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 200 980 0 0 {name=lTa_2_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 240 950 0 1 {name=lTa_2_S sig_type=std_logic lab=va}
C {lab_pin.sym} 240 980 0 1 {name=lTa_2_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 380 980 0 0 {name=MTa_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 1010 0 1 {name=lTa_3_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 360 980 0 0 {name=lTa_3_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 950 0 1 {name=lTa_3_S sig_type=std_logic lab=va}
C {lab_pin.sym} 400 980 0 1 {name=lTa_3_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 540 980 0 0 {name=MTa_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 1010 0 1 {name=lTa_4_D sig_type=std_logic lab=ta}
C {lab_pin.sym} 520 980 0 0 {name=lTa_4_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 560 950 0 1 {name=lTa_4_S sig_type=std_logic lab=va}
C {lab_pin.sym} 560 980 0 1 {name=lTa_4_B sig_type=std_logic lab=va}
T {MAa: 2 x W 1 L 2} 0 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1150 0 0 {name=MAa_1
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1180 0 1 {name=lAa_1_D sig_type=std_logic lab=ma}
C {lab_pin.sym} 40 1150 0 0 {name=lAa_1_G sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 1120 0 1 {name=lAa_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1150 0 1 {name=lAa_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 1150 0 0 {name=MAa_2
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1180 0 1 {name=lAa_2_D sig_type=std_logic lab=ma}
C {lab_pin.sym} 200 1150 0 0 {name=lAa_2_G sig_type=std_logic lab=xin}
C {lab_pin.sym} 240 1120 0 1 {name=lAa_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1150 0 1 {name=lAa_2_B sig_type=std_logic lab=va}
T {MBa: 2 x W 1 L 2} 0 1240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1320 0 0 {name=MBa_1
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1350 0 1 {name=lBa_1_D sig_type=std_logic lab=g}
C {lab_pin.sym} 40 1320 0 0 {name=lBa_1_G sig_type=std_logic lab=xout}
C {lab_pin.sym} 80 1290 0 1 {name=lBa_1_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 1320 0 1 {name=lBa_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 1320 0 0 {name=MBa_2
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1350 0 1 {name=lBa_2_D sig_type=std_logic lab=g}
C {lab_pin.sym} 200 1320 0 0 {name=lBa_2_G sig_type=std_logic lab=xout}
C {lab_pin.sym} 240 1290 0 1 {name=lBa_2_S sig_type=std_logic lab=ta}
C {lab_pin.sym} 240 1320 0 1 {name=lBa_2_B sig_type=std_logic lab=va}
T {MKa: 2 x W 1 L 2} 0 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1490 0 0 {name=MKa_1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1460 0 1 {name=lKa_1_D sig_type=std_logic lab=ma}
C {lab_pin.sym} 40 1490 0 0 {name=lKa_1_G sig_type=std_logic lab=ma}
C {lab_pin.sym} 80 1520 0 1 {name=lKa_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 1490 0 1 {name=lKa_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 1490 0 0 {name=MKa_2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1460 0 1 {name=lKa_2_D sig_type=std_logic lab=ma}
C {lab_pin.sym} 200 1490 0 0 {name=lKa_2_G sig_type=std_logic lab=ma}
C {lab_pin.sym} 240 1520 0 1 {name=lKa_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 1490 0 1 {name=lKa_2_B sig_type=std_logic lab=s}
T {MLa: 2 x W 1 L 2} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1660 0 0 {name=MLa_1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1630 0 1 {name=lLa_1_D sig_type=std_logic lab=g}
C {lab_pin.sym} 40 1660 0 0 {name=lLa_1_G sig_type=std_logic lab=ma}
C {lab_pin.sym} 80 1690 0 1 {name=lLa_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 1660 0 1 {name=lLa_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 1660 0 0 {name=MLa_2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1630 0 1 {name=lLa_2_D sig_type=std_logic lab=g}
C {lab_pin.sym} 200 1660 0 0 {name=lLa_2_G sig_type=std_logic lab=ma}
C {lab_pin.sym} 240 1690 0 1 {name=lLa_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 1660 0 1 {name=lLa_2_B sig_type=std_logic lab=s}
T {MOout2: 2 x W 2 L 1} 0 1750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1830 0 0 {name=MOout2_1
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1800 0 1 {name=lOout2_1_D sig_type=std_logic lab=xout2}
C {lab_pin.sym} 40 1830 0 0 {name=lOout2_1_G sig_type=std_logic lab=in}
C {lab_pin.sym} 80 1860 0 1 {name=lOout2_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 1830 0 1 {name=lOout2_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 1830 0 0 {name=MOout2_2
W=2
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1800 0 1 {name=lOout2_2_D sig_type=std_logic lab=xout2}
C {lab_pin.sym} 200 1830 0 0 {name=lOout2_2_G sig_type=std_logic lab=in}
C {lab_pin.sym} 240 1860 0 1 {name=lOout2_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 1830 0 1 {name=lOout2_2_B sig_type=std_logic lab=s}
T {MCout2: 2 x W 4 L 0.5} 0 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2000 0 0 {name=MCout2_1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 1970 0 1 {name=lCout2_1_D sig_type=std_logic lab=out2}
C {lab_pin.sym} 40 2000 0 0 {name=lCout2_1_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 80 2030 0 1 {name=lCout2_1_S sig_type=std_logic lab=xout2}
C {lab_pin.sym} 80 2000 0 1 {name=lCout2_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 2000 0 0 {name=MCout2_2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 1970 0 1 {name=lCout2_2_D sig_type=std_logic lab=out2}
C {lab_pin.sym} 200 2000 0 0 {name=lCout2_2_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 240 2030 0 1 {name=lCout2_2_S sig_type=std_logic lab=xout2}
C {lab_pin.sym} 240 2000 0 1 {name=lCout2_2_B sig_type=std_logic lab=s}
T {MTb: 4 x W 1.25 L 2} 0 2090 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2170 0 0 {name=MTb_1
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2200 0 1 {name=lTb_1_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 40 2170 0 0 {name=lTb_1_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 80 2140 0 1 {name=lTb_1_S sig_type=std_logic lab=va}
C {lab_pin.sym} 80 2170 0 1 {name=lTb_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 2170 0 0 {name=MTb_2
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2200 0 1 {name=lTb_2_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 200 2170 0 0 {name=lTb_2_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 240 2140 0 1 {name=lTb_2_S sig_type=std_logic lab=va}
C {lab_pin.sym} 240 2170 0 1 {name=lTb_2_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 380 2170 0 0 {name=MTb_3
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 400 2200 0 1 {name=lTb_3_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 360 2170 0 0 {name=lTb_3_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 400 2140 0 1 {name=lTb_3_S sig_type=std_logic lab=va}
C {lab_pin.sym} 400 2170 0 1 {name=lTb_3_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 540 2170 0 0 {name=MTb_4
W=1.25
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 560 2200 0 1 {name=lTb_4_D sig_type=std_logic lab=tb}
C {lab_pin.sym} 520 2170 0 0 {name=lTb_4_G sig_type=std_logic lab=vb}
C {lab_pin.sym} 560 2140 0 1 {name=lTb_4_S sig_type=std_logic lab=va}
C {lab_pin.sym} 560 2170 0 1 {name=lTb_4_B sig_type=std_logic lab=va}
T {MAb: 2 x W 1 L 2} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2340 0 0 {name=MAb_1
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2370 0 1 {name=lAb_1_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 40 2340 0 0 {name=lAb_1_G sig_type=std_logic lab=xin}
C {lab_pin.sym} 80 2310 0 1 {name=lAb_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2340 0 1 {name=lAb_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 2340 0 0 {name=MAb_2
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2370 0 1 {name=lAb_2_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 200 2340 0 0 {name=lAb_2_G sig_type=std_logic lab=xin}
C {lab_pin.sym} 240 2310 0 1 {name=lAb_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2340 0 1 {name=lAb_2_B sig_type=std_logic lab=va}
T {MBb: 2 x W 1 L 2} 0 2430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2510 0 0 {name=MBb_1
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2540 0 1 {name=lBb_1_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 40 2510 0 0 {name=lBb_1_G sig_type=std_logic lab=xout2}
C {lab_pin.sym} 80 2480 0 1 {name=lBb_1_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 80 2510 0 1 {name=lBb_1_B sig_type=std_logic lab=va}
C {sky130_fd_pr/pfet_01v8.sym} 220 2510 0 0 {name=MBb_2
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2540 0 1 {name=lBb_2_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 200 2510 0 0 {name=lBb_2_G sig_type=std_logic lab=xout2}
C {lab_pin.sym} 240 2480 0 1 {name=lBb_2_S sig_type=std_logic lab=tb}
C {lab_pin.sym} 240 2510 0 1 {name=lBb_2_B sig_type=std_logic lab=va}
T {MKb: 2 x W 1 L 2} 0 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2680 0 0 {name=MKb_1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2650 0 1 {name=lKb_1_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 40 2680 0 0 {name=lKb_1_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 80 2710 0 1 {name=lKb_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 2680 0 1 {name=lKb_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 2680 0 0 {name=MKb_2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2650 0 1 {name=lKb_2_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 200 2680 0 0 {name=lKb_2_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 240 2710 0 1 {name=lKb_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 2680 0 1 {name=lKb_2_B sig_type=std_logic lab=s}
T {MLb: 2 x W 1 L 2} 0 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2850 0 0 {name=MLb_1
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2820 0 1 {name=lLb_1_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 40 2850 0 0 {name=lLb_1_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 80 2880 0 1 {name=lLb_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 2850 0 1 {name=lLb_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 2850 0 0 {name=MLb_2
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2820 0 1 {name=lLb_2_D sig_type=std_logic lab=g2}
C {lab_pin.sym} 200 2850 0 0 {name=lLb_2_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 240 2880 0 1 {name=lLb_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 2850 0 1 {name=lLb_2_B sig_type=std_logic lab=s}
T {MQb: 2 x W 4 L 0.5} 0 2940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3020 0 0 {name=MQb_1
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 80 2990 0 1 {name=lQb_1_D sig_type=std_logic lab=s}
C {lab_pin.sym} 40 3020 0 0 {name=lQb_1_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 80 3050 0 1 {name=lQb_1_S sig_type=std_logic lab=s}
C {lab_pin.sym} 80 3020 0 1 {name=lQb_1_B sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 220 3020 0 0 {name=MQb_2
W=4
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 2990 0 1 {name=lQb_2_D sig_type=std_logic lab=s}
C {lab_pin.sym} 200 3020 0 0 {name=lQb_2_G sig_type=std_logic lab=g2}
C {lab_pin.sym} 240 3050 0 1 {name=lQb_2_S sig_type=std_logic lab=s}
C {lab_pin.sym} 240 3020 0 1 {name=lQb_2_B sig_type=std_logic lab=s}
