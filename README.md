# wadota-tiles

wadota-tiles is a Tcl library of Magic layout generators for SKY130: differential pairs, current mirrors, device arrays and guard rings. Its first block is dota_nv, a dual-output OTA with a Nedungadi-Visvanathan input and regulated-cascode outputs, for the gm-C shaper of a detector. The block must meet its table from 1.62 V to 1.98 V and from -40 C to 125 C after extraction.

## Set-up

You need a machine with Magic, Netgen, ngspice, KLayout, xschem, the SKY130 PDK under `PDK_ROOT` and the sign-off command `signoff`. The project cannot install these from Debian's packages, so `make install` checks for them and fails with a message when one is missing. It installs what Debian does have (Tcl, make, patch, gnuplot) when it is absent, and CACE 2.13.0, the datasheet tool, from the Python registry into build/venv.

| Command | What it does |
|---|---|
| `make` | installs what is missing, builds every layout and netlist, runs the project's layout rules and every `signoff run` |
| `make test` | installs what is missing, builds the sweep cells, the block's layout and its LEF, and runs the tests, ending on `N passed, N failed` |

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which CI prints.

## Generators

Load the package in Magic and give each generator a dict of parameters:

```tcl
package require tiles
tiles::pair {name my_pair type n w 1 l 0.5 fingers 4 style centroid dummies 1}
tiles::ring {name my_ring tap p box {0 0 4 3} width 0.34 strap m1 w 1 l 0.5 fingers 2}
```

Start Magic with `magic -dnull -noconsole -rcfile tiles/magicrc`. Each generator writes NAME.mag, NAME.gds and NAME.spice under build/tiles/. The netlist is written from the parameters, never extracted from the layout. Lengths are in um on a 10 nm grid, so that their halves stay on the 5 nm manufacturing grid. A bad parameter stops the generator with a message that names the parameter, and no file of that name is left behind.

### tiles::pair

| Parameter | Values | Default |
|---|---|---|
| type | n (nfet_01v8) or p (pfet_01v8) | required |
| w, l | finger width and length, at least 0.42 um and 0.15 um | required |
| fingers | fingers of each device, at least 1; even for the centroid style | required |
| style | interdigitated or centroid | interdigitated |
| dummies | dummy fingers at each end | 1 |
| ring | 1 draws a guard ring (p-tap for n, n-tap in n-well for p) | 1 |
| ring_width | width of that ring, at least 0.34 um | 0.34 |

The ports are, in this order:

| Port | Layer | Net |
|---|---|---|
| da, db | metal2 | drains of devices A and B |
| ga, gb | metal1 | gates |
| s | metal2 | common source |
| b | metal1 | body, through the ring |

The interdigitated style places fingers in drain-sharing pairs (AA BB AA ...). The centroid style uses A (BB AA ...) BB A, so both devices share one centroid, with dummies splitting the pairs at the centre so that both devices have as many drain columns of their own (A B D B A with two fingers a device). Dummies are tied to the net of the diffusion column they sit on, with gate, source and drain on that net.

### tiles::ring

| Parameter | Values | Default |
|---|---|---|
| tap | p (p-tap) or n (n-tap in n-well) | required |
| box | the inner box, x1 y1 x2 y2 in um, at least 0.84 um on a side | required |
| width | ring width, at least 0.34 um (0.4 um with an m2 strap) | 0.34 |
| strap | m1, or m2 above the m1 ring | m1 |
| w, l | finger width and length of the enclosed transistor, at least 0.42 um and 0.15 um; give both or neither | none |
| fingers | fingers of that transistor, at least 1 | 1 |

Given w and l, the ring holds one transistor centred in the box, an nfet_01v8 in a p-tap ring or a pfet_01v8 in an n-tap ring, at least 0.3 um from the ring. Its ports are then, in this order:

| Port | Layer | Net |
|---|---|---|
| d | metal2 | drain |
| g | metal1 | gate |
| s | metal2 | source |
| b | the strap's metal | body, through the ring |

A bare ring has the one port b.

### tiles::mirror

| Parameter | Values | Default |
|---|---|---|
| type | n or p | required |
| style | cascode (low-voltage cascode, cascode gate vc) or rgc (regulated cascode with its amplifier in the cell) | required |
| w, l | unit size of the mirror devices | required |
| cw, cl | unit size of the cascodes | required |
| ratio | output units over input units, 1 to 8 | 1 |
| ratio2 | units of a second output, out2, over input units, 0 (none) to 8 | 0 |
| fingers | fingers of each unit | 1 |
| jw, jl | unit size of the input cascode, in a row of its own when it differs from cw, cl | cw, cl |
| jfingers | fingers of each input cascode unit, only with a row of its own | fingers |
| aw, al | unit size of the amplifier's input pair (rgc) | 1, 2 |
| tw, tl | unit size of the amplifier's tail (rgc) | aw, al |
| tail_units | units of each amplifier's tail, even (rgc) | 2 |
| lw, ll | unit size of the amplifier's mirror load (rgc) | aw, al |
| comp | units of the cascode's size on out2's amplifier output, drain, source and body on s, even (rgc with ratio2) | 0 |
| bulk | b (the ring is a port of its own) or s (the ring is tied to s) | b |
| dummies | dummy units at each end of a row | 1 |
| ring, ring_width | as for the pair | 1, 0.34 |

The ports are in, out, vc, s and b, and for the rgc style in, out, vc, vb, va, s and b. With bulk s there is no b. With ratio2 above 0, out2 follows out. Its units are interleaved with the first output's and the input's in one row, so both outputs share the input's centroid, and it has its own cascode and, in the rgc style, its own amplifier. doc/tiles.rst describes the ports.

### tiles::array

| Parameter | Values | Default |
|---|---|---|
| type | n or p | required |
| w, l, fingers | unit size and fingers of each unit | required, required, 1 |
| rows, columns | the grid | required |
| pattern | rows x columns letters, bottom row first, spaces ignored; D is a dummy | required |
| style | plain, or centroid (every device count even, checked by `make check-centroid`) | plain |
| ring, ring_width | as for the pair | 1, 0.34 |
| dnwell | 1 puts an NMOS array in its own p-well over a deep n-well | 0 |
| common | 1 puts every letter's source on one port s | 0 |
| bulk | b, or s (needs common) to tie the ring to s | b |

Each letter X has the ports dX, gX and sX, in alphabetical order, followed by b, and by w (the n-well ring over the deep n-well) when dnwell is 1. With common = 1 the letters have dX and gX, and s follows them. With bulk = s there is no b.

`tiles::array::symmetric {A 30 B 30} 4 1` returns a centroid pattern of even counts in 4 rows, with one dummy at each end of a row. Each letter is placed point-symmetric about the array's centre, so every device's centroid is the array's.

### tiles::compose

A composed cell places built tiles and joins their ports with routes:

```tcl
tiles::compose {name my_cell
    instances {{a pair_n_min 0 0} {b pair_n_min 12 0 1}}
    routes {{straight {a da} {b da} {layer m3 width 0.3} n}}
    ports {n {sub a b}} joined {{sub {a b} {b b}}}}
```

| Parameter | Values |
|---|---|
| instances | {name tile x y ?flip?}: a tile already built in the output folder, its origin at (x, y) um, flip 1 mirrors it about its own vertical axis |
| straps | {name layer {x1 y1 x2 y2} net taps ?edge?}: a metal rectangle on one net, drawn before the routes. Each tap {instance port ?shift?} is a tile port under it, joined by a via stack, a route can end on {name net ?shift?}, and edge (left, right, top or bottom) labels the net at that side |
| routes | {kind from to options net}: kind straight, L, C or Z, each end {instance port} or {instance port shift}, where shift (um) moves the end along the port's metal |
| ports | the cell's ports in order, each a route's or strap's net or {net instance port} for a tile's own pin; a strap's net is labelled at its edge |
| joined | {net end end ...}: ports that the substrate or a shared well joins without a route, such as the p-tap rings of NMOS tiles side by side |
| classes | {port {class use} ...}: the class (input, output or inout) and use (signal, analog, power or ground) that Magic gives a port, and so its LEF pin. Without it every port is inout, with no use |

| Route | Options |
|---|---|
| straight | layer (m1 to m5), width; both ends in one line |
| L | layers {horizontal vertical}, width, order (hv: horizontal from the first end, or vh) |
| C | layers {out across}, width, side (left, right, up or down) and extension: both ends leave on the first layer to a line that far past the farther end, and the second layer joins them there |
| Z | layers {out across}, width, side (the first end's way out) and offset: the first layer leaves the first end to a line that far from it, the second layer crosses to the second end's line, and the first layer goes on to the second end. Its length does not depend on the offset, so two mirror-image Z routes are of equal length |

Every end gets a via stack from its port's metal to the route's. A route refuses an unknown instance or port, a missing layer or one other than m1 to m5, a width under the layer's least or off the 10 nm grid, a point off the 5 nm grid, and ends that do not fit its kind, with a message that names both ends, and the cell is not written. The routes cross whatever lies on other metals, so keep a route's metal clear of the tiles' own: rings and gate rows on metal1, rails on metal2 and trunks on metal3. The cell's netlist holds each tile's subcircuit and one instance of it, with every routed port on its route's net.

### Latch-up reach

Every diffusion must lie within 15 um of a tap of the other type (rules LU.2 and LU.3 of the kit's full deck). Each generator refuses a size that puts a row's diffusion past its ring's reach, and the message names the parameter to change. Split wide units into fingers instead. The sweep cells named _reach are drawn at the widest size that their generator accepts, and `make reach` draws cells at and past that edge for Magic's full deck.

## Sweeps and sign-off

sweeps/pair.tcl, ring.tcl, mirror.tcl and array.tcl list the cells that `make tiles` builds, covering each parameter's extremes. signoff/tiles.toml signs them off against the locked tile limits: DRC, LVS, RC extraction, the pair bench, which prints each pair's systematic input offset, and the mirror bench, which prints each mirror's copy error (the worst of its outputs). The bare rings of the ring sweep (bare_*) are test cells for `make check-ring-nets` and are not signed off. The _block cells are the DO-OTA's own mirrors and arrays, drawn from sizing/dota_nv.sizes, and the _reach cells sit at the latch-up reach. signoff/dota.toml holds the block's table. See doc/tiles.rst for the design currents and measured figures, and doc/design_review.rst for the review findings and what covers each one.

| Target | What it does |
|---|---|
| `make tiles` | builds the sweep cells |
| `make layout` | builds the DO-OTA's cells dota_nv_input, dota_nrgc, dota_pcas and dota_bias from the sizes file through the tiles and tiles::compose into build/layout, and composes the block dota_nv from them. signoff/dota.toml lists the block and its four cells with parasitics = "rc" and signs them off |
| `make lef` | writes the block's LEF abstract into build/lef with Magic's `lef write -hide` from the block of `make layout`. lef/dota_nv.lef is the committed copy, and signoff/dota.toml fails when it differs from the one just built |
| `make benches` | writes the bench decks from the sweeps |
| `make check-rings` | checks that every pair, mirror, array and ring cell with a device is inside a closed tap ring of its kind |
| `make check-centroid` | checks that every device of a centroid array sits on the array's centroid, and every mirror output on its input's |
| `make check-ring-nets` | checks that each bare ring of the ring sweep (bare_*) extracts to the one net b with no device |
| `make check-nodesets` | extracts dota_nv with `signoff extract` and checks that every .nodeset guess of its testbenches names a node that ngspice builds: a net of the testbench, or an inner net of the extracted block by its own name (x1.xn1_g), not a port and not only a piece of the net |
| `make ports` | checks that the symbol xschem/dota_nv.sym, the dota_nv subcircuit of build/xschem/dota_nv.spice, the port labels of build/layout/dota_nv.mag and the pins of build/lef/dota_nv.lef hold the same names in the layout's port order, and that every LEF pin has its symbol pin's direction, after `make layout`, `make lef` and `make netlists` |
| `make reach` | draws cells at and past the latch-up reach with the check stubbed out and runs signoff's drc on them (not part of CI) |
| `make reach-figure` | reads build/layout/dota_nv.gds with KLayout's Python module (the Python named by PYTHON_EXE) and prints the block's largest distance from n-diffusion to a p-tap and from p-diffusion to an n-tap, with the point, the instance and the gate beside it. It fails past 15 um, the reach inside areaid.lowTapDensity, and says whether each figure is within the 6 um that applies outside it. Part of `make check` |
| `make signoff` | runs `signoff run` on every configuration |

## Sizing

`make sizing` runs the block's sizing study, sizing/study.tcl, which writes sizing/dota_nv.sizes and the tables of doc/sizing.md. It runs about 1,400 short ngspice runs, `SIZING_JOBS` at a time (2 unless you set it, for example `make sizing SIZING_JOBS=8`), and it needs gnuplot for the plot of the NV transfer, which `make install` installs. It is not part of CI, which tests the sizing code (tests/nv.test, tests/chord.test, tests/sizing.test, and tests/picks.test for the study's choices) but does not rerun the study. See doc/sizing.md for the choices and the figures.

## Schematics and operating points

xschem/schematic.tcl types out the block's schematics from the sizes files, one kit symbol (sky130_fd_pr nfet_01v8 or pfet_01v8) a unit device, with the nets joined by labels:

| Schematic | Block |
|---|---|
| xschem/dota_nv.sch | the block, from sizing/dota_nv.sizes, with dota_nv_input (followers, NV cell, tails), dota_nrgc (the NMOS regulated-cascode mirror with its second output), dota_pcas (the PMOS cascode pull-up, whose output cascodes are 2 um long for the output resistance) and dota_bias (the reference, the bias diodes and the cascode-gate diodes) |
| xschem/dota_conv.sch | the reference, with the conventional PMOS pair of sizing/dota_conv.sizes in dota_conv_input and the same mirrors and bias |

Every .sch and .sym file there is generated. Edit the sizes file or the generator, never the schematic. A test fails when a committed schematic differs from what the sizes files give.

xschem/dota_nv.sym is the symbol that you place in your own schematic. Set `XSCHEM_USER_LIBRARY_PATH` to the project's xschem folder, which the kit's xschemrc adds to xschem's library path, and place dota_nv.sym. The netlister then finds the block's schematic and its cells beside it, as tests/symbol.test shows on a schematic netlisted from a folder of its own. The pins follow the layout's port order, and `make ports` holds them to the layout, the netlist and the LEF. xschem has no power direction, so vdd and vss are inout, and the LEF marks them by their use, which no other pin may have.

| Pin | Symbol | LEF |
|---|---|---|
| vdd | inout | INOUT, USE POWER |
| vss | inout | INOUT, USE GROUND |
| inp, inn | in | INPUT |
| outp, outn | inout | INOUT |
| ibias | in | INPUT |

| Target | What it does |
|---|---|
| `make schematics` | rewrites the schematics whose sizes have changed |
| `make netlists` | netlists both blocks and their testbenches with `xschem -n -s -q -x` and the kit's xschemrc into build/xschem/ |
| `make reference` | sizes the reference pair for the NV block's Gm at tt, 27 C, by bisection on the netlisted schematic (each trial width typed out and netlisted by xschem, Gm at 1 kHz as in the gm bench), and writes sizing/dota_conv.sizes; run `make schematics` after it |
| `make op` | runs the operating points at the corners and crossings (with each output's current at rest and its input-referred value), the output resistance of each output and of each half over the grid of supplies and temperatures, the loop gain of every regulated cascode at the six corners, the dc sweeps and the start-up ramps on the netlists, `STUDY_JOBS` at a time, and writes the tables of doc/dota.md |
| `make thd` | runs THD against input amplitude (50 mVpp to 1 Vpp, inp alone) on both blocks at tt, and writes doc/dota_thd.png and its table in doc/dota.md |
| `make f1` | runs the gm bench at the six corners with the plan's wiring budgets added as capacitors on copy1, copy2, side1, side2 and both follower outputs, and writes its table in doc/dota.md |
| `make noise` | runs the noise bench on the RC-extracted block at the six corners through `signoff sim signoff/dota.toml noise`, `STUDY_JOBS` at a time, and writes the table of input-referred noise of both outputs into build/noise/noise.md |
| `make loops-extracted` | runs the RGC loop gains with the extracted dota_nrgc of `make layout` in both mirrors at the six corners, beside the schematic's, and tables X_out's and X_out2's extracted capacitance in doc/dota.md |
| `make loops-block` | extracts dota_nrgc and the whole block of `make layout` and runs the RGC loop gains at the six corners on the schematic, on the extracted dota_nrgc in both mirrors and on the extracted block, each loop broken on its regulated node at the gates of its amplifier's input devices, beside the schematic broken at the cascode gates; it tables the cell's and the block's X_out, X_out2, g and g2 capacitance and writes its tables between the loops_block markers of doc/dota.md, and in build/study/loops_block/loops.md |
| `make budgets` | extracts the block of `make layout` and tables the wiring capacitance of each net that the plan budgets in doc/dota.md |
| `make crossings` | runs the dc and thd benches once, outside CI, on the extracted block at the crossings of the supply and temperature ranges, `STUDY_JOBS` at a time, and writes their table in doc/dota.md, with `CONFIG` naming the configuration (signoff/dota.toml unless you set it) |
| `make op-extracted` | runs the operating points, rest currents, offset and the output resistance at the swing's ends again on the RC-extracted block, `STUDY_JOBS` at a time, and writes their tables in doc/dota.md beside the schematic's |
| `make extracted` | tables every row at the six corners, the schematic beside the extracted block of the last `signoff run signoff/dota.toml`, in doc/dota.md; it runs the schematic's benches itself |

`make op` runs 95 ngspice runs, `make thd` 18, `make f1` 12, `make noise` 6, `make loops-extracted` 18 and `make loops-block` 24, and none of them, nor `make budgets`, `make crossings`, `make op-extracted` or `make extracted`, is part of CI. See doc/dota.md for its results.

## Benches

The block's testbenches are written by the same script, netlisted by `make netlists` into build/xschem/, and run by signoff/dota.toml on the RC-extracted block of `make layout`.

| Testbench | Figures |
|---|---|
| xschem/tb_dc_nv.sch | range_p_mvpp and range_n_mvpp (balanced drive), range_p_single_mvpp and range_n_single_mvpp (the worse of inp alone and inn alone), idd_ua at rest, from benches/dc_post.tcl |
| xschem/tb_gm_nv.sch | gm_p_us and gm_n_us at 1 kHz, bw_p_mhz and bw_n_mhz into 0.5 pF (balanced drive), from benches/gm_post.tcl |
| xschem/tb_thd_nv.sch | thd_p_db and thd_n_db, the worst of three drives (balanced, inp alone, inn alone) in the paper's integrator with 1 nF and 100 kOhm on each output at 200 mVpp and 10 kHz, from benches/thd_post.tcl |
| xschem/tb_mismatch_nv.sch | offset_mv (the input at which each output's current crosses zero, the worse with its sign) and gm_ratio_pct, one mismatch sample a run, from benches/mismatch_post.tcl; signoff runs 30 samples at tt for the stretch rows offset_sigma and gm_ratio_sigma |
| xschem/tb_noise_nv.sch | vn_p_10khz_nv to vn_p_10mhz_nv and vn_n_10khz_nv to vn_n_10mhz_nv, the input-referred noise density of each output in nV/sqrt(Hz) at 10 kHz, 100 kHz, 1 MHz and 10 MHz, and vn_p_total_uv and vn_n_total_uv, its integral from 10 kHz to 10 MHz in uV rms, from benches/noise_post.tcl. Each output is held at vref, and its short-circuit noise current is divided by its Gm at the same frequency with the input driven as in the gm bench. No row of the table uses these figures, so `signoff run` does not run this bench, and `make noise` does |
| xschem/tb_rout_nv.sch | rout_p_mohm and rout_n_mohm at 10 Hz, each output tested with the other held at vref, and rout_mohm, the worse of the two, from benches/rout_post.tcl; the rows rout_p_grid and rout_n_grid hold them at every supply and temperature |

tb_dc_conv.sch, tb_gm_conv.sch, tb_rout_conv.sch, tb_thd_conv.sch, tb_mismatch_conv.sch and tb_noise_conv.sch hold the reference. You run a bench at one corner with `signoff sim signoff/dota.toml dc --schematic --corner tt`, and on the reference with `-D block=conv -D layout=` added. `make compare` runs both benches on both blocks at every corner and writes the side-by-side table of doc/dota.md.

## Datasheet

`make datasheet` runs CACE on the block's RC-extracted netlist and writes doc/datasheet/dota_nv.md, with CACE's summary table (cace_summary.md) and four plots beside it. It builds the layout and netlists, extracts the block with `signoff extract signoff/dota.toml dota_nv` into build/extracted/dota_nv.spice, and runs the table's benches on that file with `signoff run signoff/dota.toml --only spec -D extracted=build/extracted/dota_nv.spice`. cace/datasheet.tcl then copies the file to build/cace/netlist/rcx, where `cace -s rcx` reads it, so CACE extracts nothing itself. Magic's resistance extraction numbers the pieces of a net differently on every run, and two extractions of one layout are not the same netlist, which is why signoff is given the very file that CACE runs. Every row's figure at tt must lie within 1% of signoff's report of that run (build/signoff/dota-nv/spec/values.csv), and the target fails on a missing row, a figure outside 1%, a report it cannot read or a report of another netlist. Note that the signoff run replaces the report in build/signoff/dota-nv with one of the spec group alone.

cace/dota_nv.yaml is written from the locked limits and signoff/dota.toml by cace/datasheet.tcl, and its templates in cace/templates by xschem/schematic.tcl, so edit neither by hand. A parameter that CACE cannot run is run as an ngspice control script on the same netlist, and the datasheet names the path of every row. The target runs `DATASHEET_JOBS` simulations at a time (2 unless you set it) and takes about 45 minutes with two jobs, too long for CI, so it is not part of CI; the tests of its comparison in tests/datasheet.test are. `tclsh cace/datasheet.tcl again` writes the document again from the last run. See the Datasheet section of doc/dota.md.

| Target | What it does |
|---|---|
| `make datasheet` | rewrites cace/dota_nv.yaml if the limits changed, extracts the block, runs signoff's spec group and then CACE on that netlist, falls back on ngspice where CACE fails, holds every row at tt to signoff's report, and writes doc/datasheet |
| `make plots` | extracts the block, runs the dc bench through `signoff sim` at the six corners and its own Gm, output resistance and THD decks on the extracted netlist, `STUDY_JOBS` at a time, and draws dota_nv_gm.png, dota_nv_dc.png, dota_nv_rout.png and dota_nv_thd.png into doc/datasheet with the gnuplot scripts study/datasheet_*.gp. It names each plot's run and a figure read off it in doc/datasheet/dota_nv_plots.txt. It takes about 30 minutes with two jobs and is not part of CI, which runs tests/plots.test. `NETLIST` names a netlist to use instead of a fresh extraction |

## Tests

CI runs .ci/run, which installs what is missing, runs `make test`, builds every cell and netlist, runs the layout rules and every `signoff run`, and prints signoff/pending. On 2026-12-26, a clean clone of main at 8d80356 pinned to two cores (`taskset -c 0,1`) with an empty HOME took 1,256 s, or 21 minutes, with no other run of the project on the machine: 273 s of tests (973 cases), 26 s of build and layout checks, 877 s for signoff/dota.toml and 80 s for signoff/tiles.toml (62 cells and four fault runs). As signoff reports its items' times, signoff/dota.toml spends 41 s on drc, lvs and pex (under 1 s on lef, rebuilt and lock), 654 s on the table's benches on the RC-extracted block (the dc, gm, rout and thd benches at six corners, the gm and rout benches over the grid of supplies and temperatures, and 30 mismatch samples at tt) and 223 s on its four fault runs, each of which rebuilds and extracts the layout. An earlier clean run, of cd16437 on 2026-12-26 while other runs shared the machine's other cores, took 2,246 s. The commits after 8d80356 change only this paragraph.

`make test` runs every tests/*.test file, those named *-magic.test inside Magic and the rest in tclsh, and ends on `N passed, N failed`. A test that fails and cannot be mended yet is listed in tests/misses, one name a line with its reason. It is still run and counted, and does not fail the run.

