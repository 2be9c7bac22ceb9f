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
C {iopin.sym} -300 120 0 0 {name=p_outp lab=outp}
C {iopin.sym} -300 150 0 0 {name=p_outn lab=outn}
C {ipin.sym} -300 180 0 0 {name=p_ibias lab=ibias}
T {xbias} 0 0 0 0 0.3 0.3 {}
C {dota_bias.sym} 200 120 0 0 {name=xbias}
C {lab_pin.sym} 340 80 0 1 {name=lbias_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 100 0 1 {name=lbias_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 120 0 0 {name=lbias_2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 120 0 1 {name=lbias_3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 140 0 1 {name=lbias_4 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 160 0 1 {name=lbias_5 sig_type=std_logic lab=vcp}
T {xcell} 0 260 0 0 0.3 0.3 {}
C {dota_conv_input.sym} 200 380 0 0 {name=xcell}
C {lab_pin.sym} 340 350 0 1 {name=lcell_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 370 0 1 {name=lcell_1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 350 0 0 {name=lcell_2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 60 370 0 0 {name=lcell_3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 390 0 1 {name=lcell_4 sig_type=std_logic lab=side1}
C {lab_pin.sym} 340 410 0 1 {name=lcell_5 sig_type=std_logic lab=side2}
C {lab_pin.sym} 60 390 0 0 {name=lcell_6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 60 410 0 0 {name=lcell_7 sig_type=std_logic lab=pb}
T {xn1} 0 540 0 0 0.3 0.3 {}
C {dota_nrgc.sym} 200 660 0 0 {name=xn1}
C {lab_pin.sym} 60 640 0 0 {name=ln1_0 sig_type=std_logic lab=side1}
C {lab_pin.sym} 340 630 0 1 {name=ln1_1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 340 650 0 1 {name=ln1_2 sig_type=std_logic lab=copy1}
C {lab_pin.sym} 60 660 0 0 {name=ln1_3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 60 680 0 0 {name=ln1_4 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 670 0 1 {name=ln1_5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 690 0 1 {name=ln1_6 sig_type=std_logic lab=vss}
T {xn2} 0 810 0 0 0.3 0.3 {}
C {dota_nrgc.sym} 200 930 0 0 {name=xn2}
C {lab_pin.sym} 60 910 0 0 {name=ln2_0 sig_type=std_logic lab=side2}
C {lab_pin.sym} 340 900 0 1 {name=ln2_1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 920 0 1 {name=ln2_2 sig_type=std_logic lab=copy2}
C {lab_pin.sym} 60 930 0 0 {name=ln2_3 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 60 950 0 0 {name=ln2_4 sig_type=std_logic lab=pb}
C {lab_pin.sym} 340 940 0 1 {name=ln2_5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 960 0 1 {name=ln2_6 sig_type=std_logic lab=vss}
T {xp1} 0 1080 0 0 0.3 0.3 {}
C {dota_pcas.sym} 200 1200 0 0 {name=xp1}
C {lab_pin.sym} 60 1190 0 0 {name=lp1_0 sig_type=std_logic lab=copy2}
C {lab_pin.sym} 340 1190 0 1 {name=lp1_1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 1210 0 0 {name=lp1_2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 340 1210 0 1 {name=lp1_3 sig_type=std_logic lab=vdd}
T {xp2} 0 1320 0 0 0.3 0.3 {}
C {dota_pcas.sym} 200 1440 0 0 {name=xp2}
C {lab_pin.sym} 60 1430 0 0 {name=lp2_0 sig_type=std_logic lab=copy1}
C {lab_pin.sym} 340 1430 0 1 {name=lp2_1 sig_type=std_logic lab=outn}
C {lab_pin.sym} 60 1450 0 0 {name=lp2_2 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 340 1450 0 1 {name=lp2_3 sig_type=std_logic lab=vdd}
