v {xschem version=3.4.5 file_version=1.2
* Written by xschem/schematic.tcl from sizing/dota_nv.sizes as a CACE template; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {dota_nv.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 140 -30 0 1 {name=l1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -10 0 1 {name=l1_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -140 -20 0 0 {name=l1_2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 0 0 0 {name=l1_3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 10 0 1 {name=l1_4 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 30 0 1 {name=l1_5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -140 20 0 0 {name=l1_6 sig_type=std_logic lab=ibias}
C {dota_nv.sym} 0 400 0 0 {name=x2}
C {lab_pin.sym} 140 370 0 1 {name=l2_0 sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 140 390 0 1 {name=l2_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -140 380 0 0 {name=l2_2 sig_type=std_logic lab=inp2}
C {lab_pin.sym} -140 400 0 0 {name=l2_3 sig_type=std_logic lab=inn2}
C {lab_pin.sym} 140 410 0 1 {name=l2_4 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 140 430 0 1 {name=l2_5 sig_type=std_logic lab=outn2}
C {lab_pin.sym} -140 420 0 0 {name=l2_6 sig_type=std_logic lab=ibias2}
C {dota_nv.sym} 0 800 0 0 {name=x3}
C {lab_pin.sym} 140 770 0 1 {name=l3_0 sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 140 790 0 1 {name=l3_1 sig_type=std_logic lab=0}
C {lab_pin.sym} -140 780 0 0 {name=l3_2 sig_type=std_logic lab=inp3}
C {lab_pin.sym} -140 800 0 0 {name=l3_3 sig_type=std_logic lab=inn3}
C {lab_pin.sym} 140 810 0 1 {name=l3_4 sig_type=std_logic lab=outp3}
C {lab_pin.sym} 140 830 0 1 {name=l3_5 sig_type=std_logic lab=outn3}
C {lab_pin.sym} -140 820 0 0 {name=l3_6 sig_type=std_logic lab=ibias3}
C {vsource.sym} -600 800 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -600 770 0 1 {name=lVdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 830 0 1 {name=lVdd_m sig_type=std_logic lab=0}
C {vsource.sym} -460 800 0 0 {name=Vdd2 value="\{vdd\}"}
C {lab_pin.sym} -460 770 0 1 {name=lVdd2_p sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -460 830 0 1 {name=lVdd2_m sig_type=std_logic lab=0}
C {vsource.sym} -320 800 0 0 {name=Vdd3 value="\{vdd\}"}
C {lab_pin.sym} -320 770 0 1 {name=lVdd3_p sig_type=std_logic lab=vdd3}
C {lab_pin.sym} -320 830 0 1 {name=lVdd3_m sig_type=std_logic lab=0}
C {vsource.sym} -180 800 0 0 {name=Vcm value="0.825"}
C {lab_pin.sym} -180 770 0 1 {name=lVcm_p sig_type=std_logic lab=cm}
C {lab_pin.sym} -180 830 0 1 {name=lVcm_m sig_type=std_logic lab=0}
C {isource.sym} -40 800 0 0 {name=Iref value="2e-6"}
C {lab_pin.sym} -40 770 0 1 {name=lIref_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 830 0 1 {name=lIref_m sig_type=std_logic lab=ibias}
C {isource.sym} 100 800 0 0 {name=Iref2 value="2e-6"}
C {lab_pin.sym} 100 770 0 1 {name=lIref2_p sig_type=std_logic lab=vdd2}
C {lab_pin.sym} 100 830 0 1 {name=lIref2_m sig_type=std_logic lab=ibias2}
C {isource.sym} 240 800 0 0 {name=Iref3 value="2e-6"}
C {lab_pin.sym} 240 770 0 1 {name=lIref3_p sig_type=std_logic lab=vdd3}
C {lab_pin.sym} 240 830 0 1 {name=lIref3_m sig_type=std_logic lab=ibias3}
C {vsource.sym} 380 800 0 0 {name=Vp value="sin(0 0.05 10000)"}
C {lab_pin.sym} 380 770 0 1 {name=lVp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 830 0 1 {name=lVp_m sig_type=std_logic lab=cm}
C {vsource.sym} 520 800 0 0 {name=Vn value="sin(0 -0.05 10000)"}
C {lab_pin.sym} 520 770 0 1 {name=lVn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 830 0 1 {name=lVn_m sig_type=std_logic lab=cm}
C {capa.sym} 660 800 0 0 {name=Cp value="1e-09"}
C {lab_pin.sym} 660 770 0 1 {name=lCp_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 830 0 1 {name=lCp_m sig_type=std_logic lab=cm}
C {res.sym} 800 800 0 0 {name=Rp value="100000"}
C {lab_pin.sym} 800 770 0 1 {name=lRp_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 830 0 1 {name=lRp_m sig_type=std_logic lab=cm}
C {capa.sym} 940 800 0 0 {name=Cn value="1e-09"}
C {lab_pin.sym} 940 770 0 1 {name=lCn_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 830 0 1 {name=lCn_m sig_type=std_logic lab=cm}
C {res.sym} 1080 800 0 0 {name=Rn value="100000"}
C {lab_pin.sym} 1080 770 0 1 {name=lRn_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 830 0 1 {name=lRn_m sig_type=std_logic lab=cm}
C {vsource.sym} 1220 800 0 0 {name=Vp2 value="sin(0 0.1 10000)"}
C {lab_pin.sym} 1220 770 0 1 {name=lVp2_p sig_type=std_logic lab=inp2}
C {lab_pin.sym} 1220 830 0 1 {name=lVp2_m sig_type=std_logic lab=cm}
C {vsource.sym} 1360 800 0 0 {name=Vn2 value="0"}
C {lab_pin.sym} 1360 770 0 1 {name=lVn2_p sig_type=std_logic lab=inn2}
C {lab_pin.sym} 1360 830 0 1 {name=lVn2_m sig_type=std_logic lab=cm}
C {capa.sym} 1500 800 0 0 {name=Cp2 value="1e-09"}
C {lab_pin.sym} 1500 770 0 1 {name=lCp2_p sig_type=std_logic lab=outp2}
C {lab_pin.sym} 1500 830 0 1 {name=lCp2_m sig_type=std_logic lab=cm}
C {res.sym} 1640 800 0 0 {name=Rp2 value="100000"}
C {lab_pin.sym} 1640 770 0 1 {name=lRp2_p sig_type=std_logic lab=outp2}
C {lab_pin.sym} 1640 830 0 1 {name=lRp2_m sig_type=std_logic lab=cm}
C {capa.sym} 1780 800 0 0 {name=Cn2 value="1e-09"}
C {lab_pin.sym} 1780 770 0 1 {name=lCn2_p sig_type=std_logic lab=outn2}
C {lab_pin.sym} 1780 830 0 1 {name=lCn2_m sig_type=std_logic lab=cm}
C {res.sym} 1920 800 0 0 {name=Rn2 value="100000"}
C {lab_pin.sym} 1920 770 0 1 {name=lRn2_p sig_type=std_logic lab=outn2}
C {lab_pin.sym} 1920 830 0 1 {name=lRn2_m sig_type=std_logic lab=cm}
C {vsource.sym} 2060 800 0 0 {name=Vp3 value="0"}
C {lab_pin.sym} 2060 770 0 1 {name=lVp3_p sig_type=std_logic lab=inp3}
C {lab_pin.sym} 2060 830 0 1 {name=lVp3_m sig_type=std_logic lab=cm}
C {vsource.sym} 2200 800 0 0 {name=Vn3 value="sin(0 -0.1 10000)"}
C {lab_pin.sym} 2200 770 0 1 {name=lVn3_p sig_type=std_logic lab=inn3}
C {lab_pin.sym} 2200 830 0 1 {name=lVn3_m sig_type=std_logic lab=cm}
C {capa.sym} 2340 800 0 0 {name=Cp3 value="1e-09"}
C {lab_pin.sym} 2340 770 0 1 {name=lCp3_p sig_type=std_logic lab=outp3}
C {lab_pin.sym} 2340 830 0 1 {name=lCp3_m sig_type=std_logic lab=cm}
C {res.sym} 2480 800 0 0 {name=Rp3 value="100000"}
C {lab_pin.sym} 2480 770 0 1 {name=lRp3_p sig_type=std_logic lab=outp3}
C {lab_pin.sym} 2480 830 0 1 {name=lRp3_m sig_type=std_logic lab=cm}
C {capa.sym} 2620 800 0 0 {name=Cn3 value="1e-09"}
C {lab_pin.sym} 2620 770 0 1 {name=lCn3_p sig_type=std_logic lab=outn3}
C {lab_pin.sym} 2620 830 0 1 {name=lCn3_m sig_type=std_logic lab=cm}
C {res.sym} 2760 800 0 0 {name=Rn3 value="100000"}
C {lab_pin.sym} 2760 770 0 1 {name=lRn3_p sig_type=std_logic lab=outn3}
C {lab_pin.sym} 2760 830 0 1 {name=lRn3_m sig_type=std_logic lab=cm}
C {code_shown.sym} 700 -400 0 0 {name=commands only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{process\}
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.temp CACE\{temperature\}
.option rshunt=1e12
.control
tran 2e-07 0.0015 0 2e-07
linearize
wrdata thd.txt v(outp) v(outn) v(outp2) v(outn2) v(outp3) v(outn3)
shell tclsh CACE\{root\}/benches/cace_row.tcl thd CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
