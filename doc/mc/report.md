# Mismatch runs of the drv and snm benches

Made by `make mc` (`tools/mc_report.py --samples 300`), which ran the commands
below on the extracted `lcsram_bit` and read each sample's figures from its run log.
Each sample has its own fixed seed, so a rerun gives the same figures. The drv bench
runs at the corner's own supply and temperature (tt 1.2 V 27 C, fs 1.32 V 125 C), and the
snm bench at the 1.08 V of the read_snm rows and the corner's temperature. The same run
writes the per-sample tables (BENCH_CORNER.csv) and the histograms in this folder.

    signoff sim signoff/lcsram.toml drv --corner tt --samples 300
    signoff sim signoff/lcsram.toml drv --corner fs --samples 300
    signoff sim signoff/lcsram.toml snm --corner tt --samples 300
    signoff sim signoff/lcsram.toml snm --corner fs --samples 300

| Bench | Corner | Figure | Samples | Mean | Sigma | Mean - 3 sigma | Worst (sample) | Outside the limit | Histogram |
|---|---|---|---|---|---|---|---|---|---|
| drv | tt | retention_v | 300 | 0.1469 | 0.0147 | 0.1029 | 0.195 (173) | 0 (at most 0.27) | [plot](drv_tt_retention_v.png) |
| drv | tt | lobe0_270_mv | 300 | 79.36 | 8.7 | 53.28 | 51.87 (173) |  | [plot](drv_tt_lobe0_270_mv.png) |
| drv | tt | lobe1_270_mv | 300 | 87.67 | 8.52 | 62.1 | 61.58 (54) |  | [plot](drv_tt_lobe1_270_mv.png) |
| drv | fs | retention_v | 300 | 0.2058 | 0.0188 | 0.1493 | 0.255 (173) | 0 (at most 0.27) | [plot](drv_fs_retention_v.png) |
| drv | fs | lobe0_270_mv | 300 | 38.14 | 9.28 | 10.3 | 11.69 (173) |  | [plot](drv_fs_lobe0_270_mv.png) |
| drv | fs | lobe1_270_mv | 300 | 55.7 | 9.97 | 25.8 | 25.75 (54) |  | [plot](drv_fs_lobe1_270_mv.png) |
| snm | tt | read_snm_mv | 300 | 423.3 | 4.55 | 409.6 | 410.5 (91) | 0 (at least 250) | [plot](snm_tt_read_snm_mv.png) |
| snm | tt | hold_snm_vcc_mv | 300 | 97.55 | 5.57 | 80.83 | 75.47 (173) |  | [plot](snm_tt_hold_snm_vcc_mv.png) |
| snm | fs | read_snm_mv | 300 | 404 | 4.27 | 391.2 | 390.9 (26) | 0 (at least 250) | [plot](snm_fs_read_snm_mv.png) |
| snm | fs | hold_snm_vcc_mv | 300 | 66.26 | 7.23 | 44.57 | 41.59 (173) |  | [plot](snm_fs_hold_snm_vcc_mv.png) |
