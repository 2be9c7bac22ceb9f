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
C {lab_pin.sym} -140 380 0 0 {name=l2_2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 400 0 0 {name=l2_3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 410 0 1 {name=l2_4 sig_type=std_logic lab=outp2}
C {lab_pin.sym} 140 430 0 1 {name=l2_5 sig_type=std_logic lab=outn2}
C {lab_pin.sym} -140 420 0 0 {name=l2_6 sig_type=std_logic lab=ibias2}
C {vsource.sym} -600 800 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -600 770 0 1 {name=lVdd_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 830 0 1 {name=lVdd_m sig_type=std_logic lab=0}
C {vsource.sym} -460 800 0 0 {name=Vdd2 value="\{vdd\}"}
C {lab_pin.sym} -460 770 0 1 {name=lVdd2_p sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -460 830 0 1 {name=lVdd2_m sig_type=std_logic lab=0}
C {vsource.sym} -320 800 0 0 {name=Vcm value="0.825"}
C {lab_pin.sym} -320 770 0 1 {name=lVcm_p sig_type=std_logic lab=cm}
C {lab_pin.sym} -320 830 0 1 {name=lVcm_m sig_type=std_logic lab=0}
C {isource.sym} -180 800 0 0 {name=Iref value="2e-6"}
C {lab_pin.sym} -180 770 0 1 {name=lIref_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 830 0 1 {name=lIref_m sig_type=std_logic lab=ibias}
C {isource.sym} -40 800 0 0 {name=Iref2 value="2e-6"}
C {lab_pin.sym} -40 770 0 1 {name=lIref2_p sig_type=std_logic lab=vdd2}
C {lab_pin.sym} -40 830 0 1 {name=lIref2_m sig_type=std_logic lab=ibias2}
C {vsource.sym} 100 800 0 0 {name=Vp value="0"}
C {lab_pin.sym} 100 770 0 1 {name=lVp_p sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 830 0 1 {name=lVp_m sig_type=std_logic lab=cm}
C {vsource.sym} 240 800 0 0 {name=Vn value="0"}
C {lab_pin.sym} 240 770 0 1 {name=lVn_p sig_type=std_logic lab=inn}
C {lab_pin.sym} 240 830 0 1 {name=lVn_m sig_type=std_logic lab=cm}
C {vsource.sym} 380 800 0 0 {name=Vtp value="dc 0 ac 1"}
C {lab_pin.sym} 380 770 0 1 {name=lVtp_p sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 830 0 1 {name=lVtp_m sig_type=std_logic lab=cm}
C {vsource.sym} 520 800 0 0 {name=Von value="0"}
C {lab_pin.sym} 520 770 0 1 {name=lVon_p sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 830 0 1 {name=lVon_m sig_type=std_logic lab=cm}
C {vsource.sym} 660 800 0 0 {name=Vop2 value="0"}
C {lab_pin.sym} 660 770 0 1 {name=lVop2_p sig_type=std_logic lab=outp2}
C {lab_pin.sym} 660 830 0 1 {name=lVop2_m sig_type=std_logic lab=cm}
C {vsource.sym} 800 800 0 0 {name=Vtn value="dc 0 ac 1"}
C {lab_pin.sym} 800 770 0 1 {name=lVtn_p sig_type=std_logic lab=outn2}
C {lab_pin.sym} 800 830 0 1 {name=lVtn_m sig_type=std_logic lab=cm}
C {code_shown.sym} 700 -400 0 0 {name=commands only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{process\}
.include CACE\{DUT_path\}
.param vdd=CACE\{vdd\}
.temp CACE\{temperature\}
.option rshunt=1e12
.control
ac lin 1 10 10
let conductance_p = -real(i(Vtp))
let conductance_n = -real(i(Vtn))
wrdata rout.txt conductance_p conductance_n
shell tclsh CACE\{root\}/benches/cace_row.tcl rout CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
