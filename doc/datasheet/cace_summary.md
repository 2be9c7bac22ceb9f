
# CACE Summary for dota_nv

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| DC bench at tt       | ngspice              | range_p_mvpp         |        300 mVpp | 541.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | range_n_mvpp         |        300 mVpp | 541.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  70.309 uA |   Pass ✅    |
| DC bench at tt       | ngspice              | range_p_single_mvpp  |        300 mVpp | 516.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | range_n_single_mvpp  |        300 mVpp | 516.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 427.400 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 427.400 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  66.117 uA |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 393.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 393.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 420.800 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 420.900 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  65.854 uA |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 389.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 389.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 424.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 424.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  66.760 uA |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 379.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 379.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_p_mvpp         |        300 mVpp | 676.900 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_n_mvpp         |        300 mVpp | 676.900 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  70.754 uA |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_p_single_mvpp  |        300 mVpp | 660.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_n_single_mvpp  |        300 mVpp | 660.400 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_p_mvpp         |        300 mVpp | 687.900 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_n_mvpp         |        300 mVpp | 687.800 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  73.117 uA |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_p_single_mvpp  |        300 mVpp | 639.800 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_n_single_mvpp  |        300 mVpp | 639.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at tt       | ngspice              | gm_p_us              |          135 uS | 149.900 uS |            ​ |          ​ |       165 uS | 149.900 uS |   Pass ✅    |
| Gm bench at tt       | ngspice              | gm_n_us              |          135 uS | 149.900 uS |            ​ |          ​ |       165 uS | 149.900 uS |   Pass ✅    |
| Gm bench at tt       | ngspice              | bw_p_mhz             |          10 MHz | 17.200 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at tt       | ngspice              | bw_n_mhz             |          10 MHz | 17.200 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_cold  | ngspice              | bw_p_mhz             |          10 MHz | 18.190 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_cold  | ngspice              | bw_n_mhz             |          10 MHz | 18.190 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at sf_cold  | ngspice              | bw_p_mhz             |          10 MHz | 18.310 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at sf_cold  | ngspice              | bw_n_mhz             |          10 MHz | 18.310 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at fs_cold  | ngspice              | bw_p_mhz             |          10 MHz | 18.040 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at fs_cold  | ngspice              | bw_n_mhz             |          10 MHz | 18.040 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ff_hot   | ngspice              | bw_p_mhz             |          10 MHz | 15.560 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ff_hot   | ngspice              | bw_n_mhz             |          10 MHz | 15.560 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_hot   | ngspice              | bw_p_mhz             |          10 MHz | 15.650 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_hot   | ngspice              | bw_n_mhz             |          10 MHz | 15.650 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench over the grid | ngspice              | gm_p_us              |         97.5 uS | 120.700 uS |            ​ |          ​ |     202.5 uS | 188.600 uS |   Pass ✅    |
| Gm bench over the grid | ngspice              | gm_n_us              |         97.5 uS | 120.700 uS |            ​ |          ​ |     202.5 uS | 188.600 uS |   Pass ✅    |
| Rout bench at tt     | ngspice              | rout_p_mohm          |        100 MOhm | 245.700 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at tt     | ngspice              | rout_n_mohm          |        100 MOhm | 245.700 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_cold | ngspice              | rout_p_mohm          |        100 MOhm | 213.900 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_cold | ngspice              | rout_n_mohm          |        100 MOhm | 213.900 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at sf_cold | ngspice              | rout_p_mohm          |        100 MOhm | 199.900 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at sf_cold | ngspice              | rout_n_mohm          |        100 MOhm | 199.900 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at fs_cold | ngspice              | rout_p_mohm          |        100 MOhm | 180.100 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at fs_cold | ngspice              | rout_n_mohm          |        100 MOhm | 180.100 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ff_hot | ngspice              | rout_p_mohm          |        100 MOhm | 178.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ff_hot | ngspice              | rout_n_mohm          |        100 MOhm | 178.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_hot | ngspice              | rout_p_mohm          |        100 MOhm | 312.600 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_hot | ngspice              | rout_n_mohm          |        100 MOhm | 312.600 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench over the grid | ngspice              | rout_p_mohm          |        100 MOhm | 167.200 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench over the grid | ngspice              | rout_n_mohm          |        100 MOhm | 167.200 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| THD bench at tt      | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -57.530 dB |   Pass ✅    |
| THD bench at tt      | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -57.530 dB |   Pass ✅    |
| THD bench at ss_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -61.060 dB |   Pass ✅    |
| THD bench at ss_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -61.060 dB |   Pass ✅    |
| THD bench at sf_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.310 dB |   Pass ✅    |
| THD bench at sf_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.320 dB |   Pass ✅    |
| THD bench at fs_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.130 dB |   Pass ✅    |
| THD bench at fs_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.140 dB |   Pass ✅    |
| THD bench at ff_hot  | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -56.910 dB |   Pass ✅    |
| THD bench at ff_hot  | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -56.910 dB |   Pass ✅    |
| THD bench at ss_hot  | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.780 dB |   Pass ✅    |
| THD bench at ss_hot  | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.780 dB |   Pass ✅    |
| Mismatch bench at tt | ngspice              | offset_mv_sigma      |               ​ |          ​ |            ​ |          ​ |         3 mV |  12.599 mV |   Fail ❌    |
| Mismatch bench at tt | ngspice              | gm_ratio_pct_sigma   |               ​ |          ​ |            ​ |          ​ |          1 % |    2.552 % |   Fail ❌    |
| Layout area          | magic_area           | area_um2             |               ​ |          ​ |            ​ |          ​ |    20000 um2 |          ​ |   Skip 🟧    |


