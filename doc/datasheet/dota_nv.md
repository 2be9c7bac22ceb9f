# dota_nv datasheet

This is the datasheet of dota_nv on its RC-extracted netlist, build/extracted/dota_nv.spice, which `signoff extract signoff/dota.toml dota_nv` writes from the block's layout. `make datasheet` ran it at commit 9a70572 on 2026-12-26 with CACE 2.13.0, whose summary (cace_summary.md) gives the netlist source rcx. CACE's own extraction is not used.

Each row of the specification, and each row of the project's own in signoff/dota.toml, is run by CACE from the testbench templates in cace/templates at the conditions of cace/dota_nv.yaml. The area row is the bounding box of build/layout/dota_nv.gds that CACE's magic_area tool measures. The Path column says whether CACE ran the row, or the ngspice control script that `make datasheet` falls back on where CACE cannot run a bench.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Path | Status |
|---|---|---|---|---|---|---|---|---|
| Gm of outp at tt, 27 C | at least 135, at most 165 | 149.5 | uS | tt | 149.5 | 149.5 | CACE | met |
| Gm of outn at tt, 27 C | at least 135, at most 165 | 149.5 | uS | tt | 149.5 | 149.5 | CACE | met |
| Output resistance of outp | at least 100 | 178.9 | MOhm | ff_hot | 178.9 | 311 | CACE | met |
| Output resistance of outn | at least 100 | 178.9 | MOhm | ff_hot | 178.9 | 311 | CACE | met |
| Differential input range with large-signal Gm of outp within 5% of small-signal | at least 300 | 417.1 | mVpp | sf_cold | 417.1 | 685.7 | CACE | met |
| Differential input range with large-signal Gm of outn within 5% of small-signal | at least 300 | 416.8 | mVpp | sf_cold | 416.8 | 685.5 | CACE | met |
| THD of outp in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.84 | dB | ff_hot | -60.1 | -56.84 | CACE | met |
| THD of outn in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.85 | dB | ff_hot | -60.12 | -56.85 | CACE | met |
| Supply current, reference included | at most 80 | 72.92 | uA | ss_hot | 65.56 | 72.92 | CACE | met |
| Gm -3 dB bandwidth of outp with 0.5 pF | at least 10 | 13.07 | MHz | ss_hot | 13.07 | 16.43 | CACE | met |
| Gm -3 dB bandwidth of outn with 0.5 pF | at least 10 | 13.12 | MHz | ss_hot | 13.12 | 16.53 | CACE | met |
| Gm of outp within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 187.6 | uS | ff, 1.98 V, -40 C | 120.3 | 187.6 | CACE | met (stretch) |
| Gm of outn within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 187.6 | uS | ff, 1.98 V, -40 C | 120.3 | 187.6 | CACE | met (stretch) |
| Input offset, sigma of 30 mismatch samples | at most 3 | 15.07 | mV | tt, sigma of 30 samples | 15.07 | 15.07 | CACE | missed (stretch) |
| Gm_p / Gm_n mismatch, sigma of 30 mismatch samples | at most 1 | 2.145 | % | tt, sigma of 30 samples | 2.145 | 2.145 | CACE | missed (stretch) |
| Bounding box of the block | at most 20000 | 34497 | um2 | layout | 34497 | 34497 | CACE | missed (stretch) |
| Range of outp, the worse of inp alone and inn alone | at least 300 | 376 | mVpp | fs_cold | 376 | 657.3 | CACE | met |
| Range of outn, the worse of inp alone and inn alone | at least 300 | 375.8 | mVpp | fs_cold | 375.8 | 657.3 | CACE | met |
| Output resistance of outp at every supply and temperature | at least 100 | 170.1 | MOhm | ff, 1.62 V, -40 C | 170.1 | 311 | CACE | met |
| Output resistance of outn at every supply and temperature | at least 100 | 170.1 | MOhm | ff, 1.62 V, -40 C | 170.1 | 311 | CACE | met |

The bandwidth rows are taken with a balanced input. With one input held at vref, the common-mode half of the drive lowers the bandwidth of the driven input's output at 125 C to about the row's 10 MHz, and under it at ss, 1.62 V, 125 C.

## Corners

Each row that holds at the corners, at each one.

| Row | tt | ss_cold | sf_cold | fs_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| gm_p (uS) | 149.5 | - | - | - | - | - |
| gm_n (uS) | 149.5 | - | - | - | - | - |
| rout_p (MOhm) | 243.8 | 209.6 | 199.1 | 180.8 | 178.9 | 311 |
| rout_n (MOhm) | 243.9 | 209.7 | 199.2 | 180.8 | 178.9 | 311 |
| range_p (mVpp) | 538 | 423.2 | 417.1 | 419.8 | 673.6 | 685.7 |
| range_n (mVpp) | 537.7 | 422.9 | 416.8 | 419.3 | 673.3 | 685.5 |
| thd_p (dB) | -57.38 | -60.1 | -58.57 | -57.81 | -56.84 | -59.71 |
| thd_n (dB) | -57.38 | -60.12 | -58.59 | -57.83 | -56.85 | -59.72 |
| idd (uA) | 70.06 | 65.82 | 65.56 | 66.44 | 70.55 | 72.92 |
| bw_p (MHz) | 14.98 | 15.93 | 16.43 | 15.78 | 13.47 | 13.07 |
| bw_n (MHz) | 15.06 | 16.02 | 16.53 | 15.89 | 13.55 | 13.12 |
| range_p_single (mVpp) | 513.8 | 390.5 | 387.4 | 376 | 657.3 | 638.1 |
| range_n_single (mVpp) | 513.7 | 390.4 | 387.2 | 375.8 | 657.3 | 638.1 |

## Against signoff at tt

Each row's figure at tt, 1.8 V, 27 C (for the sampled rows the sigma of the samples at tt, for the area the layout's) beside the same row's figure in build/signoff/dota-nv/spec/values.csv. `make datasheet` makes that report with `signoff run signoff/dota.toml --only spec -D extracted=build/extracted/dota_nv.spice` just before CACE, so signoff simulates the very netlist that CACE runs. The difference is in percent of signoff's figure, and `make datasheet` fails where a row is missing from the report or differs by more than 1%.

| Row | Datasheet | signoff | Difference (%) | Within 1% |
|---|---|---|---|---|
| gm_p | 149.5 | 149.5 | 0.00 | yes |
| gm_n | 149.5 | 149.5 | 0.00 | yes |
| rout_p | 243.8 | 243.8 | 0.00 | yes |
| rout_n | 243.9 | 243.9 | 0.00 | yes |
| range_p | 538 | 538 | 0.00 | yes |
| range_n | 537.7 | 537.7 | 0.00 | yes |
| thd_p | -57.38 | -57.38 | 0.00 | yes |
| thd_n | -57.38 | -57.38 | 0.00 | yes |
| idd | 70.06 | 70.06 | 0.00 | yes |
| bw_p | 14.98 | 14.98 | 0.00 | yes |
| bw_n | 15.06 | 15.06 | 0.00 | yes |
| gm_spread_p | 149.5 | 149.5 | 0.00 | yes |
| gm_spread_n | 149.5 | 149.5 | 0.00 | yes |
| offset_sigma | 15.07 | 15.07 | 0.00 | yes |
| gm_ratio_sigma | 2.145 | 2.145 | 0.00 | yes |
| area | 34497 | 34497 | 0.00 | yes |
| range_p_single | 513.8 | 513.8 | 0.00 | yes |
| range_n_single | 513.7 | 513.7 | 0.00 | yes |
| rout_p_grid | 243.8 | 243.8 | 0.00 | yes |
| rout_n_grid | 243.9 | 243.9 | 0.00 | yes |

## Plots

The histograms are CACE's, and gnuplot draws the plots against temperature from CACE's runs.

![Input offset of the 30 mismatch samples at tt](offset_mv_histogram.png)

![Gm_p / Gm_n mismatch of the 30 mismatch samples at tt](gm_ratio_pct_histogram.png)

![Gm of outp against temperature at each process and supply](gm_spread_p.png)

![Output resistance of outp against temperature at each process and supply](rout_p_grid.png)

