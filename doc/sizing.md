# Sizing of the DO-OTA

The block's sizes come from sizing/study.tcl, which you run with `make sizing` (`make sizing SIZING_JOBS=8` on a larger machine). It sweeps the kit's devices in ngspice, chooses the Nedungadi-Visvanathan (NV) ratio n, the unit device, the tail current I_T, the mirror ratio B, the follower, the bias devices, the n-well connection and vref, checks the headroom and the current budget at every corner, and writes sizing/dota_nv.sizes, which the schematic and the layout both read. The tables below between the `begin` and `end` markers are written by the same run and must not be edited by hand. Every ngspice run has one thread and its own folder under build/sizing/runs, and a run whose deck has not changed since it last ended is not repeated.

The study works on a netlist of its own (sizing/block.tcl), with each group of unit devices written as one device with fingers. The schematic draws the same block with one instance a unit.

## Result

The chosen cell has n = 7, a unit of W 1 um L 1 um, I_T = 3.75 uA, B = 6, vref = 0.825 V and each pair's n-well on its tail. Its worst range is 352 mVpp with one input driven and 381 mVpp balanced, both at fs, -40 C, 1.62 V, against the specification's 300 mVpp. The cell's ngspice Gm times B gives 150 uA/V at tt, 27 C. The block's study netlist draws at most 73.0 uA, at ss, 125 C, 1.98 V, against 80 uA.

Two budgets are not met. At the single drive's extremes the follower sink keeps 74 mV (fs, -40 C) against the plan's 80 mV, and the tail keeps 96 mV of Vsd (sf, -40 C) against 100 mV, after the six attempts of the headroom table. The levers that close the gap (a lower I_T with a larger B, a shorter or wider unit) cost the range more than 300 mVpp allows. Both stay open for the schematic's operating points and dc bench, under finding C1. The pull-up's bottom device keeps 0.30 V at ff, 125 C and 0.20 V at fs, -40 C, against the 0.4 V that finding C3 asked for its Rout, and the pull-up cascode's length (2 um, step 7) carries the output resistance instead. Its worst Rout, 174 MOhm on the study netlist, meets the specification's 100 MOhm but not the study's own target of 200 MOhm, which no length reaches while the Gm bandwidth keeps 12.5 MHz.

## Choices

The study prints each choice with its reason as it makes it:

<!-- begin notes -->
Made by `make sizing` on 2026-12-25.

- n = 7 and unit W 1 um L 1 um: worst range 347 mVpp over both drives, the widest unit that keeps 330 mVpp
- Gm step, before the headroom levers: B = 5 and I_T = 4.75 uA: predicted Gm 145.7 uA/V at tt, 27 C, design total 75.5 uA; the smallest B that meets both
- cell Gm at tt, 27 C: 29.1 uA/V from gm/Id 14.8 /V, 30.4 uA/V from ngspice
- follower: 4 units of W 5 um L 1 um at 1.50 uA, gm/Id 22.9 /V against a ceiling of 28.5 /V at tt, 27 C
- RGC amplifier input pair: L 2 um, the shortest whose ceiling clears the cascode gate by 50 mV at the hot corners (worst 99 mV)
- vcn diode: W 0.42 um L 8 um, sized for Vgs 0.832 V at tt, 27 C and X_in of 0.2 V, drawn at the kit's 0.42 um minimum, which sets a lower Vgs
- vcp diode: W 0.89 um L 8 um, Vsg 1.257 V at ff, 125 C for 0.4 V on the pull-up's bottom device
- n-wells on tail: the wide devices' Vsg at sf, -40 C, 1.62 V is 1.188 V with the wells on vdd and 1.158 V on the tails
- headroom: no attempt holds every budget; the levers kept up to 'lower-current tails: B up one, I_T down by B / (B + 1), n chosen again' leave the input stage 6 mV short of its tightest budget at vref 0.825 V, while the range holds in both drives
- even counts: NV tails 15 and follower sinks 3 units; an odd count cannot share one exact centroid, so the bias unit is halved (PMOS W 1.25 um L 2 um, NMOS W 2.5 um L 2 um) and every count of a halved type doubled (tails 30, sinks 6, reference 8, feed 4, PMOS diode 8, vcn 4, vcp 2, RGC amplifier tails 4), each branch at its current and density
- chosen: n = 7, unit W 1 um L 1 um, I_T = 3.75 uA, B = 6, vref = 0.825 V, n-wells on tail, design total 69.00 uA
- pull-up cascode: W 32 um L 2 um at the same W/L, no length that keeps 12.5 MHz of bandwidth reaches 200.0 MOhm; the one whose worst Rout over the rout points is largest (174 MOhm), vcp diode W 0.7 um
- pull-up input cascode: W 12.28 um L 1 um, the shortest kit length whose Vsg, matched at tt, stays within 6.7 mV of the output cascode's at every corner
- out2 compensation: 2 units of the cascode's size on out2's amplifier output, the fewest whose worst phase margin over every loop and corner, with and without 50 fF on each regulated node, is at least 60.0 degrees (65.1 degrees)
- y(x): the ngspice cell at tt, 27 C gives an effective Vb of 131.7 mV, from its slope at 0 V
- plot written to doc/nv_transfer.png
- Gm at tt, 27 C from the cell and B: 150.5 uA/V
<!-- end notes -->

## The NV transfer

The cell has two source-coupled PMOS pairs. Pair A holds a narrow device M1 (k) on the shifted inp and a wide device M3 (n k) on the shifted inn, pair B a wide M4 on inp and a narrow M2 on inn, and each pair has its own tail I_T. Side 1 collects the drains of M1 and M4, side 2 those of M2 and M3.

In the source paper's equations 10 to 14, I is the current of the narrow device at balance, I = I_T / (n + 1), and Vb = sqrt(I / k) is that device's overdrive at balance. With x = v / Vb, y is the change of one side's current in units of I, y = (I_side1 - I_side2) / (2 I) in the paper's NMOS sense. Full switching puts both tails on one side, so y reaches I_T / I = n + 1, which equation 14 states.

Equation 13 as printed carries alpha on its root term. With alpha the transfer jumps at both region edges: at x = sqrt((n + 1) / n) equation 12 gives 4n / (n + 1) and equation 13 gives 6n / (n + 1). The square law gives alpha / 2 there, which is continuous with equation 12 at the first edge and reaches n + 1 at the second. sizing/nv.tcl uses alpha / 2, and tests/nv.test checks it against a direct square-law solution of the four devices (nv::sides) in every region.

The ngspice comparison drives the bare cell (ideal tails, drains held at 0.6 V, gates around 0.3 V, wells as chosen) at tt, 27 C, with the chosen n and unit. A real device in moderate inversion has no single k, so the comparison takes the Vb at which the cell's slope at 0 V equals alpha. For the PMOS cell side 2 rises with v, so the plot and the table use y = (I_side2 - I_side1) / (2 I). The comparison is reported only, because the equations are square-law. In the kit's models the cell rises above the square-law curve from x of about 0.7, because its gm grows with |v| in moderate inversion, and it saturates more softly near full switching.

![y(x) of equations 12 to 14 against the ngspice cell](nv_transfer.png)

<!-- begin compare -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/bare.

| x | y, equations 12 to 14 | y, ngspice | Difference |
|---|---|---|---|
| 0.24 | 0.848 | 0.853 | +0.6% |
| 0.50 | 1.730 | 1.772 | +2.4% |
| 0.74 | 2.525 | 2.655 | +5.2% |
| 1.00 | 3.310 | 3.602 | +8.8% |
| 1.50 | 4.767 | 5.349 | +12.2% |
| 2.00 | 6.264 | 6.701 | +7.0% |
| 2.51 | 7.576 | 7.478 | -1.3% |
| 3.01 | 8.000 | 7.819 | -2.3% |
| 3.49 | 8.000 | 7.944 | -0.7% |
| 3.99 | 8.000 | 7.987 | -0.2% |
<!-- end compare -->

## Devices of the kit

Each device is swept with |Vds| = 0.5 V and its body on its source, at W 2 um and L of 0.5, 1, 2, 4 and 8 um. The table gives gm/Id (1/V) at L 1 um against Id L / W, for pfet_01v8 (p) and nfet_01v8 (n) at the six corners. In this kit's model library the first letter of a corner's name is the PMOS, so sf is the slow PMOS.

<!-- begin gmid -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/kit_*.

| Id L / W (A) | p tt | p ss_cold | p sf_cold | p fs_cold | p ff_hot | p ss_hot | n tt | n ss_cold | n sf_cold | n fs_cold | n ff_hot | n ss_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1e-08 | 17.5 | 21.5 | 21.5 | 21.5 | 16.1 | 16.0 | 25.5 | 30.8 | 30.8 | 30.8 | 19.8 | 19.8 |
| 3e-08 | 17.5 | 22.1 | 22.1 | 22.1 | 14.8 | 14.7 | 24.2 | 28.3 | 28.3 | 28.4 | 19.1 | 19.1 |
| 1e-07 | 17.0 | 21.2 | 21.3 | 21.3 | 13.8 | 13.7 | 22.5 | 25.7 | 25.7 | 25.8 | 18.2 | 18.2 |
| 3e-07 | 14.7 | 17.6 | 17.7 | 17.7 | 12.1 | 12.0 | 20.4 | 23.2 | 23.2 | 23.2 | 16.9 | 16.8 |
| 1e-06 | 10.3 | 11.7 | 11.9 | 11.9 | 8.9 | 8.7 | 16.4 | 18.9 | 19.0 | 19.0 | 14.0 | 13.7 |
| 3e-06 | 6.3 | 7.0 | 7.1 | 7.2 | 5.6 | 5.4 | 11.6 | 13.5 | 13.7 | 13.7 | 9.9 | 9.6 |
<!-- end gmid -->

## n and the unit device

For each unit width and n from 5 to 8, the cell with its followers, its tail devices and NMOS diode loads of the mirror's input size is swept from -0.6 V to 0.6 V at each process at -40 C, 27 C and 125 C and 1.62 V, and at the tt (1.8 V) and ss, 125 C (1.98 V) corners. The range is the specification's 5% chord range, found by sizing/chord.tcl, in three drives: balanced, inp alone and inn alone with the other input at vref. The table gives the worst balanced and the worst single-input range over those corners. For each width the study keeps the n with the largest worst range, and it takes the widest unit whose range keeps 10% above 300 mVpp, because a wider unit gives more Gm for the current.

<!-- begin grid -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/grid_*.

| Unit W (um) | n | Balanced (mVpp) | Single (mVpp) | Cell Gm / I_T at tt (1/V) |
|---|---|---|---|---|
| 1 | 5 | 211 | 206 | 7.93 |
| 1 | 6 | 289 | 274 | 7.21 |
| 1 | 7 | 382 | 347 | 6.60 |
| 1 | 8 | 200 | 192 | 6.08 |
| 1.5 | 5 | 219 | 214 | 8.63 |
| 1.5 | 6 | 303 | 291 | 7.79 |
| 1.5 | 7 | 244 | 243 | 7.08 |
| 1.5 | 8 | 154 | 152 | 6.48 |
| 2 | 5 | 224 | 220 | 9.04 |
| 2 | 6 | 307 | 297 | 8.12 |
| 2 | 7 | 190 | 188 | 7.35 |
| 2 | 8 | 131 | 131 | 6.71 |
<!-- end grid -->

## Tail current and mirror ratio

The block's Gm is A_f B 4n / (n + 1)^2 I_T gm/Id (finding R1), with A_f = 0.95 and gm/Id of the narrow device at its density at balance, at tt, 27 C. The study takes the smallest B for which some I_T gives Gm within 5% of 150 uA/V while the design total stays under 95% of 80 uA, because a larger B loads the mirror's input node with more gate area and lowers its pole. The cell's ngspice Gm then checks the prediction. Where the ngspice Gm is more than 2.5% off 150 uA/V, the prediction is scaled to ngspice and B and I_T are chosen again.

<!-- begin gm -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/kit_tt.

| Prediction | B | I_T (uA) | Gm at tt (uA/V) | Design total (uA) |
|---|---|---|---|---|
| gm/Id | 5 | 4.75 | 145.7 | 75.5 |
| gm/Id | 6 | 4.00 | 152.1 | 73.0 |
| gm/Id | 6 | 3.75 | 144.2 | 69.0 |
| gm/Id | 7 | 3.25 | 149.2 | 67.5 |
<!-- end gm -->

<!-- begin gm_check -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/kit_tt and gmcheck_tt.

| Narrow device Id L / W (A) | gm/Id (1/V) | Cell Gm from gm/Id (uA/V) | Cell Gm from ngspice (uA/V) | Difference |
|---|---|---|---|---|
| 2.97e-07 | 14.8 | 29.1 | 30.4 | -4.1% |
<!-- end gm_check -->

## Follower, RGC amplifier and cascode gates

The follower runs at 1.5 uA, the plan's share, and is as wide as it must be for gm/Id of 80% of the NMOS ceiling at tt, 27 C. The RGC amplifier's output can rise to about X_in + Vsg of its input pair - 4 UT (finding R7), and it must reach X_out + Vgs of the output cascode. The study takes the shortest input pair whose ceiling clears that by 50 mV at ff, ss, fs and sf, 125 C, from the single-device sweeps.

<!-- begin ceiling -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/kit_ff_hot, kit_ss_hot, kit_fs_hot and kit_sf_hot.

| Pair L (um) | Corner | Pair Vsg (V) | Cascode Vgs (V) | Ceiling margin (mV) |
|---|---|---|---|---|
| 1 | ff_hot | 0.798 | 0.550 | 111 |
| 1 | ss_hot | 0.827 | 0.590 | 99 |
| 1 | fs_hot | 0.766 | 0.605 | 24 |
| 1 | sf_hot | 0.859 | 0.536 | 186 |
| 2 | ff_hot | 0.871 | 0.550 | 184 |
| 2 | ss_hot | 0.897 | 0.590 | 169 |
| 2 | fs_hot | 0.841 | 0.605 | 99 |
| 2 | sf_hot | 0.927 | 0.536 | 254 |
<!-- end ceiling -->

The NMOS cascode gate vcn comes from a long diode that sits at the cascode's Vgs plus 0.2 V at tt, 27 C, and the PMOS cascode gate vcp from a long PMOS diode that leaves 0.35 V on the pull-up's bottom device, following finding C3. Where the diode's width comes out below the kit's 0.42 um, it is drawn at 0.42 um and X_in is read from the operating-point table.

## n-wells

Each pair's n-well can sit on its own tail node, which removes the body effect from the NV devices' Vsg. The table compares the wide devices' Vsg and the tail's Vsd at sf, -40 C, 1.62 V, at rest.

<!-- begin wells -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/well_*.

| n-wells on | Wide device Vsg (V) | Tail Vsd (V) |
|---|---|---|
| vdd | 1.188 | 0.133 |
| tail | 1.158 | 0.163 |
<!-- end wells -->

## Headroom and vref

The single drive is the hard case: with inp alone at vref + 150 mV, the tail of pair B rises with its wide device and its Vsd shrinks, and with inp at vref - 150 mV the follower's sink is left with the least Vds. sf (slow PMOS, fast NMOS) pushes the tail and fs the sink, in opposite directions, so vref trades one for the other. The budgets are the plan's: follower sink Vds of 0.08 V (0.05 V where the sink holds its current within 5% at the extreme), tail Vsd of 0.1 V, NV Vds over Vdsat of 0.05 V, and NV Vsg of 1.2 V at rest.

Each attempt scans vref from 0.78 V to 0.92 V in 5 mV steps at the six corners with inp alone at -150 mV, 0 V and +150 mV on the block's netlist, keeps the vref that gives the sink and the tail the largest smallest margin, and then measures the range in the three drives at the six corners. The levers are taken one after another, each on top of the levers kept before it, until an attempt holds every budget and 300 mVpp in both drives. A lever that does not raise the sink and tail margin, or that loses the range, is undone before the next.

<!-- begin attempts -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/attempt*.

| # | Attempt | Lever | vref (V) | Sink Vds (mV) | Sink budget (mV) | Tail Vsd (mV) | NV Vds - Vdsat (mV) | NV Vsg at rest (mV) | Tightest margin (mV) | Balanced (mVpp) | Single (mVpp) | Design total (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | baseline | kept | 0.820 | 69 | 80 | 87 | 256 | 1158 | -13 | 382 | 338 | 75.5 |
| 2 | sinks in deep weak inversion: NMOS bias unit four times as wide | undone | 0.820 | 69 | 80 | 87 | 255 | 1158 | -13 | 383 | 346 | 75.5 |
| 3 | lower-current tails: B up one, I_T down by B / (B + 1), n chosen again | kept | 0.825 | 74 | 80 | 96 | 271 | 1146 | -6 | 381 | 351 | 69.0 |
| 4 | lower-current tails again: B up one more, n chosen again | undone | 0.830 | 79 | 80 | 102 | 288 | 1141 | -1 | 296 | 287 | 63.0 |
| 5 | NV unit at half the length, same W / L, n chosen again | undone | 0.855 | 103 | 80 | 120 | 239 | 1087 | +20 | 240 | 234 | 69.0 |
| 6 | NV unit 1.5 times as wide, n chosen again | undone | 0.830 | 79 | 80 | 95 | 299 | 1151 | -5 | 303 | 295 | 69.0 |
<!-- end attempts -->

### Even unit counts

The layout matches each pair of groups that share one centroid, the two NV tails and the two follower sinks, and an odd count cannot put two groups on one exact centroid. This step therefore looks at the matched counts after the headroom levers, because the ratio lever scales the tail count. Where a type's matched count is odd, it halves that type's bias unit and doubles every count of the type, so each branch keeps its current at the same current density. With 15 tail units and 3 sink units both types are split: the PMOS unit becomes W 1.25 um L 2 um (tails 30 + 30, PMOS bias diode 8, vcn feed 4, RGC amplifier tails 4) and the NMOS unit W 2.5 um L 2 um (sinks 6 + 6, reference 8, feed 4, vcp feed 2). The step refuses a unit that would fall under the kit's 0.42 um or off the 10 nm grid, and the study stops if any design current moves. The pull-up cascode and the loop compensation below are chosen after it, on the even sizes.

## Pull-up cascode

The pull-up of each output is a PMOS low-voltage cascode, and it sets the output resistance, because the NMOS regulated cascode of the pull-down is ten times higher. The step chooses the output cascode's length at the W/L of the first design (16), from ac runs of the block's netlist at tt and at both supplies and both temperature ends of every process, with 1 V at 10 Hz on each output in turn and both halves of the output measured apart. It keeps only lengths whose Gm bandwidth into 0.5 pF stays at 12.5 MHz or more at the six corners, and among them takes the shortest whose worst Rout reaches 200 MOhm, twice the specification's 100 MOhm. No length does. L 4 um reaches 259 MOhm but leaves 7.5 MHz in the step's gm runs. The pole was taken to be the cascode's gate capacitance at its source, X_out, but a later review found no such pole in a pull-up of its own sizing, so the cause is not isolated (finding E6 of the design review). The step therefore takes L 2 um, W 32 um, with 174 MOhm at its worst point (ff, -40 C, 1.62 V) and 16.3 MHz at its worst corner. The vcp diode is sized again for the chosen cascode by the rule of step 4.

The input branch's cascode carries the same current a unit and must match the output cascode's Vsg, or X_in and X_out part and the copy errs. At the output cascode's own size its gate area at X_in puts a pole under the unity gain of the mirror input's local loop (the input node drives the bottom devices, whose drain X_in drives the input cascode back into the input node). With a 4 um input cascode that loop oscillated, with 60 uA to 130 uA peak to peak on the outputs in a transient at every corner, while the ac runs still gave a finite Rout. The input cascode is therefore drawn at the shortest kit length whose width, matched at tt from the single-device sweeps, keeps its Vsg within 10 mV of the output cascode's at every corner: L 1 um, W 12.28 um, within 6.7 mV.

<!-- begin pullup -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/pullup_*.

| Cascode L (um) | Cascode W (um) | Input cascode W / L (um) | vcp diode W (um) | Worst Rout (MOhm) | At | Worst pull-up half (MOhm) | Worst Gm bandwidth (MHz) | At |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 8 | 8 / 0.5 | 0.97 | 36 | ss_1v98_-40 outp | 37 | 21.9 | ff_hot |
| 1 | 16 | 16 / 1 | 0.76 | 91 | ff_1v62_-40 outp | 102 | 23.0 | ff_hot |
| 2 | 32 | 12.28 / 1 | 0.7 | 174 | ff_1v62_-40 outp | 222 | 16.3 | ff_hot |
| 4 | 64 | 11.38 / 1 | 0.69 | 259 | ff_1v62_-40 outp | 369 | 7.5 | ff_hot |
<!-- end pullup -->

## Loop compensation

The 1:1 copy's RGC amplifier has the size of the output's but drives a cascode B times smaller, so its loop crosses over at about three times the frequency and loses phase margin to the pole at X_out2 (finding D1). The step adds gate capacitance on that amplifier's output, in units of the cascode's device with drain, source and body on ground. It runs the loop-gain deck of sizing/loop.tcl on the study netlist at the six corners, without an allowance and with 50 fF on each regulated node, which is the case that costs margin, and takes the fewest units whose worst margin over the four loops reaches 60 degrees, 15 degrees above the 45 degrees that the DO-OTA guide requires.

<!-- begin loops -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/loop_*.

| Capacitor units | Worst phase margin (degrees) | At | Its unity-gain frequency (MHz) |
|---|---|---|---|
| 0 | 28.5 | n1.out2, regulated, fs_cold | 37.9 |
| 1 | 54.6 | n1.out2, regulated, fs_cold | 19.4 |
| 2 | 65.1 | n1.out2, regulated, fs_cold | 13.1 |
| 3 | 69.2 | n1.out, regulated, ss_cold | 10.9 |
| 4 | 69.2 | n1.out, regulated, ss_cold | 10.9 |
| 6 | 69.2 | n1.out, regulated, ss_cold | 10.9 |
| 8 | 69.2 | n1.out, regulated, ss_cold | 10.9 |
<!-- end loops -->

## Operating point and budgets

The block's netlist at rest, inputs at vref and outputs held at vref, at the six corners and at fs and sf, 125 C, 1.62 V. Voltages are in volts. Output low is X_out plus the output cascode's Vdsat, output high is VDD less the pull-up's bottom Vsd and its cascode's Vsdsat, and the output swing that the integrator bench needs is 0.56 V to 1.04 V. The copy node is where the 1:1 copy drains into the pull-up's input diode (finding D2).

<!-- begin stacks -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/block_*.

| Corner | Follower out | Sink Vds | Tail Vsd | NV Vsg | NV drain | X_in | Copy node - X_in | RGC amp out | RGC amp ceiling | Pull-up bottom Vsd | Output low | Output high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.303 | 0.303 | 0.509 | 0.987 | 0.661 | 0.196 | 0.510 | 0.849 | 1.213 | 0.253 | 0.254 | 1.473 |
| ss_cold | 0.231 | 0.231 | 0.274 | 1.114 | 0.716 | 0.177 | 0.240 | 0.890 | 1.274 | 0.210 | 0.222 | 1.350 |
| sf_cold | 0.274 | 0.274 | 0.200 | 1.146 | 0.670 | 0.148 | 0.237 | 0.808 | 1.279 | 0.215 | 0.192 | 1.344 |
| fs_cold | 0.220 | 0.220 | 0.341 | 1.058 | 0.727 | 0.171 | 0.302 | 0.896 | 1.227 | 0.197 | 0.215 | 1.363 |
| ff_hot | 0.396 | 0.396 | 0.421 | 0.803 | 0.595 | 0.221 | 0.468 | 0.795 | 1.047 | 0.297 | 0.296 | 1.233 |
| ss_hot | 0.367 | 0.367 | 0.781 | 0.832 | 0.632 | 0.266 | 0.752 | 0.888 | 1.161 | 0.319 | 0.344 | 1.570 |
| fs_hot | 0.353 | 0.353 | 0.495 | 0.772 | 0.640 | 0.252 | 0.468 | 0.880 | 1.045 | 0.297 | 0.328 | 1.234 |
| sf_hot | 0.408 | 0.408 | 0.353 | 0.859 | 0.583 | 0.227 | 0.404 | 0.791 | 1.095 | 0.313 | 0.303 | 1.216 |
<!-- end stacks -->

Branch currents in uA, drawn from vdd, against the specification's 80 uA. The design row is the hand sum of unit counts times unit currents (sizes::budget). The supply column is ngspice's current from vdd, the bias reference included, and it must equal the sum of the branches.

<!-- begin branches -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/block_*.

| Corner | Reference | Bias | Followers | Tails | RGC amplifiers | 1:1 copies | Outputs | Sum of branches | Supply (ngspice) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.00 | 2.04 | 2.88 | 7.68 | 2.05 | 7.67 | 45.99 | 70.31 | 70.31 |
| ss_cold | 2.00 | 1.91 | 2.78 | 7.19 | 1.90 | 7.18 | 43.21 | 66.16 | 66.16 |
| sf_cold | 2.00 | 1.95 | 2.84 | 7.33 | 1.91 | 7.32 | 44.58 | 67.92 | 67.92 |
| fs_cold | 2.00 | 1.92 | 2.76 | 7.12 | 1.95 | 7.11 | 41.90 | 64.77 | 64.77 |
| ff_hot | 2.00 | 2.06 | 2.98 | 7.73 | 2.07 | 7.72 | 46.15 | 70.70 | 70.70 |
| ss_hot | 2.00 | 2.10 | 2.95 | 7.99 | 2.12 | 7.98 | 48.02 | 73.15 | 73.15 |
| fs_hot | 2.00 | 2.03 | 2.93 | 7.61 | 2.06 | 7.60 | 45.07 | 69.30 | 69.30 |
| sf_hot | 2.00 | 2.05 | 2.99 | 7.77 | 2.04 | 7.76 | 47.08 | 71.69 | 71.69 |
| design | 2.00 | 2.00 | 3.00 | 7.50 | 2.00 | 7.50 | 45.00 | 69.00 | - |
<!-- end branches -->

## Ratio-1 variant

The variant keeps everything but sets the wide devices M3 and M4 to the narrow devices' two units. It is the planted fault of the plan's fault table, and its range tells beforehand whether the range rows can catch it.

<!-- begin ratio_one -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/ratio1_*.

| Corner | Balanced (mVpp) | Single, worse input (mVpp) |
|---|---|---|
| tt | 193 | 192 |
| ss_cold | 166 | 160 |
| sf_cold | 166 | 123 |
| fs_cold | 161 | 159 |
| ff_hot | 224 | 220 |
| ss_hot | 241 | 238 |
<!-- end ratio_one -->

## The chosen sizes

The range of the chosen cell at every corner of the n sweep, in the three drives, and the cell's Gm (uA/V, balanced, including the followers; the block's Gm is B times it).

<!-- begin final -->
Made by `make sizing` on 2026-12-25 from build/sizing/runs/final_*.

| Corner | Balanced (mVpp) | inp alone (mVpp) | inn alone (mVpp) | Cell Gm (uA/V) |
|---|---|---|---|---|
| tt_-40 | 427 | 409 | 409 | 29.5 |
| tt_27 | 540 | 517 | 517 | 24.5 |
| tt_125 | 682 | 653 | 653 | 20.5 |
| ss_-40 | 441 | 405 | 405 | 28.6 |
| ss_27 | 555 | 512 | 512 | 23.9 |
| ss_125 | 697 | 649 | 649 | 20.0 |
| sf_-40 | 469 | 434 | 434 | 28.5 |
| sf_27 | 583 | 556 | 556 | 23.8 |
| sf_125 | 724 | 706 | 706 | 20.0 |
| fs_-40 | 381 | 352 | 352 | 30.5 |
| fs_27 | 496 | 461 | 461 | 25.2 |
| fs_125 | 639 | 596 | 596 | 20.9 |
| ff_-40 | 412 | 405 | 405 | 30.4 |
| ff_27 | 526 | 515 | 515 | 25.2 |
| ff_125 | 667 | 652 | 652 | 21.0 |
| tt_1v8 | 543 | 518 | 518 | 25.1 |
| ss_hot | 700 | 650 | 650 | 20.7 |
<!-- end final -->

## Runs

| Run folders (build/sizing/runs) | Count | What |
|---|---|---|
| kit_CORNER | 8 | device sweeps at the six corners and at fs and sf, 125 C |
| grid_N_W_CORNER | 204 | dc sweeps of the cell for n 5 to 8 and unit W 1, 1.5 and 2 um |
| gmcheck_tt | 1 | dc sweep of the chosen cell at tt for its Gm |
| well_vdd_sf_cold, well_tail_sf_cold | 2 | the block at rest with each n-well connection |
| attemptK_VREF_CORNER, attemptK_CORNER | 180 an attempt | vref scan and ranges of each headroom attempt |
| block_CORNER | 8 | the block at rest |
| bare | 1 | the bare NV cell for y(x) |
| ratio1_CORNER | 6 | the ratio-1 variant's dc sweeps |
| final_CORNER | 17 | the chosen cell's dc sweeps |

All of them come from `make sizing`.
