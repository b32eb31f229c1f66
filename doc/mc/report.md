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
| drv | tt | retention_v | 300 | 0.1562 | 0.0139 | 0.1144 | 0.195 (58) | 0 (at most 0.27) | [plot](drv_tt_retention_v.png) |
| drv | tt | lobe0_270_mv | 300 | 71.54 | 7.95 | 47.69 | 49.21 (58) |  | [plot](drv_tt_lobe0_270_mv.png) |
| drv | tt | lobe1_270_mv | 300 | 90.74 | 9.03 | 63.64 | 54.36 (54) |  | [plot](drv_tt_lobe1_270_mv.png) |
| drv | fs | retention_v | 300 | 0.2227 | 0.0157 | 0.1756 | 0.265 (58) | 0 (at most 0.27) | [plot](drv_fs_retention_v.png) |
| drv | fs | lobe0_270_mv | 300 | 28.63 | 8.39 | 3.465 | 5.231 (58) |  | [plot](drv_fs_lobe0_270_mv.png) |
| drv | fs | lobe1_270_mv | 300 | 57.97 | 10.3 | 27.13 | 18.35 (54) |  | [plot](drv_fs_lobe1_270_mv.png) |
| snm | tt | read_snm_mv | 300 | 420.8 | 6.27 | 401.9 | 402.3 (290) | 0 (at least 250) | [plot](snm_tt_read_snm_mv.png) |
| snm | tt | hold_snm_vcc_mv | 300 | 92.82 | 6.6 | 73.02 | 73 (58) |  | [plot](snm_tt_hold_snm_vcc_mv.png) |
| snm | fs | read_snm_mv | 300 | 396.1 | 6.16 | 377.7 | 377.4 (290) | 0 (at least 250) | [plot](snm_fs_read_snm_mv.png) |
| snm | fs | hold_snm_vcc_mv | 300 | 58.36 | 7.75 | 35.11 | 35.54 (58) |  | [plot](snm_fs_hold_snm_vcc_mv.png) |
