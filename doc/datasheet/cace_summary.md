
# CACE Summary for dota_nv

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| DC bench at tt       | ngspice              | range_p_mvpp         |        300 mVpp | 541.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | range_n_mvpp         |        300 mVpp | 541.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  70.087 uA |   Pass ✅    |
| DC bench at tt       | ngspice              | range_p_single_mvpp  |        300 mVpp | 516.100 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at tt       | ngspice              | range_n_single_mvpp  |        300 mVpp | 516.200 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 427.200 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 427.100 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  65.659 uA |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 393.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 393.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 420.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 420.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  65.382 uA |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 389.200 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at sf_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 389.200 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_p_mvpp         |        300 mVpp | 424.400 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_n_mvpp         |        300 mVpp | 424.300 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  66.310 uA |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_p_single_mvpp  |        300 mVpp | 379.000 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at fs_cold  | ngspice              | range_n_single_mvpp  |        300 mVpp | 379.000 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_p_mvpp         |        300 mVpp | 676.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_n_mvpp         |        300 mVpp | 676.500 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  70.535 uA |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_p_single_mvpp  |        300 mVpp | 659.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ff_hot   | ngspice              | range_n_single_mvpp  |        300 mVpp | 659.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_p_mvpp         |        300 mVpp | 687.800 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_n_mvpp         |        300 mVpp | 687.700 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | idd_ua               |               ​ |          ​ |            ​ |          ​ |        80 uA |  73.057 uA |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_p_single_mvpp  |        300 mVpp | 638.600 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| DC bench at ss_hot   | ngspice              | range_n_single_mvpp  |        300 mVpp | 638.400 mVpp |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at tt       | ngspice              | gm_p_us              |          135 uS | 149.500 uS |            ​ |          ​ |       165 uS | 149.500 uS |   Pass ✅    |
| Gm bench at tt       | ngspice              | gm_n_us              |          135 uS | 149.500 uS |            ​ |          ​ |       165 uS | 149.500 uS |   Pass ✅    |
| Gm bench at tt       | ngspice              | bw_p_mhz             |          10 MHz | 17.150 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at tt       | ngspice              | bw_n_mhz             |          10 MHz | 17.150 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_cold  | ngspice              | bw_p_mhz             |          10 MHz | 18.090 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_cold  | ngspice              | bw_n_mhz             |          10 MHz | 18.090 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at sf_cold  | ngspice              | bw_p_mhz             |          10 MHz | 18.210 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at sf_cold  | ngspice              | bw_n_mhz             |          10 MHz | 18.210 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at fs_cold  | ngspice              | bw_p_mhz             |          10 MHz | 17.950 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at fs_cold  | ngspice              | bw_n_mhz             |          10 MHz | 17.950 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ff_hot   | ngspice              | bw_p_mhz             |          10 MHz | 15.520 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ff_hot   | ngspice              | bw_n_mhz             |          10 MHz | 15.520 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_hot   | ngspice              | bw_p_mhz             |          10 MHz | 15.620 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench at ss_hot   | ngspice              | bw_n_mhz             |          10 MHz | 15.620 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Gm bench over the grid | ngspice              | gm_p_us              |         97.5 uS | 120.400 uS |            ​ |          ​ |     202.5 uS | 188.100 uS |   Pass ✅    |
| Gm bench over the grid | ngspice              | gm_n_us              |         97.5 uS | 120.400 uS |            ​ |          ​ |     202.5 uS | 188.100 uS |   Pass ✅    |
| Rout bench at tt     | ngspice              | rout_p_mohm          |        100 MOhm | 247.100 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at tt     | ngspice              | rout_n_mohm          |        100 MOhm | 247.100 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_cold | ngspice              | rout_p_mohm          |        100 MOhm | 216.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_cold | ngspice              | rout_n_mohm          |        100 MOhm | 216.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at sf_cold | ngspice              | rout_p_mohm          |        100 MOhm | 201.800 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at sf_cold | ngspice              | rout_n_mohm          |        100 MOhm | 201.800 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at fs_cold | ngspice              | rout_p_mohm          |        100 MOhm | 182.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at fs_cold | ngspice              | rout_n_mohm          |        100 MOhm | 182.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ff_hot | ngspice              | rout_p_mohm          |        100 MOhm | 179.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ff_hot | ngspice              | rout_n_mohm          |        100 MOhm | 179.000 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_hot | ngspice              | rout_p_mohm          |        100 MOhm | 313.400 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench at ss_hot | ngspice              | rout_n_mohm          |        100 MOhm | 313.400 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench over the grid | ngspice              | rout_p_mohm          |        100 MOhm | 168.800 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| Rout bench over the grid | ngspice              | rout_n_mohm          |        100 MOhm | 168.800 MOhm |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| THD bench at tt      | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -57.470 dB |   Pass ✅    |
| THD bench at tt      | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -57.470 dB |   Pass ✅    |
| THD bench at ss_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -60.820 dB |   Pass ✅    |
| THD bench at ss_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -60.820 dB |   Pass ✅    |
| THD bench at sf_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.340 dB |   Pass ✅    |
| THD bench at sf_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.350 dB |   Pass ✅    |
| THD bench at fs_cold | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.060 dB |   Pass ✅    |
| THD bench at fs_cold | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.070 dB |   Pass ✅    |
| THD bench at ff_hot  | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -56.880 dB |   Pass ✅    |
| THD bench at ff_hot  | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -56.880 dB |   Pass ✅    |
| THD bench at ss_hot  | ngspice              | thd_p_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.780 dB |   Pass ✅    |
| THD bench at ss_hot  | ngspice              | thd_n_db             |               ​ |          ​ |            ​ |          ​ |       -40 dB | -59.780 dB |   Pass ✅    |
| Mismatch bench at tt | ngspice              | offset_mv_sigma      |               ​ |          ​ |            ​ |          ​ |         3 mV |  13.794 mV |   Fail ❌    |
| Mismatch bench at tt | ngspice              | gm_ratio_pct_sigma   |               ​ |          ​ |            ​ |          ​ |          1 % |    2.944 % |   Fail ❌    |
| Layout area          | magic_area           | area_um2             |               ​ |          ​ |            ​ |          ​ |    20000 um2 |          ​ |   Skip 🟧    |


