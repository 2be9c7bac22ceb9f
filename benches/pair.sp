Pair offset bench
* Written by benches/pair_deck.tcl from sweeps/pair.tcl; do not edit.
* Each pair carries its design tail current with both drains held at one
* voltage. The offset is the differential gate voltage that equalises the
* drain currents, found on a DC sweep and printed as a magnitude in uV.

Vid vid 0 0
Vdd vdd 0 {vdd}
Ecmn gcn 0 vdd 0 0.667
Ecmp gcp 0 vdd 0 0.2
Edn dn 0 vdd 0 0.8
Edp dp 0 vdd 0 0.1

* pair_n_min, tail 2.8e-06 A
X1 da1 db1 ga1 gb1 s1 0 pair_n_min
Ea1 ga1 gcn vid 0 0.5
Eb1 gb1 gcn vid 0 -0.5
Vda1 dn da1 0
Vdb1 dn db1 0
It1 s1 0 2.8e-06

* pair_n_id2, tail 1.333e-05 A
X2 da2 db2 ga2 gb2 s2 0 pair_n_id2
Ea2 ga2 gcn vid 0 0.5
Eb2 gb2 gcn vid 0 -0.5
Vda2 dn da2 0
Vdb2 dn db2 0
It2 s2 0 1.333e-05

* pair_n_id3, tail 1.2e-05 A
X3 da3 db3 ga3 gb3 s3 0 pair_n_id3
Ea3 ga3 gcn vid 0 0.5
Eb3 gb3 gcn vid 0 -0.5
Vda3 dn da3 0
Vdb3 dn db3 0
It3 s3 0 1.2e-05

* pair_n_cc2, tail 1.333e-05 A
X4 da4 db4 ga4 gb4 s4 0 pair_n_cc2
Ea4 ga4 gcn vid 0 0.5
Eb4 gb4 gcn vid 0 -0.5
Vda4 dn da4 0
Vdb4 dn db4 0
It4 s4 0 1.333e-05

* pair_n_cc4, tail 1.6e-05 A
X5 da5 db5 ga5 gb5 s5 0 pair_n_cc4
Ea5 ga5 gcn vid 0 0.5
Eb5 gb5 gcn vid 0 -0.5
Vda5 dn da5 0
Vdb5 dn db5 0
It5 s5 0 1.6e-05

* pair_n_long, tail 1.05e-07 A
X6 da6 db6 ga6 gb6 s6 0 pair_n_long
Ea6 ga6 gcn vid 0 0.5
Eb6 gb6 gcn vid 0 -0.5
Vda6 dn da6 0
Vdb6 dn db6 0
It6 s6 0 1.05e-07

* pair_p_min, tail 1.4e-06 A
X7 da7 db7 ga7 gb7 s7 vdd pair_p_min
Ea7 ga7 gcp vid 0 0.5
Eb7 gb7 gcp vid 0 -0.5
Vda7 dp da7 0
Vdb7 dp db7 0
It7 vdd s7 1.4e-06

* pair_p_id2, tail 4e-06 A
X8 da8 db8 ga8 gb8 s8 vdd pair_p_id2
Ea8 ga8 gcp vid 0 0.5
Eb8 gb8 gcp vid 0 -0.5
Vda8 dp da8 0
Vdb8 dp db8 0
It8 vdd s8 4e-06

* pair_p_id5, tail 1.667e-05 A
X9 da9 db9 ga9 gb9 s9 vdd pair_p_id5
Ea9 ga9 gcp vid 0 0.5
Eb9 gb9 gcp vid 0 -0.5
Vda9 dp da9 0
Vdb9 dp db9 0
It9 vdd s9 1.667e-05

* pair_p_cc2, tail 2.1e-07 A
X10 da10 db10 ga10 gb10 s10 vdd pair_p_cc2
Ea10 ga10 gcp vid 0 0.5
Eb10 gb10 gcp vid 0 -0.5
Vda10 dp da10 0
Vdb10 dp db10 0
It10 vdd s10 2.1e-07

* pair_p_cc6, tail 3e-05 A
X11 da11 db11 ga11 gb11 s11 vdd pair_p_cc6
Ea11 ga11 gcp vid 0 0.5
Eb11 gb11 gcp vid 0 -0.5
Vda11 dp da11 0
Vdb11 dp db11 0
It11 vdd s11 3e-05

* pair_p_wide, tail 1e-05 A
X12 da12 db12 ga12 gb12 s12 vdd pair_p_wide
Ea12 ga12 gcp vid 0 0.5
Eb12 gb12 gcp vid 0 -0.5
Vda12 dp da12 0
Vdb12 dp db12 0
It12 vdd s12 1e-05

* pair_n_id_l15, tail 1.333e-05 A
X13 da13 db13 ga13 gb13 s13 0 pair_n_id_l15
Ea13 ga13 gcn vid 0 0.5
Eb13 gb13 gcn vid 0 -0.5
Vda13 dn da13 0
Vdb13 dn db13 0
It13 s13 0 1.333e-05

* pair_n_id_l18, tail 2.333e-06 A
X14 da14 db14 ga14 gb14 s14 0 pair_n_id_l18
Ea14 ga14 gcn vid 0 0.5
Eb14 gb14 gcn vid 0 -0.5
Vda14 dn da14 0
Vdb14 dn db14 0
It14 s14 0 2.333e-06

* pair_n_cc_l15, tail 0.0001172 A
X15 da15 db15 ga15 gb15 s15 0 pair_n_cc_l15
Ea15 ga15 gcn vid 0 0.5
Eb15 gb15 gcn vid 0 -0.5
Vda15 dn da15 0
Vdb15 dn db15 0
It15 s15 0 0.0001172

* pair_n_cc_l18, tail 1.111e-05 A
X16 da16 db16 ga16 gb16 s16 0 pair_n_cc_l18
Ea16 ga16 gcn vid 0 0.5
Eb16 gb16 gcn vid 0 -0.5
Vda16 dn da16 0
Vdb16 dn db16 0
It16 s16 0 1.111e-05

* pair_p_id_l15, tail 1e-05 A
X17 da17 db17 ga17 gb17 s17 vdd pair_p_id_l15
Ea17 ga17 gcp vid 0 0.5
Eb17 gb17 gcp vid 0 -0.5
Vda17 dp da17 0
Vdb17 dp db17 0
It17 vdd s17 1e-05

* pair_p_id_l18, tail 1.111e-05 A
X18 da18 db18 ga18 gb18 s18 vdd pair_p_id_l18
Ea18 ga18 gcp vid 0 0.5
Eb18 gb18 gcp vid 0 -0.5
Vda18 dp da18 0
Vdb18 dp db18 0
It18 vdd s18 1.111e-05

* pair_p_cc_l15, tail 6.667e-06 A
X19 da19 db19 ga19 gb19 s19 vdd pair_p_cc_l15
Ea19 ga19 gcp vid 0 0.5
Eb19 gb19 gcp vid 0 -0.5
Vda19 dp da19 0
Vdb19 dp db19 0
It19 vdd s19 6.667e-06

* pair_p_cc_l18, tail 4.667e-06 A
X20 da20 db20 ga20 gb20 s20 vdd pair_p_cc_l18
Ea20 ga20 gcp vid 0 0.5
Eb20 gb20 gcp vid 0 -0.5
Vda20 dp da20 0
Vdb20 dp db20 0
It20 vdd s20 4.667e-06

* pair_n_reach, tail 0.0003104 A
X21 da21 db21 ga21 gb21 s21 0 pair_n_reach
Ea21 ga21 gcn vid 0 0.5
Eb21 gb21 gcn vid 0 -0.5
Vda21 dn da21 0
Vdb21 dn db21 0
It21 s21 0 0.0003104

* pair_p_reach, tail 0.0001552 A
X22 da22 db22 ga22 gb22 s22 vdd pair_p_reach
Ea22 ga22 gcp vid 0 0.5
Eb22 gb22 gcp vid 0 -0.5
Vda22 dp da22 0
Vdb22 dp db22 0
It22 vdd s22 0.0001552

.control
set noaskquit
dc Vid -1m 1m 20u
let unbalance1 = i(Vda1) - i(Vdb1)
meas dc null1 find v(vid) when unbalance1=0
let offset1 = abs(null1) * 1e6
echo "offset_uv = $&offset1"
let unbalance2 = i(Vda2) - i(Vdb2)
meas dc null2 find v(vid) when unbalance2=0
let offset2 = abs(null2) * 1e6
echo "offset_uv = $&offset2"
let unbalance3 = i(Vda3) - i(Vdb3)
meas dc null3 find v(vid) when unbalance3=0
let offset3 = abs(null3) * 1e6
echo "offset_uv = $&offset3"
let unbalance4 = i(Vda4) - i(Vdb4)
meas dc null4 find v(vid) when unbalance4=0
let offset4 = abs(null4) * 1e6
echo "offset_uv = $&offset4"
let unbalance5 = i(Vda5) - i(Vdb5)
meas dc null5 find v(vid) when unbalance5=0
let offset5 = abs(null5) * 1e6
echo "offset_uv = $&offset5"
let unbalance6 = i(Vda6) - i(Vdb6)
meas dc null6 find v(vid) when unbalance6=0
let offset6 = abs(null6) * 1e6
echo "offset_uv = $&offset6"
let unbalance7 = i(Vda7) - i(Vdb7)
meas dc null7 find v(vid) when unbalance7=0
let offset7 = abs(null7) * 1e6
echo "offset_uv = $&offset7"
let unbalance8 = i(Vda8) - i(Vdb8)
meas dc null8 find v(vid) when unbalance8=0
let offset8 = abs(null8) * 1e6
echo "offset_uv = $&offset8"
let unbalance9 = i(Vda9) - i(Vdb9)
meas dc null9 find v(vid) when unbalance9=0
let offset9 = abs(null9) * 1e6
echo "offset_uv = $&offset9"
let unbalance10 = i(Vda10) - i(Vdb10)
meas dc null10 find v(vid) when unbalance10=0
let offset10 = abs(null10) * 1e6
echo "offset_uv = $&offset10"
let unbalance11 = i(Vda11) - i(Vdb11)
meas dc null11 find v(vid) when unbalance11=0
let offset11 = abs(null11) * 1e6
echo "offset_uv = $&offset11"
let unbalance12 = i(Vda12) - i(Vdb12)
meas dc null12 find v(vid) when unbalance12=0
let offset12 = abs(null12) * 1e6
echo "offset_uv = $&offset12"
let unbalance13 = i(Vda13) - i(Vdb13)
meas dc null13 find v(vid) when unbalance13=0
let offset13 = abs(null13) * 1e6
echo "offset_uv = $&offset13"
let unbalance14 = i(Vda14) - i(Vdb14)
meas dc null14 find v(vid) when unbalance14=0
let offset14 = abs(null14) * 1e6
echo "offset_uv = $&offset14"
let unbalance15 = i(Vda15) - i(Vdb15)
meas dc null15 find v(vid) when unbalance15=0
let offset15 = abs(null15) * 1e6
echo "offset_uv = $&offset15"
let unbalance16 = i(Vda16) - i(Vdb16)
meas dc null16 find v(vid) when unbalance16=0
let offset16 = abs(null16) * 1e6
echo "offset_uv = $&offset16"
let unbalance17 = i(Vda17) - i(Vdb17)
meas dc null17 find v(vid) when unbalance17=0
let offset17 = abs(null17) * 1e6
echo "offset_uv = $&offset17"
let unbalance18 = i(Vda18) - i(Vdb18)
meas dc null18 find v(vid) when unbalance18=0
let offset18 = abs(null18) * 1e6
echo "offset_uv = $&offset18"
let unbalance19 = i(Vda19) - i(Vdb19)
meas dc null19 find v(vid) when unbalance19=0
let offset19 = abs(null19) * 1e6
echo "offset_uv = $&offset19"
let unbalance20 = i(Vda20) - i(Vdb20)
meas dc null20 find v(vid) when unbalance20=0
let offset20 = abs(null20) * 1e6
echo "offset_uv = $&offset20"
let unbalance21 = i(Vda21) - i(Vdb21)
meas dc null21 find v(vid) when unbalance21=0
let offset21 = abs(null21) * 1e6
echo "offset_uv = $&offset21"
let unbalance22 = i(Vda22) - i(Vdb22)
meas dc null22 find v(vid) when unbalance22=0
let offset22 = abs(null22) * 1e6
echo "offset_uv = $&offset22"
.endc
.end
