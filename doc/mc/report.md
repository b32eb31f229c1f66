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
| drv | tt | retention_v | 300 | 0.1514 | 0.0131 | 0.1122 | 0.2 (173) | 0 (at most 0.27) | [plot](drv_tt_retention_v.png) |
| drv | tt | lobe0_270_mv | 300 | 74.69 | 7.45 | 52.33 | 47.7 (173) |  | [plot](drv_tt_lobe0_270_mv.png) |
| drv | tt | lobe1_270_mv | 300 | 89.63 | 8.6 | 63.83 | 62.12 (54) |  | [plot](drv_tt_lobe1_270_mv.png) |
| drv | fs | retention_v | 300 | 0.2163 | 0.015 | 0.1712 | 0.26 (173) | 0 (at most 0.27) | [plot](drv_fs_retention_v.png) |
| drv | fs | lobe0_270_mv | 300 | 32.28 | 7.85 | 8.719 | 6.255 (173) |  | [plot](drv_fs_lobe0_270_mv.png) |
| drv | fs | lobe1_270_mv | 300 | 57.13 | 10 | 27.13 | 25.6 (54) |  | [plot](drv_fs_lobe1_270_mv.png) |
| snm | tt | read_snm_mv | 300 | 423 | 5.52 | 406.5 | 403.9 (173) | 0 (at least 250) | [plot](snm_tt_read_snm_mv.png) |
| snm | tt | hold_snm_vcc_mv | 300 | 95.23 | 5.64 | 78.3 | 70.99 (173) |  | [plot](snm_tt_hold_snm_vcc_mv.png) |
| snm | fs | read_snm_mv | 300 | 400.2 | 5.61 | 383.4 | 381.6 (287) | 0 (at least 250) | [plot](snm_fs_read_snm_mv.png) |
| snm | fs | hold_snm_vcc_mv | 300 | 61.7 | 6.94 | 40.89 | 36.18 (173) |  | [plot](snm_fs_hold_snm_vcc_mv.png) |
