# DO-OTA schematic, operating points and benches

The block dota_nv is drawn in xschem from the sizes file sizing/dota_nv.sizes, and the conventional-pair reference dota_conv beside it. xschem/schematic.tcl types both out, one kit symbol (sky130_fd_pr nfet_01v8 or pfet_01v8) for each unit device and a label on every pin, so the schematic holds the same devices as the sizing study's netlist. Neither block contains an ideal element. The same script writes the testbenches. You regenerate all of them with `make schematics` after a change of sizes, and `make netlists` writes their netlists under build/xschem/, which signoff/dota.toml reads.

| Cell | Contents |
|---|---|
| dota_nv | bias branches from ibias (reference diode, PMOS bias diode, cascode gate diodes vcn and vcp) and the four cells below |
| dota_nv_input | the two NMOS followers with their sinks, the NV cell (M1 and M2 of 2 units, M3 and M4 of 14 units, W 1 um L 1 um) and its two tails of 15 units |
| dota_nrgc | NMOS low-voltage cascode mirror of W 2 um L 1 um units with W 4 um L 0.5 um cascodes, input of 2 units, a regulated output of 12 units (ratio B = 6) and a regulated 1:1 output of 2 units, each with its own PMOS-input amplifier |
| dota_pcas | PMOS low-voltage cascode pull-up of W 4 um L 1 um units with W 8 um L 0.5 um cascodes, input of 2 units and output of 12 units |
| dota_conv_input | the same followers and sinks, one PMOS pair (W 1.37 um L 1 um each) on one tail of 30 units |

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, ground |
| inp, inn | input | differential input around vref = 0.825 V |
| outp, outn | inout | current outputs, held at vref by the circuit around the block |
| ibias | input | 2 uA sunk into the reference diode |

## Reference block

dota_conv keeps the followers, the mirrors, the output stages, the bias and the tail current of dota_nv, so each side carries I_T = 3.75 uA at rest, and replaces the NV cell with one PMOS pair. `make reference` sizes the pair device by bisection on its width at L 1 um until the block's Gm at tt, 27 C is within 0.2% of dota_nv's, and writes sizing/dota_conv.sizes. Each trial width is typed out as a schematic by xschem/schematic.tcl and netlisted by xschem, and the Gm is taken as the gm bench takes it, from an ac run at 1 kHz with the outputs held at vref. The result is W 1.37 um, 149.7 uA/V against dota_nv's 149.6 uA/V (`make reference` on 2026-12-25). The first sizing ran on the sizing study's netlist, whose devices are one instance of nf fingers without the kit symbol's junction and series-resistance parameters. In an ac run at 1 kHz of both netlists at tt on 2026-12-25, the block's Gm at W 1.35 um was 0.6% lower on the netlisted schematic than on the study netlist, against 0.13% for dota_nv, so the reference read 148.7 uA/V in the gm bench against dota_nv's 149.6 uA/V. At this current the pair runs at a gm/Id of about 7 /V, in strong inversion, so its balanced range at tt is close to the NV block's, but its Vsg leaves no headroom at the cold corners. With one input driven it keeps only 56 mVpp at sf, -40 C, where its tail leaves saturation and the block draws 44 uA (tables below). The reference runs as the variant block=conv of signoff/dota.toml, and no row of the specification is about it.

## Benches

| Bench | Circuit | Figures |
|---|---|---|
| dc (xschem/tb_dc_nv.sch) | one block, outputs held at vref by 0 V sources; one transient ramps the differential input from -0.6 V to 0.6 V at 2 mV/us in each drive in turn (balanced, inp alone, inn alone), after a 20 us hold at the ramp's start | range_p_mvpp, range_n_mvpp (balanced), range_p_single_mvpp, range_n_single_mvpp (the worse single drive), idd_ua at rest |
| gm (xschem/tb_gm_nv.sch) | one block with outputs held at vref, and a second with its own supply and bias sources, 0.5 pF on each output and 1 MH back to vref; ac from 100 Hz to 1 GHz | gm_p_us, gm_n_us at 1 kHz, bw_p_mhz, bw_n_mhz where the load capacitor's current falls 3 dB below its 100 kHz value |

The dc bench uses ramps because signoff runs ngspice in the kit's hsa mode, under which every point of a dc sweep of this block restarts from gmin stepping. One ramped transient at a corner takes about 10 s, where three dc sweeps in that mode would take about 100 minutes (3.5 s a point, measured on 50 points at tt). At tt the ramped output currents stay within 5.3 nA of the dc sweep of `make op` (0.012% of the 46 uA full scale), and both give 542 mVpp balanced and 516 mVpp single. The post scripts benches/dc_post.tcl and benches/gm_post.tcl compute the figures with the chord-range finder of the sizing code. gm_n_us is the Gm of outn with the sign of its definition (outn's current falls as the input rises), so an output of the wrong sign reads negative and fails its row. The single-drive figures are held to 300 mVpp by two rows of the project's own, range_p_single and range_n_single.

The ratio-one fault (tests/faults/nv_ratio_one.patch) sets n to 1 in the sizes file, so the wide devices have the narrow devices' two units. signoff's faults check rebuilds the netlists from the patched copy, and both entries are caught by the range rows, with 162.5 mVpp to 242 mVpp balanced at the six corners.

tests/dota-hand.test compares each bench figure kind once with a second calculation at tt, 27 C. Gm (149.6 uA/V) is within 0.4% of A_f B 4 g1 g3 / (g1 + g3) from the operating point's gm of M1 and M3 and the follower's gain (0.986). idd (70.12 uA) equals the sum of the operating point's branch currents. The bandwidth (23.8 MHz) is 20% below the PMOS pull-up input's pole, gm over the gate capacitance on its node (29.9 MHz), the lower of the two mirror-input poles. The balanced range of the post script is within 2.5 mV of the first 5% step found by walking the data point by point.

### Bandwidth

The first schematic used mirror units of W 4 um L 2 um (NMOS) and W 8 um L 2 um (PMOS). Its Gm bandwidth was 5.3 MHz to 6.8 MHz over the six corners (`signoff run signoff/dota.toml` on that schematic), against the specification's 10 MHz. The PMOS pull-up input, with the gates of 14 units of 16 um2 on its node, set a pole near 7.6 MHz, and the NMOS mirror input a second one near 15 MHz. Halving the length of both mirrors' units at the same W/L keeps their gate voltages and cuts their gate area by four. The sizing study was run again with those units (`make sizing`), and it kept every other choice. The block now reaches 21.3 MHz to 25.6 MHz. The cost is 4 mV to 5 mV less margin on the NMOS mirror bottoms at -40 C, and a bottom device of half the length under the unregulated PMOS cascode, whose output resistance the rout bench has still to show (finding C3).

## Study

`make op` runs study/dota.tcl on the two netlists, with ideal sources only in the benches: vdd, vref, the 2 uA bias current drawn from vdd, the input drive, and 0 V sources that hold both outputs at vref. It runs at the six corners of the specification and at eight crossings of its ranges (ff, ss, sf and fs at 125 C and both supplies, and tt at -40 C and 125 C at 1.8 V). Each run has one ngspice thread and its own folder under build/study/runs, and a run whose deck and settings have not changed is not repeated.

The study's runs do not use the kit's hsa mode, which only sets how nf splits W. Every schematic device has nf = 1, so the results are the same (compared at rest and at three points of the dc sweep at tt), and the dc sweeps run about ten times faster.

Every operating point is taken at rest and with +-150 mV of differential input in three drives: balanced, inp alone with inn at vref, and inn alone with inp at vref. The dc sweeps run from -0.6 V to 0.6 V in 2 mV steps in the same three drives, and the 5% chord range of each output comes from the finder of the sizing code. The start-up run ramps vdd from 0 V in 10 us with inputs and outputs at vref and compares every device group's current at 200 us with the operating point at rest.

## Results

The range row is met on the schematic in both drives at every corner. The worst figure is 380 mVpp at fs, -40 C, 1.62 V, with one input driven, against the specification's 300 mVpp. Gm is 149.6 uA/V at tt, 27 C and 123.5 uA/V to 176.0 uA/V over the six corners. The block draws 65.4 uA to 73.6 uA, the most at ff, 125 C, 1.98 V, which is 92% of the specification's 80 uA. The reference current is included. Every branch current is back within 0.001% of its operating point 200 us after the supply ramp at each corner, so no loop keeps a state with zero current. Because the range row is met in both drives, no headroom lever was tried on the schematic. The sizing guide records the six attempts of the sizing study.

Eight margins are under 50 mV. Six come with one input moved by 150 mV at -40 C, 1.62 V. The tail of the pair on the moved input keeps 17 mV of Vsd over its Vsdsat at sf, -40 C, and the follower sink on the falling input keeps 28 mV at fs, -40 C. These are the same limits that the sizing study left 6 mV short of their budgets (finding C1). The range still holds there, but the margins leave little room for mismatch and wiring, so finding C1 stays open for the layout's extracted dc bench. X_in sits at 0.150 V at sf, -40 C and 0.161 V at tt, -40 C rather than the plan's 0.2 V, because the vcn diode is drawn at the kit's minimum width, so the NMOS mirror bottoms keep 37 mV to 48 mV there. Their drain voltages are held equal by the RGC amplifiers (X_out within 4 mV of X_in in the windows table).

The tables below are written by `make op` and `make compare` between their markers, and must not be edited by hand. A margin is Vds - Vdsat (Vsd - Vsdsat for PMOS) in mV, the smallest over the seven points of the three drives, and a bold figure is under 50 mV. The RGC room is the smallest distance from an amplifier's output to its ceiling, the tail node less the driving device's Vsdsat. The lowest and highest output are the output voltages at which the NMOS cascode and the PMOS cascode leave saturation, and the integrator bench needs vref +- 0.24 V between them. The bench table gives outp's figures. outn's agree with them within 0.1 mVpp, 0.1 uA/V and 0.01 MHz at every corner on the schematic.

## Operating margins

<!-- begin margins -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | followers | sinks | nv_pair | tails | mirror_in | amplifiers | out_bottom | out_cascode | copy_bottom | copy_cascode | pullup_in | pullup_bottom | pullup_cascode | bias |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1303 | 98 | 359 | 311 | 65 | 349 | 62 | 553 | 62 | 428 | 113 | 113 | 598 | 417 |
| ss_cold | 1205 | **39** | 378 | 93 | 66 | 161 | 63 | 581 | 63 | 172 | 84 | 82 | 479 | 172 |
| sf_cold | 1161 | 83 | 508 | **17** | **39** | 154 | **37** | 606 | **37** | 168 | 79 | 77 | 483 | 145 |
| fs_cold | 1218 | **28** | 287 | 173 | 58 | 218 | 55 | 590 | 55 | 238 | 88 | 86 | 476 | 233 |
| ff_hot | 1015 | 174 | 314 | 204 | 63 | 235 | 59 | 512 | 59 | 369 | 147 | 145 | 349 | 349 |
| ss_hot | 1406 | 143 | 273 | 556 | 104 | 261 | 100 | 466 | 100 | 650 | 152 | 153 | 696 | 418 |
| ff_hot_1v98 | 1373 | 176 | 315 | 556 | 65 | 293 | 61 | 507 | 61 | 720 | 149 | 150 | 702 | 386 |
| ss_hot_1v62 | 1048 | 140 | 272 | 204 | 101 | 202 | 97 | 471 | 97 | 300 | 150 | 148 | 344 | 310 |
| sf_hot_1v62 | 1003 | 186 | 405 | 124 | 70 | 273 | 67 | 503 | 67 | 301 | 143 | 141 | 352 | 286 |
| sf_hot_1v98 | 1361 | 188 | 406 | 476 | 73 | 352 | 69 | 498 | 69 | 652 | 145 | 146 | 704 | 374 |
| fs_hot_1v62 | 1060 | 129 | 182 | 284 | 90 | 145 | 86 | 483 | 86 | 370 | 153 | 152 | 342 | 373 |
| fs_hot_1v98 | 1418 | 131 | 182 | 636 | 93 | 203 | 89 | 478 | 89 | 721 | 155 | 157 | 694 | 430 |
| tt_cold | 1368 | 56 | 397 | 268 | 50 | 332 | **48** | 596 | **48** | 378 | 85 | 84 | 656 | 363 |
| tt_hot | 1210 | 158 | 294 | 380 | 82 | 250 | 78 | 490 | 78 | 511 | 149 | 149 | 523 | 402 |
<!-- end margins -->

## Marked margins

<!-- begin marked -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| group | corner | device | point | margin (mV) |
|---|---|---|---|---|
| sinks | ss_cold | xcell.xmsn | inn alone, moved by -150 mV | **39** |
| tails | sf_cold | xcell.xmtb | inp alone, moved by +150 mV | **17** |
| mirror_in | sf_cold | xn2.xmi | inn alone, moved by -150 mV | **39** |
| out_bottom | sf_cold | xn2.xmoout | inn alone, moved by -150 mV | **37** |
| copy_bottom | sf_cold | xn2.xmoout2 | inn alone, moved by -150 mV | **37** |
| sinks | fs_cold | xcell.xmsn | inn alone, moved by -150 mV | **28** |
| out_bottom | tt_cold | xn2.xmoout | balanced, +150 mV differential | **48** |
| copy_bottom | tt_cold | xn2.xmoout2 | balanced, +150 mV differential | **48** |
<!-- end marked -->

## Windows

<!-- begin windows -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | X_in (V) | X_out (V) | RGC gate (V) | RGC room (mV) | lowest output (V) | highest output (V) | vref +- 0.24 V |
|---|---|---|---|---|---|---|---|
| tt | 0.196 | 0.193 | 0.848 | 349 | 0.272 | 1.423 | holds |
| ss_cold | 0.176 | 0.174 | 0.891 | 368 | 0.244 | 1.305 | holds |
| sf_cold | 0.150 | 0.148 | 0.808 | 457 | 0.219 | 1.308 | holds |
| fs_cold | 0.168 | 0.165 | 0.894 | 310 | 0.235 | 1.301 | holds |
| ff_hot | 0.220 | 0.217 | 0.794 | 235 | 0.313 | 1.175 | holds |
| ss_hot | 0.266 | 0.262 | 0.889 | 261 | 0.359 | 1.522 | holds |
| ff_hot_1v98 | 0.225 | 0.221 | 0.802 | 293 | 0.318 | 1.527 | holds |
| ss_hot_1v62 | 0.261 | 0.256 | 0.880 | 202 | 0.354 | 1.169 | holds |
| sf_hot_1v62 | 0.229 | 0.226 | 0.791 | 293 | 0.322 | 1.177 | holds |
| sf_hot_1v98 | 0.234 | 0.230 | 0.800 | 353 | 0.327 | 1.529 | holds |
| fs_hot_1v62 | 0.249 | 0.245 | 0.879 | 145 | 0.342 | 1.167 | holds |
| fs_hot_1v98 | 0.254 | 0.250 | 0.888 | 203 | 0.347 | 1.520 | holds |
| tt_cold | 0.161 | 0.159 | 0.856 | 413 | 0.229 | 1.481 | holds |
| tt_hot | 0.242 | 0.238 | 0.839 | 250 | 0.335 | 1.348 | holds |
<!-- end windows -->

## Currents

<!-- begin currents -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | reference | bias | followers | tails | RGC amplifiers | copies | outputs | sum (uA) | supply (uA) | of 80 uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 2.04 | 2.88 | 7.65 | 2.04 | 7.64 | 45.86 | 70.12 | 70.12 | 88% |
| ss_cold | 2.00 | 1.92 | 2.78 | 7.14 | 1.90 | 7.14 | 42.80 | 65.68 | 65.68 | 82% |
| sf_cold | 2.00 | 1.92 | 2.83 | 7.10 | 1.91 | 7.09 | 42.54 | 65.40 | 65.40 | 82% |
| fs_cold | 2.00 | 1.93 | 2.77 | 7.23 | 1.93 | 7.22 | 43.31 | 66.39 | 66.39 | 83% |
| ff_hot | 2.00 | 2.05 | 2.97 | 7.69 | 2.05 | 7.68 | 46.08 | 70.53 | 70.54 | 88% |
| ss_hot | 2.00 | 2.12 | 2.95 | 7.99 | 2.13 | 7.98 | 47.89 | 73.06 | 73.06 | 91% |
| ff_hot_1v98 | 2.00 | 2.13 | 2.98 | 8.05 | 2.15 | 8.04 | 48.23 | 73.57 | 73.58 | 92% |
| ss_hot_1v62 | 2.00 | 2.03 | 2.95 | 7.64 | 2.04 | 7.63 | 45.76 | 70.05 | 70.05 | 88% |
| sf_hot_1v62 | 2.00 | 2.04 | 2.98 | 7.63 | 2.04 | 7.62 | 45.70 | 70.00 | 70.01 | 88% |
| sf_hot_1v98 | 2.00 | 2.12 | 2.98 | 8.00 | 2.13 | 7.99 | 47.92 | 73.15 | 73.15 | 91% |
| fs_hot_1v62 | 2.00 | 2.04 | 2.94 | 7.70 | 2.05 | 7.69 | 46.11 | 70.53 | 70.53 | 88% |
| fs_hot_1v98 | 2.00 | 2.13 | 2.94 | 8.04 | 2.14 | 8.03 | 48.19 | 73.47 | 73.48 | 92% |
| tt_cold | 2.00 | 1.99 | 2.80 | 7.46 | 1.99 | 7.45 | 44.71 | 68.41 | 68.41 | 86% |
| tt_hot | 2.00 | 2.08 | 2.96 | 7.85 | 2.09 | 7.84 | 47.03 | 71.85 | 71.86 | 90% |
<!-- end currents -->

## Systematic offset

At zero input, with both outputs held at vref, each output of dota_nv leaves a few nA: -2.0 nA at tt, 27 C, and from -8.9 nA (sf, -40 C, 1.62 V) to +3.9 nA (fs, 125 C, 1.98 V) over the corners and crossings. Referred to the input as -I / Gm, the differential input that brings the current to zero, that is 13.3 uV at tt and at most 51.0 uV (sf, -40 C). The two outputs are mirror images, so outn's figure has the opposite sign. The table below is written by `make op` from the rest point of each run, with Gm from an ac run at 1 kHz on the same point.

The current is the difference between the NMOS pull-down and the PMOS pull-up of each output. The pull-down, the regulated mirror's first output, runs 0.12% to 0.15% under B times its input, because its RGC amplifier holds X_out 2.2 mV to 4.1 mV under X_in (its own systematic offset), and the short mirror bottoms (gds/Id about 0.45 /V at tt) turn that into current. The 1:1 copy that feeds the pull-up has its own amplifier and the same error within 0.003%, so the two cancel. What remains is the copy error of the unregulated PMOS pull-up mirror, -0.039% to +0.015%, set by the difference between the Vsd of its output bottom and of its input diode, -2.3 mV at sf, -40 C to +1.7 mV at fs, 125 C, 1.98 V. At 125 C about 0.5 nA more comes from junction leakage on the output node. These figures come from the operating points of the same `make op` runs, read device by device at tt, at the four cold corners and at five of the hot ones.

tests/dota.test compares the input-referred value at tt with a second simulation, the zero crossing of the output current in a dc sweep of +-10 mV in 2 mV steps: 13.34 uV from the rest point and 13.34 uV from the sweep, for both outputs. An earlier note read up to 0.51 uA of rest current, about 3.4 mV at the input, from the block runs of the sizing study's last pass before the mirror units were halved. The sizing study's netlist with today's sizes gives -2.0 nA at tt, as the schematic does.

<!-- begin offset -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | outp at rest (nA) | outp Gm (uA/V) | outp input-referred (uV) | outn at rest (nA) | outn Gm (uA/V) | outn input-referred (uV) |
|---|---|---|---|---|---|---|
| tt | -2.00 | 149.6 | 13.3 | -2.00 | -149.6 | -13.3 |
| ss_cold | -7.31 | 172.7 | 42.3 | -7.31 | -172.7 | -42.3 |
| sf_cold | -8.89 | 174.4 | 51.0 | -8.89 | -174.4 | -51.0 |
| fs_cold | -6.75 | 176.0 | 38.4 | -6.75 | -176.0 | -38.4 |
| ff_hot | -2.61 | 123.5 | 21.1 | -2.61 | -123.5 | -21.1 |
| ss_hot | 2.75 | 125.1 | -22.0 | 2.75 | -125.1 | 22.0 |
| ff_hot_1v98 | 3.79 | 128.1 | -29.6 | 3.79 | -128.1 | 29.6 |
| ss_hot_1v62 | -2.65 | 120.6 | 22.0 | -2.65 | -120.6 | -22.0 |
| sf_hot_1v62 | -3.42 | 121.7 | 28.1 | -3.42 | -121.7 | -28.1 |
| sf_hot_1v98 | 2.56 | 126.4 | -20.3 | 2.56 | -126.4 | 20.3 |
| fs_hot_1v62 | -1.88 | 122.3 | 15.4 | -1.88 | -122.3 | -15.4 |
| fs_hot_1v98 | 3.93 | 126.8 | -31.0 | 3.93 | -126.8 | 31.0 |
| tt_cold | -4.17 | 180.5 | 23.1 | -4.17 | -180.5 | -23.1 |
| tt_hot | 0.47 | 124.4 | -3.8 | 0.47 | -124.4 | 3.8 |
<!-- end offset -->

## Linear range

<!-- begin ranges -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| block | corner | balanced | inp alone | inn alone | Gm (uA/V) |
|---|---|---|---|---|---|
| dota_nv | tt | 542 | 516 | 516 | 149.6 |
| dota_nv | ss_cold | 426 | 393 | 393 | 172.7 |
| dota_nv | sf_cold | 420 | 389 | 389 | 174.4 |
| dota_nv | fs_cold | 426 | 380 | 380 | 176.0 |
| dota_nv | ff_hot | 677 | 660 | 660 | 123.5 |
| dota_nv | ss_hot | 687 | 639 | 639 | 125.1 |
| dota_conv | tt | 352 | 342 | 342 | 149.7 |
| dota_conv | ss_cold | 340 | 112 | 112 | 153.0 |
| dota_conv | sf_cold | 373 | 56 | 56 | 129.5 |
| dota_conv | fs_cold | 307 | 241 | 241 | 164.3 |
| dota_conv | ff_hot | 400 | 207 | 207 | 129.9 |
| dota_conv | ss_hot | 419 | 404 | 404 | 129.6 |
<!-- end ranges -->

## Benches

<!-- begin compare -->
Made by `make compare` on 2026-12-25, which runs `signoff sim signoff/dota.toml dc` and `gm` with --schematic on both blocks (-D block=conv for the reference).

| corner | Gm nv (uA/V) | Gm conv | range nv (mVpp) | range conv | single nv (mVpp) | single conv | idd nv (uA) | idd conv | bandwidth nv (MHz) | bandwidth conv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 149.6 | 149.7 | 541.5 | 351.6 | 516.3 | 341.7 | 70.1 | 69.5 | 23.8 | 24.5 |
| ss_cold | 172.6 | 152.9 | 427.4 | 340.5 | 393.7 | 112.7 | 65.7 | 59.7 | 25.1 | 24.2 |
| sf_cold | 174.4 | 129.5 | 420.4 | 373.0 | 389.1 | 55.9 | 65.4 | 44.6 | 25.6 | 19.6 |
| fs_cold | 175.9 | 164.3 | 426.3 | 307.3 | 380.3 | 240.6 | 66.4 | 65.1 | 24.5 | 25.4 |
| ff_hot | 123.7 | 130.0 | 676.5 | 399.6 | 659.6 | 208.1 | 70.5 | 67.8 | 21.4 | 21.6 |
| ss_hot | 124.8 | 129.5 | 687.9 | 418.9 | 638.6 | 404.6 | 73.1 | 72.7 | 21.3 | 22.1 |
<!-- end compare -->

## Start-up

<!-- begin startup -->
Made by `make op` on 2026-12-25 from the netlists of xschem/dota_nv.sch and dota_conv.sch.

| corner | worst departure (%) | device | verdict |
|---|---|---|---|
| tt | 0.000 | xn1.xmaa | holds |
| ss_cold | 0.001 | xn1.xmka | holds |
| sf_cold | 0.001 | xn1.xmaa | holds |
| fs_cold | 0.001 | xn1.xmaa | holds |
| ff_hot | 0.000 | xn1.xmlb | holds |
| ss_hot | 0.000 | xn1.xmj | holds |
<!-- end startup -->
