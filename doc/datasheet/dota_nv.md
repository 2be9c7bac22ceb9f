# dota_nv datasheet

This is the datasheet of dota_nv on its schematic netlist. Each row of the specification, and each row of the project's own in signoff/dota.toml, is run by CACE from the testbench templates in cace/templates at the conditions of cace/dota_nv.yaml. The Path column says whether CACE ran the row, or the ngspice control script that `make datasheet` falls back on where CACE cannot run a bench.

Made by `make datasheet` on 2026-12-25 with CACE 2.13.0. CACE's own summary table is in cace_summary.md. The histograms are CACE's, the plots against temperature are drawn by gnuplot from CACE's runs.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Path | Status |
|---|---|---|---|---|---|---|---|---|
| Gm of outp at tt, 27 C | at least 135, at most 165 | 149.5 | uS | tt | 149.5 | 149.5 | CACE | met |
| Gm of outn at tt, 27 C | at least 135, at most 165 | 149.5 | uS | tt | 149.5 | 149.5 | CACE | met |
| Output resistance of outp | at least 100 | 179 | MOhm | ff_hot | 179 | 313.4 | CACE | met |
| Output resistance of outn | at least 100 | 179 | MOhm | ff_hot | 179 | 313.4 | CACE | met |
| Differential input range with large-signal Gm of outp within 5% of small-signal | at least 300 | 420.5 | mVpp | sf_cold | 420.5 | 687.8 | CACE | met |
| Differential input range with large-signal Gm of outn within 5% of small-signal | at least 300 | 420.6 | mVpp | sf_cold | 420.6 | 687.7 | CACE | met |
| THD of outp in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.88 | dB | ff_hot | -60.82 | -56.88 | CACE | met |
| THD of outn in the integrator at 200 mVpp and 10 kHz | at most -40 | -56.88 | dB | ff_hot | -60.82 | -56.88 | CACE | met |
| Supply current, reference included | at most 80 | 73.06 | uA | ss_hot | 65.38 | 73.06 | CACE | met |
| Gm -3 dB bandwidth of outp with 0.5 pF | at least 10 | 15.52 | MHz | ff_hot | 15.52 | 18.21 | CACE | met |
| Gm -3 dB bandwidth of outn with 0.5 pF | at least 10 | 15.52 | MHz | ff_hot | 15.52 | 18.21 | CACE | met |
| Gm of outp within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 188.1 | uS | ff, 1.98 V, -40 C | 120.4 | 188.1 | CACE | met (stretch) |
| Gm of outn within +-35% of 150 uA/V over corners, supplies and temperatures | at least 97.5, at most 202.5 | 188.1 | uS | ff, 1.98 V, -40 C | 120.4 | 188.1 | CACE | met (stretch) |
| Input offset, sigma of 30 mismatch samples | at most 3 | 13.79 | mV | tt, sigma of 30 samples | 13.79 | 13.79 | CACE | missed (stretch) |
| Gm_p / Gm_n mismatch, sigma of 30 mismatch samples | at most 1 | 2.944 | % | tt, sigma of 30 samples | 2.944 | 2.944 | CACE | missed (stretch) |
| Bounding box of the block | at most 20000 | - | um2 | - | - | - | none | not run: the block has no layout yet, and CACE measures the area on a layout netlist only |
| Range of outp, the worse of inp alone and inn alone | at least 300 | 379 | mVpp | fs_cold | 379 | 659.6 | CACE | met |
| Range of outn, the worse of inp alone and inn alone | at least 300 | 379 | mVpp | fs_cold | 379 | 659.7 | CACE | met |
| Output resistance of outp at every supply and temperature | at least 100 | 168.8 | MOhm | ff, 1.62 V, -40 C | 168.8 | 313.4 | CACE | met |
| Output resistance of outn at every supply and temperature | at least 100 | 168.8 | MOhm | ff, 1.62 V, -40 C | 168.8 | 313.4 | CACE | met |

## Corners

Each row that holds at the corners, at each one.

| Row | tt | ss_cold | sf_cold | fs_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| gm_p (uS) | 149.5 | - | - | - | - | - |
| gm_n (uS) | 149.5 | - | - | - | - | - |
| rout_p (MOhm) | 247.1 | 216 | 201.8 | 182 | 179 | 313.4 |
| rout_n (MOhm) | 247.1 | 216 | 201.8 | 182 | 179 | 313.4 |
| range_p (mVpp) | 541.3 | 427.2 | 420.5 | 424.4 | 676.5 | 687.8 |
| range_n (mVpp) | 541.3 | 427.1 | 420.6 | 424.3 | 676.5 | 687.7 |
| thd_p (dB) | -57.47 | -60.82 | -59.34 | -59.06 | -56.88 | -59.78 |
| thd_n (dB) | -57.47 | -60.82 | -59.35 | -59.07 | -56.88 | -59.78 |
| idd (uA) | 70.09 | 65.66 | 65.38 | 66.31 | 70.54 | 73.06 |
| bw_p (MHz) | 17.15 | 18.09 | 18.21 | 17.95 | 15.52 | 15.62 |
| bw_n (MHz) | 17.15 | 18.09 | 18.21 | 17.95 | 15.52 | 15.62 |
| range_p_single (mVpp) | 516.1 | 393.5 | 389.2 | 379 | 659.6 | 638.6 |
| range_n_single (mVpp) | 516.2 | 393.6 | 389.2 | 379 | 659.7 | 638.4 |

## Against signoff at tt

Each row's figure at tt, 1.8 V, 27 C (for the sampled rows the sigma of the samples at tt) beside the same bench's figure in `signoff sim --schematic --corner tt`, with the difference in percent of signoff's figure. The DO-OTA guide explains any difference above 1%.

| Row | Datasheet | signoff | Difference (%) |
|---|---|---|---|
| gm_p | 149.5 | 149.5 | 0.00 |
| gm_n | 149.5 | 149.5 | 0.00 |
| rout_p | 247.1 | 247.1 | 0.00 |
| rout_n | 247.1 | 247.1 | 0.00 |
| range_p | 541.3 | 541.3 | 0.00 |
| range_n | 541.3 | 541.3 | 0.00 |
| thd_p | -57.47 | -57.47 | 0.00 |
| thd_n | -57.47 | -57.47 | 0.00 |
| idd | 70.09 | 70.09 | 0.00 |
| bw_p | 17.15 | 17.15 | 0.00 |
| bw_n | 17.15 | 17.15 | 0.00 |
| gm_spread_p | 149.5 | 149.5 | 0.00 |
| gm_spread_n | 149.5 | 149.5 | 0.00 |
| offset_sigma | 13.79 | 13.79 | 0.00 |
| gm_ratio_sigma | 2.944 | 2.944 | 0.00 |
| range_p_single | 516.1 | 516.1 | 0.00 |
| range_n_single | 516.2 | 516.2 | 0.00 |
| rout_p_grid | 247.1 | 247.1 | 0.00 |
| rout_n_grid | 247.1 | 247.1 | 0.00 |

## Plots

![offset_mv_histogram](offset_mv_histogram.png)

![gm_ratio_pct_histogram](gm_ratio_pct_histogram.png)

![gm_spread_p](gm_spread_p.png)

![rout_p_grid](rout_p_grid.png)

