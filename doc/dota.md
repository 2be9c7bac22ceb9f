# DO-OTA schematic and operating points

The block dota_nv is drawn in xschem from the sizes file sizing/dota_nv.sizes, and the conventional-pair reference dota_conv beside it. xschem/schematic.tcl types both out, one kit symbol (sky130_fd_pr nfet_01v8 or pfet_01v8) for each unit device and a label on every pin, so the schematic holds the same devices as the sizing study's netlist. Neither block contains an ideal element. You regenerate them with `make schematics` after a change of sizes, and `make netlists` writes build/xschem/dota_nv.spice and dota_conv.spice, which signoff/dota.toml reads as the schematics.

| Cell | Contents |
|---|---|
| dota_nv | bias branches from ibias (reference diode, PMOS bias diode, cascode gate diodes vcn and vcp) and the four cells below |
| dota_nv_input | the two NMOS followers with their sinks, the NV cell (M1 and M2 of 2 units, M3 and M4 of 14 units, W 1 um L 1 um) and its two tails of 15 units |
| dota_nrgc | NMOS low-voltage cascode mirror, input of 2 units, a regulated output of 12 units (ratio B = 6) and a regulated 1:1 output of 2 units, each with its own PMOS-input amplifier |
| dota_pcas | PMOS low-voltage cascode pull-up, input of 2 units and output of 12 units |
| dota_conv_input | the same followers and sinks, one PMOS pair (W 1.35 um L 1 um each) on one tail of 30 units |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, ground |
| inp, inn | input | differential input around vref = 0.825 V |
| outp, outn | inout | current outputs, held at vref by the circuit around the block |
| ibias | input | 2 uA sunk into the reference diode |

## Reference block

dota_conv keeps the followers, the mirrors, the output stages, the bias and the tail current of dota_nv, so each side carries I_T = 3.75 uA at rest, and replaces the NV cell with one PMOS pair. `make reference` sizes the pair device by bisection on its width at L 1 um until the block's Gm at tt, 27 C is within 0.2% of dota_nv's, and writes sizing/dota_conv.sizes. The result is W 1.35 um, 149.8 uA/V against 149.9 uA/V. At this current the pair runs at a gm/Id of about 7 /V, in strong inversion, so its balanced range at tt is close to the NV block's, but its Vsg leaves no headroom at the cold corners. With one input driven it keeps only 56 mVpp at sf, -40 C (table below). No row of the specification applies to the reference, and signoff/dota.toml lists it as a cell that no bench names.

## Study

`make op` runs study/dota.tcl on the two netlists, with ideal sources only in the benches: vdd, vref, the 2 uA bias current drawn from vdd, the input drive, and 0 V sources that hold both outputs at vref. It runs at the six corners of the specification and at eight crossings of its ranges (ff, ss, sf and fs at 125 C and both supplies, and tt at -40 C and 125 C at 1.8 V). Each run has one ngspice thread and its own folder under build/study/runs, and a run whose deck and settings have not changed is not repeated.

The runs do not use the kit's hsa mode, which only sets how nf splits W. Every schematic device has nf = 1, so the results are the same (compared at rest and at three points of the dc sweep at tt), but under that mode the dc sweep of this block falls back to gmin stepping at every point and runs about ten times slower.

Every operating point is taken at rest and with +-150 mV of differential input in three drives: balanced, inp alone with inn at vref, and inn alone with inp at vref. The dc sweeps run from -0.6 V to 0.6 V in 2 mV steps in the same three drives, and the 5% chord range of each output comes from the finder of the sizing code. The start-up run ramps vdd from 0 V in 10 us with inputs and outputs at vref and compares every device group's current at 200 us with the operating point at rest.

## Results

The range row is met on the schematic in both drives at every corner. The worst figure is 381 mVpp at fs, -40 C, 1.62 V, with one input driven, against the specification's 300 mVpp. Gm is 149.7 uA/V at tt, 27 C and 123.6 uA/V to 176.1 uA/V over the six corners. The block draws 65.4 uA to 73.6 uA, the most at ff, 125 C, 1.98 V, which is 92% of the specification's 80 uA. The reference current is included. Every branch current is back within 0.001% of its operating point 200 us after the supply ramp at each corner, so no loop keeps a state with zero current. Because the range row is met in both drives, no headroom lever was tried on the schematic. The sizing guide records the six attempts of the sizing study.

Six margins are under 50 mV, all with one input moved by 150 mV at -40 C, 1.62 V. The tail of the pair on the moved input keeps 17 mV of Vsd over its Vsdsat at sf, -40 C, and the follower sink on the falling input keeps 28 mV at fs, -40 C. These are the same limits that the sizing study left 6 mV short of their budgets (finding C1). The range still holds there, but the margins leave little room for mismatch and wiring, so finding C1 stays open for the layout's extracted dc bench. At sf, -40 C, X_in sits at 0.150 V rather than the plan's 0.2 V, because the vcn diode is drawn at the kit's minimum width, so the NMOS mirror bottoms keep 42 mV to 44 mV. The RGC amplifiers keep the copy exact there, because X_out follows X_in.

The tables below are written by `make op` between their markers, and must not be edited by hand. A margin is Vds - Vdsat (Vsd - Vsdsat for PMOS) in mV, the smallest over the seven points of the three drives, and a bold figure is under 50 mV. The RGC room is the smallest distance from an amplifier's output to its ceiling, the tail node less the driving device's Vsdsat. The lowest and highest output are the output voltages at which the NMOS cascode and the PMOS cascode leave saturation, and the integrator bench needs vref +- 0.24 V between them.

## Operating margins

<!-- begin margins -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | followers | sinks | nv_pair | tails | mirror_in | amplifiers | out_bottom | out_cascode | copy_bottom | copy_cascode | pullup_in | pullup_bottom | pullup_cascode | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1303 | 98 | 386 | 311 | 69 | 349 | 66 | 553 | 66 | 396 | 121 | 120 | 598 | 417 |
| ss_cold | 1205 | **39** | 405 | 93 | 71 | 161 | 68 | 581 | 68 | 143 | 92 | 89 | 479 | 172 |
| sf_cold | 1161 | 83 | 531 | **17** | **44** | 154 | **42** | 606 | **42** | 141 | 86 | 84 | 483 | 145 |
| fs_cold | 1218 | **28** | 315 | 173 | 62 | 218 | 60 | 590 | 60 | 202 | 95 | 93 | 476 | 233 |
| ff_hot | 1015 | 174 | 345 | 204 | 65 | 234 | 62 | 512 | 62 | 334 | 155 | 154 | 349 | 349 |
| ss_hot | 1406 | 143 | 308 | 556 | 109 | 261 | 105 | 466 | 105 | 620 | 162 | 163 | 696 | 418 |
| ff_hot_1v98 | 1373 | 176 | 346 | 556 | 68 | 293 | 64 | 507 | 64 | 685 | 158 | 159 | 702 | 386 |
| ss_hot_1v62 | 1048 | 140 | 307 | 204 | 106 | 202 | 101 | 472 | 101 | 270 | 160 | 158 | 344 | 310 |
| sf_hot_1v62 | 1003 | 186 | 435 | 124 | 74 | 273 | 71 | 503 | 71 | 273 | 152 | 150 | 352 | 286 |
| sf_hot_1v98 | 1361 | 188 | 436 | 476 | 77 | 353 | 73 | 498 | 73 | 624 | 155 | 155 | 704 | 374 |
| fs_hot_1v62 | 1060 | 129 | 218 | 284 | 94 | 145 | 90 | 483 | 90 | 334 | 163 | 161 | 342 | 373 |
| fs_hot_1v98 | 1418 | 131 | 219 | 636 | 97 | 203 | 93 | 478 | 93 | 684 | 165 | 166 | 694 | 430 |
| tt_cold | 1368 | 56 | 423 | 268 | 55 | 332 | 52 | 596 | 52 | 346 | 92 | 91 | 656 | 363 |
| tt_hot | 1210 | 158 | 327 | 380 | 86 | 249 | 82 | 491 | 82 | 479 | 158 | 158 | 523 | 402 |
<!-- end margins -->

## Marked margins

<!-- begin marked -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| group | corner | device | point | margin (mV) |
|---|---|---|---|---|
| sinks | ss_cold | xcell.xmsn | inn alone, moved by -150 mV | **39** |
| tails | sf_cold | xcell.xmtb | inp alone, moved by +150 mV | **17** |
| mirror_in | sf_cold | xn2.xmi | inn alone, moved by -150 mV | **44** |
| out_bottom | sf_cold | xn2.xmoout | inn alone, moved by -150 mV | **42** |
| copy_bottom | sf_cold | xn2.xmoout2 | inn alone, moved by -150 mV | **42** |
| sinks | fs_cold | xcell.xmsn | inn alone, moved by -150 mV | **28** |
<!-- end marked -->

## Windows

<!-- begin windows -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | X_in (V) | X_out (V) | RGC gate (V) | RGC room (mV) | lowest output (V) | highest output (V) | vref +- 0.24 V |
|---|---|---|---|---|---|---|---|
| tt | 0.196 | 0.193 | 0.848 | 349 | 0.272 | 1.423 | holds |
| ss_cold | 0.176 | 0.174 | 0.891 | 368 | 0.244 | 1.305 | holds |
| sf_cold | 0.150 | 0.148 | 0.808 | 457 | 0.219 | 1.308 | holds |
| fs_cold | 0.167 | 0.165 | 0.894 | 309 | 0.235 | 1.301 | holds |
| ff_hot | 0.220 | 0.217 | 0.793 | 234 | 0.313 | 1.175 | holds |
| ss_hot | 0.266 | 0.261 | 0.888 | 261 | 0.359 | 1.522 | holds |
| ff_hot_1v98 | 0.224 | 0.221 | 0.801 | 293 | 0.318 | 1.527 | holds |
| ss_hot_1v62 | 0.260 | 0.256 | 0.879 | 202 | 0.353 | 1.169 | holds |
| sf_hot_1v62 | 0.229 | 0.225 | 0.791 | 293 | 0.322 | 1.177 | holds |
| sf_hot_1v98 | 0.234 | 0.230 | 0.799 | 353 | 0.327 | 1.529 | holds |
| fs_hot_1v62 | 0.249 | 0.245 | 0.879 | 145 | 0.342 | 1.167 | holds |
| fs_hot_1v98 | 0.254 | 0.250 | 0.887 | 203 | 0.347 | 1.520 | holds |
| tt_cold | 0.161 | 0.159 | 0.856 | 412 | 0.229 | 1.481 | holds |
| tt_hot | 0.241 | 0.237 | 0.839 | 249 | 0.334 | 1.348 | holds |
<!-- end windows -->

## Currents

<!-- begin currents -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | reference | bias | followers | tails | RGC amplifiers | copies | outputs | sum (uA) | supply (uA) | of 80 uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 2.04 | 2.88 | 7.65 | 2.04 | 7.65 | 45.88 | 70.14 | 70.14 | 88% |
| ss_cold | 2.00 | 1.92 | 2.78 | 7.14 | 1.90 | 7.14 | 42.82 | 65.71 | 65.71 | 82% |
| sf_cold | 2.00 | 1.92 | 2.83 | 7.10 | 1.91 | 7.10 | 42.57 | 65.43 | 65.43 | 82% |
| fs_cold | 2.00 | 1.93 | 2.77 | 7.23 | 1.93 | 7.22 | 43.34 | 66.42 | 66.42 | 83% |
| ff_hot | 2.00 | 2.05 | 2.97 | 7.69 | 2.05 | 7.68 | 46.11 | 70.56 | 70.57 | 88% |
| ss_hot | 2.00 | 2.12 | 2.95 | 7.99 | 2.13 | 7.98 | 47.91 | 73.08 | 73.09 | 91% |
| ff_hot_1v98 | 2.00 | 2.13 | 2.98 | 8.05 | 2.15 | 8.04 | 48.25 | 73.60 | 73.61 | 92% |
| ss_hot_1v62 | 2.00 | 2.03 | 2.95 | 7.64 | 2.04 | 7.63 | 45.79 | 70.07 | 70.08 | 88% |
| sf_hot_1v62 | 2.00 | 2.04 | 2.98 | 7.63 | 2.04 | 7.62 | 45.72 | 70.03 | 70.04 | 88% |
| sf_hot_1v98 | 2.00 | 2.12 | 2.98 | 8.00 | 2.13 | 7.99 | 47.95 | 73.17 | 73.18 | 91% |
| fs_hot_1v62 | 2.00 | 2.04 | 2.94 | 7.70 | 2.05 | 7.69 | 46.13 | 70.55 | 70.56 | 88% |
| fs_hot_1v98 | 2.00 | 2.13 | 2.94 | 8.04 | 2.14 | 8.03 | 48.21 | 73.49 | 73.50 | 92% |
| tt_cold | 2.00 | 1.99 | 2.80 | 7.46 | 1.99 | 7.46 | 44.73 | 68.43 | 68.43 | 86% |
| tt_hot | 2.00 | 2.08 | 2.96 | 7.85 | 2.09 | 7.84 | 47.05 | 71.88 | 71.89 | 90% |
<!-- end currents -->

## Linear range

<!-- begin ranges -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| block | corner | balanced | inp alone | inn alone | Gm (uA/V) |
|---|---|---|---|---|---|
| dota_nv | tt | 542 | 517 | 517 | 149.7 |
| dota_nv | ss_cold | 427 | 393 | 393 | 172.9 |
| dota_nv | sf_cold | 421 | 389 | 389 | 174.6 |
| dota_nv | fs_cold | 426 | 381 | 381 | 176.1 |
| dota_nv | ff_hot | 677 | 660 | 660 | 123.6 |
| dota_nv | ss_hot | 687 | 640 | 640 | 125.3 |
| dota_conv | tt | 354 | 344 | 344 | 148.9 |
| dota_conv | ss_cold | 344 | 112 | 112 | 152.0 |
| dota_conv | sf_cold | 376 | 56 | 56 | 128.5 |
| dota_conv | fs_cold | 310 | 240 | 240 | 163.5 |
| dota_conv | ff_hot | 404 | 206 | 206 | 129.1 |
| dota_conv | ss_hot | 423 | 409 | 409 | 128.8 |
<!-- end ranges -->

## Start-up

<!-- begin startup -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | worst departure (%) | device | verdict |
|---|---|---|---|
| tt | 0.000 | xn1.xmj | holds |
| ss_cold | 0.001 | xn1.xmab | holds |
| sf_cold | 0.000 | xn1.xmcout2 | holds |
| fs_cold | 0.000 | xn1.xmla | holds |
| ff_hot | 0.000 | xn1.xmj | holds |
| ss_hot | 0.000 | xn1.xmba | holds |
<!-- end startup -->
