# dota_nv datasheet

This is the datasheet of dota_nv on its schematic netlist. Each row of the specification, and each row of the project's own in signoff/dota.toml, is run by CACE from the testbench templates in cace/templates at the conditions of cace/dota_nv.yaml. The Path column says whether CACE ran the row, or the ngspice control script that `make datasheet` falls back on where CACE cannot run a bench.

Made by `make datasheet` on 2026-12-25 with CACE 2.13.0. CACE's own summary table is in cace_summary.md. The histograms are CACE's, the plots against temperature are drawn by gnuplot from CACE's runs.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Path | Status |
|---|---|---|---|---|---|---|---|---|
| Gm of outp at tt, 27 C | at least 135, at most 165 | 149.9 | uS | tt | 149.9 | 149.9 | CACE | met |
| Gm of outn at tt, 27 C | at least 135, at most 165 | 149.9 | uS | tt | 149.9 | 149.9 | CACE | met |
| Output resistance of outp | at least 100 | 178 | MOhm | ff_hot | 178 | 312.6 | CACE | met |
| Output resistance of outn | at least 100 | 178 | MOhm | ff_hot | 178 | 312.6 | CACE | met |
| Differential input range with large-signal Gm of outp within 5% of small-signal | at least 300 | 420.8 | mVpp | sf_cold | 420.8 | 687.9 | CACE | met |
| Differential input range with large-signal Gm of outn within 5% of small-signal | at least 300 | 420.9 | mVpp | sf_cold | 420.9 | 687.8 | CACE | met |
| THD of outp in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.91 | dB | ff_hot | -61.06 | -56.91 | CACE | met |
| THD of outn in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.91 | dB | ff_hot | -61.06 | -56.91 | CACE | met |
| Supply current, reference included | at most 80 | 73.12 | uA | ss_hot | 65.85 | 73.12 | CACE | met |
| Gm -3 dB bandwidth of outp with 0.5 pF | at least 10 | 15.56 | MHz | ff_hot | 15.56 | 18.31 | CACE | met |
| Gm -3 dB bandwidth of outn with 0.5 pF | at least 10 | 15.56 | MHz | ff_hot | 15.56 | 18.31 | CACE | met |
| Gm of outp within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 188.6 | uS | ff, 1.98 V, -40 C | 120.7 | 188.6 | CACE | met (stretch) |
| Gm of outn within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 188.6 | uS | ff, 1.98 V, -40 C | 120.7 | 188.6 | CACE | met (stretch) |
| Input offset, sigma of 30 mismatch samples | at most 3 | 12.6 | mV | tt, sigma of 30 samples | 12.6 | 12.6 | CACE | missed (stretch) |
| Gm_p / Gm_n mismatch, sigma of 30 mismatch samples | at most 1 | 2.552 | % | tt, sigma of 30 samples | 2.552 | 2.552 | CACE | missed (stretch) |
| Bounding box of the block | at most 20000 | - | um2 | - | - | - | none | not run: the block has no layout yet, and CACE measures the area on a layout netlist only |
| Range of outp, the worse of inp alone and inn alone | at least 300 | 379.3 | mVpp | fs_cold | 379.3 | 660.3 | CACE | met |
| Range of outn, the worse of inp alone and inn alone | at least 300 | 379.3 | mVpp | fs_cold | 379.3 | 660.4 | CACE | met |
| Output resistance of outp at every supply and temperature | at least 100 | 167.2 | MOhm | ff, 1.62 V, -40 C | 167.2 | 312.6 | CACE | met |
| Output resistance of outn at every supply and temperature | at least 100 | 167.2 | MOhm | ff, 1.62 V, -40 C | 167.2 | 312.6 | CACE | met |

## Corners

Each row that holds at the corners, at each one.

| Row | tt | ss_cold | sf_cold | fs_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| gm_p (uS) | 149.9 | - | - | - | - | - |
| gm_n (uS) | 149.9 | - | - | - | - | - |
| rout_p (MOhm) | 245.7 | 213.9 | 199.9 | 180.1 | 178 | 312.6 |
| rout_n (MOhm) | 245.7 | 213.9 | 199.9 | 180.1 | 178 | 312.6 |
| range_p (mVpp) | 541.5 | 427.4 | 420.8 | 424.6 | 676.9 | 687.9 |
| range_n (mVpp) | 541.5 | 427.4 | 420.9 | 424.5 | 676.9 | 687.8 |
| thd_p (dB) | -57.53 | -61.06 | -59.31 | -59.13 | -56.91 | -59.78 |
| thd_n (dB) | -57.53 | -61.06 | -59.32 | -59.14 | -56.91 | -59.78 |
| idd (uA) | 70.31 | 66.12 | 65.85 | 66.76 | 70.75 | 73.12 |
| bw_p (MHz) | 17.2 | 18.19 | 18.31 | 18.04 | 15.56 | 15.65 |
| bw_n (MHz) | 17.2 | 18.19 | 18.31 | 18.04 | 15.56 | 15.65 |
| range_p_single (mVpp) | 516.7 | 393.6 | 389.5 | 379.3 | 660.3 | 639.8 |
| range_n_single (mVpp) | 516.7 | 393.7 | 389.6 | 379.3 | 660.4 | 639.7 |

## Against signoff at tt

Each row's figure at tt, 1.8 V, 27 C (for the sampled rows the sigma of the samples at tt) beside the same bench's figure in `signoff sim --schematic --corner tt`, with the difference in percent of signoff's figure. The DO-OTA guide explains any difference above 1%.

| Row | Datasheet | signoff | Difference (%) |
|---|---|---|---|
| gm_p | 149.9 | 149.9 | 0.00 |
| gm_n | 149.9 | 149.9 | 0.00 |
| rout_p | 245.7 | 245.7 | 0.00 |
| rout_n | 245.7 | 245.7 | 0.00 |
| range_p | 541.5 | 541.5 | 0.00 |
| range_n | 541.5 | 541.5 | 0.00 |
| thd_p | -57.53 | -57.53 | 0.00 |
| thd_n | -57.53 | -57.53 | 0.00 |
| idd | 70.31 | 70.31 | 0.00 |
| bw_p | 17.2 | 17.2 | 0.00 |
| bw_n | 17.2 | 17.2 | 0.00 |
| gm_spread_p | 149.9 | 149.9 | 0.00 |
| gm_spread_n | 149.9 | 149.9 | 0.00 |
| offset_sigma | 12.6 | 12.6 | 0.00 |
| gm_ratio_sigma | 2.552 | 2.552 | 0.00 |
| range_p_single | 516.7 | 516.7 | 0.00 |
| range_n_single | 516.7 | 516.7 | 0.00 |
| rout_p_grid | 245.7 | 245.7 | 0.00 |
| rout_n_grid | 245.7 | 245.7 | 0.00 |

## Plots

![offset_mv_histogram](offset_mv_histogram.png)

![gm_ratio_pct_histogram](gm_ratio_pct_histogram.png)

![gm_spread_p](gm_spread_p.png)

![rout_p_grid](rout_p_grid.png)

