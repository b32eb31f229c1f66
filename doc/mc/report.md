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
| drv | tt | retention_v | 300 | 0.1446 | 0.0158 | 0.09722 | 0.18 (58) | 0 (at most 0.27) | [plot](drv_tt_retention_v.png) |
| drv | tt | lobe0_270_mv | 300 | 79.45 | 9.28 | 51.62 | 57.51 (290) |  | [plot](drv_tt_lobe0_270_mv.png) |
| drv | tt | lobe1_270_mv | 300 | 87.88 | 8.8 | 61.48 | 61.76 (61) |  | [plot](drv_tt_lobe1_270_mv.png) |
| drv | fs | retention_v | 300 | 0.2053 | 0.0223 | 0.1385 | 0.25 (262) | 0 (at most 0.27) | [plot](drv_fs_retention_v.png) |
| drv | fs | lobe0_270_mv | 300 | 37.67 | 10.1 | 7.409 | 13.17 (290) |  | [plot](drv_fs_lobe0_270_mv.png) |
| drv | fs | lobe1_270_mv | 300 | 55.7 | 10.1 | 25.49 | 26.24 (61) |  | [plot](drv_fs_lobe1_270_mv.png) |
| snm | tt | read_snm_mv | 300 | 423 | 4.53 | 409.4 | 408.4 (191) | 0 (at least 250) | [plot](snm_tt_read_snm_mv.png) |
| snm | tt | hold_snm_vcc_mv | 300 | 97.13 | 5.99 | 79.16 | 80.29 (290) |  | [plot](snm_tt_hold_snm_vcc_mv.png) |
| snm | fs | read_snm_mv | 300 | 403.5 | 4.29 | 390.6 | 391.1 (191) | 0 (at least 250) | [plot](snm_fs_read_snm_mv.png) |
| snm | fs | hold_snm_vcc_mv | 300 | 65.46 | 7.79 | 42.09 | 43.72 (290) |  | [plot](snm_fs_hold_snm_vcc_mv.png) |
