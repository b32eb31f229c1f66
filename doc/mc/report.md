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
| drv | tt | retention_v | 300 | 0.1522 | 0.0151 | 0.1068 | 0.2 (290) | 0 (at most 0.27) | [plot](drv_tt_retention_v.png) |
| drv | tt | lobe0_270_mv | 300 | 75.85 | 9.23 | 48.18 | 46.03 (290) |  | [plot](drv_tt_lobe0_270_mv.png) |
| drv | tt | lobe1_270_mv | 300 | 86.34 | 9.07 | 59.14 | 55.53 (54) |  | [plot](drv_tt_lobe1_270_mv.png) |
| drv | fs | retention_v | 300 | 0.2163 | 0.0185 | 0.1607 | 0.27 (290) | 0 (at most 0.27) | [plot](drv_fs_retention_v.png) |
| drv | fs | lobe0_270_mv | 300 | 32.58 | 9.74 | 3.359 | 1.316 (290) |  | [plot](drv_fs_lobe0_270_mv.png) |
| drv | fs | lobe1_270_mv | 300 | 52.35 | 10.2 | 21.78 | 18.95 (54) |  | [plot](drv_fs_lobe1_270_mv.png) |
| snm | tt | read_snm_mv | 300 | 427 | 4.72 | 412.8 | 410.9 (183) | 0 (at least 250) | [plot](snm_tt_read_snm_mv.png) |
| snm | tt | hold_snm_vcc_mv | 300 | 94.92 | 6.16 | 76.42 | 70.1 (290) |  | [plot](snm_tt_hold_snm_vcc_mv.png) |
| snm | fs | read_snm_mv | 300 | 406 | 4.71 | 391.9 | 388.7 (54) | 0 (at least 250) | [plot](snm_fs_read_snm_mv.png) |
| snm | fs | hold_snm_vcc_mv | 300 | 61.35 | 7.95 | 37.51 | 32.27 (290) |  | [plot](snm_fs_hold_snm_vcc_mv.png) |
