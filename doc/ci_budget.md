# CI budget

CI must finish within 60 minutes on a two-core machine. The benches still to come (three pattern runs of the extracted block, the wake's own mismatch row, Liberty at three corners and the CAM) are put at 26.4 minutes in a slow run (section "Still to come"). The whole block's DRC, LVS and extraction and its standby point, which the plan put at 4.9 minutes, came in at 6f64cd2 and took about 8 minutes more, because the standby bench now runs on the whole block at every corner point (section "The whole block"). The present CI is taken as the slowest of three clean-clone runs on two pinned cores:

```
d=$(mktemp -d) && git clone -q . $d && cd $d && taskset -c 0,1 bash -c 'HOME=$(mktemp -d) CI=true bash .ci/run'
```

Every corner point, temperature, mismatch sample, fault, own test and listed miss stays in. Every ngspice run uses one thread and its own folder, and every search and simulation length is bounded by a count or a fixed window. The figures of every row are compared with those of `signoff run` at commit 42aa92e, before this work, in the section "Figures before and after".

## Clean-clone runs

All runs were made on this machine, a virtual machine with 8 cores whose host load varies, each pinned with `taskset -c` to two cores of its own. Runs marked "side by side" ran at the same time on cores 0-1, 2-3 and 4-5; the others ran alone or beside study runs on other cores.

| Commit | Wall time | User CPU | Result |
|---|---|---|---|
| dd1b9ac | 2684 s (44 min 44 s) | 4380 s | exit 0, 428 passed, 3 listed misses |
| 262629f (only this file changed) | 3262 s (54 min 23 s) | 5388 s | exit 0, the same |
| 42aa92e | 3234 s (53 min 54 s) | not recorded | exit 0 |
| 191aafe | 1608 s (26 min 48 s) | 2932 s | exit 0, 436 passed, 3 listed misses |
| 0b43a4c | 1434 s (23 min 54 s) | 2593 s | exit 1: `rbl-hand`, a listed miss, passed |
| 7c31fc6 | 1341 s (22 min 21 s) | 2396 s | exit 0, 443 passed, 2 listed misses |
| db026ce | 1370 s (22 min 50 s) | 2388 s | exit 0, 444 passed, 2 listed misses |
| c76cab5 (writes at 40 ps, the mixed word added) | 952 s (15 min 52 s) | 1768 s | exit 0, 448 passed, 2 listed misses |
| bad02d7 (writes back at 20 ps), side by side | 1110 s, 1114 s, 1103 s | 2074 s, 2077 s, 2061 s | exit 0 in each, 467 passed, 2 listed misses |
| dee2d15 (wake, standby and isolation on the whole slice), side by side | 1300 s, 1305 s, 1316 s | 2436 s, 2436 s, 2461 s | exit 0 in each, 467 passed, 2 listed misses |
| f34c7a7 (standby and isolation back on the bench slice), side by side | 1276 s, 1281 s, 1287 s | 2358 s, 2369 s, 2386 s | exit 0 in each, 478 passed, 2 listed misses |
| 66b8f6f, side by side | 1282 s, 1275 s, 1272 s | 2386 s, 2374 s, 2365 s | exit 0 in each, 478 passed, 2 listed misses |
| eb89bb4 (the final code: the write bench prints each write as it measures it, the same output; later commits change only doc/ and the reasons in signoff/pending), side by side | 1226 s, 1225 s, 1222 s | 2281 s, 2281 s, 2277 s | exit 0 in each, 478 passed, 2 listed misses |
| 6e9c3ce (the asymmetric latch, MN2 at 0.45 um, and the isolation holds at 50 ns steps), side by side | 1195 s, 1191 s, 1184 s | 2237 s, 2226 s, 2217 s | exit 0 in each, 490 passed, 2 listed misses |
| 93a41f5 (the whole block, with the standby bench on it and three patterns at every point), side by side | 1988 s, 1977 s, 1997 s | 3626 s, 3614 s, 3653 s | exit 0 in each, 508 passed, 2 listed misses |
| 6f64cd2 (the uniform patterns at 27 C alone), side by side | 1761 s, 1751 s, 1752 s | 3312 s, 3290 s, 3311 s | exit 0 in each, 513 passed, 2 listed misses |
| 72d96fd and 10d5c8a (only doc/ and `signoff/pending` changed since 6f64cd2), side by side on cores 0-1 and 2-3 | 1682 s, 1682 s | 3141 s, 3144 s | exit 0 in each, 513 passed, 2 listed misses |
| 639342e (two own tests share one extraction proc, and the standby power stand-in lost the slice stand-in that no bench used), alone on cores 0-1 | 1472 s | 2730 s | exit 0, 513 passed, 2 listed misses |

The slowest of the three runs at 6f64cd2, with the whole block, took 1761 s (29 min 21 s), and later commits change only doc/, the README and `signoff/pending` (section "The whole block"). The two runs at 72d96fd and 10d5c8a took 1682 s each, and the run at 639342e, alone on the machine, 1472 s. The slowest of the three runs at 6e9c3ce, on the asymmetric latch of `doc/cell_sizing.md`, took 1195 s (19 min 55 s). Later commits change only doc/, `signoff/pending` and the alignment of the role list in `esktile/block.tcl`. The slowest of the three runs at eb89bb4 took 1226 s (20 min 26 s), within the 23 minutes; its figures equal those of the runs at 66b8f6f in every row and every run (`tools/compare_reports.py` and `tools/compare_runs.py`), so the comparisons below, made at 66b8f6f, hold for it. The two runs at dd1b9ac and 262629f show how much the same work can vary, 23 % in user CPU. The runs from 191aafe on came after the changes below, one group at a time. The listed misses are `drv-check-tt` and `drv-check-fs` (`signoff/pending`) up to eb89bb4, and `drv-check-tt` and `drv-check-long-tt` from 6e9c3ce on, where the wider MN2 moved the retention checks (`doc/cell_sizing.md`, section "Retention and read stability").

The three runs at eb89bb4, each check of `signoff run signoff/lcsram.toml` as it printed its time (the checks overlap), and the whole run:

| Check | Run on cores 0-1 | Run on cores 2-3 | Run on cores 4-5 |
|---|---|---|---|
| build (`make all`) | 10 s | 10 s | 10 s |
| `drc` | 31 s | 40 s | 38 s |
| `lvs` | 36 s | 32 s | 26 s |
| `pex` | 36 s | 32 s | 26 s |
| `spec` | 1069 s | 1067 s | 1061 s |
| `faults` | 146 s | 147 s | 149 s |
| tests and sign-off (`make test`) | 1216 s | 1215 s | 1212 s |
| the whole `.ci/run` | 1226 s | 1225 s | 1222 s |

## Where the time goes

`make test` runs the own tests, `make check` and `make klayout-lvs` on one core beside `signoff run signoff/lcsram.toml`, which keeps both cores busy with simulations, and prints their log after it. The table gives each bench's runs in `signoff run signoff/lcsram.toml --only spec` before this work (commit 42aa92e) and after it (commit 66b8f6f), each run on two cores of its own beside the clean-clone runs, so that each simulation had a core to itself. `tools/run_times.py` takes each run's time from its deck and log, which signoff writes as the run starts and ngspice as it ends.

| Bench | Runs before | Total before (s) | Per run before (s) | Runs after | Total after (s) | Per run after (s) |
|---|---|---|---|---|---|---|
| `write_mc` | 80 | 1170 | 14.6 | 80 | 748 | 9.4 |
| `write` | 11 | 789 | 71.7 | 11 | 638 | 58.0 |
| `drv` | 95 | 388 | 4.1 | 95 | 58 | 0.6 |
| `isolation` | 10 | 217 | 21.7 | 10 | 108 | 10.8 |
| `wake` | 15 | 179 | 11.9 | 15 | 95 | 6.4 |
| `standby` | 11 | 90 | 8.2 | 11 | 31 | 2.8 |
| `write_cell` | 90 | 52 | 0.6 | 90 | 44 | 0.5 |
| `disturb` | 40 | 46 | 1.2 | 40 | 14 | 0.3 |
| `snm` | 55 | 18 | 0.3 | 55 | 17 | 0.3 |
| `ncurve` | 10 | 4 | 0.4 | 10 | 3 | 0.3 |
| `sense_trip` | 10 | 2 | 0.2 | 10 | 2 | 0.2 |
| `standby_power` |  |  |  | 1 | 1 | 1.2 |
| `leak` | 1 | 0 | 0.2 | 1 | 0 | 0.2 |
| `wbl_hold` | 1 | 0 | 0.4 | 1 | 0 | 0.3 |
| `wwl_leak` | 1 | 0 | 0.2 | 1 | 0 | 0.2 |
| all | 430 | 2956 |  | 431 | 1760 |  |

The times come from file dates, not from the CPU, so they were checked once against a rerun: the write run at ss -40 C 1.08 V of the run at 66b8f6f took 62.1 s from deck to log and 56.6 s of CPU when its deck was rerun alone on a free core, and the wake run there 6.9 s and 7.8 s. The two measures differ by about a tenth, either way.

The faults each rebuild a copy of the project and run their named row at every point. In the clean-clone run at 66b8f6f on cores 0-1 they took 166 s of the sign-off's wall time, two at a time, against about 300 s in the run at db026ce, where the isolation fault, the longest, ran last and alone; since c76cab5 it is listed first. From the first to the last file of each fault's folder in that run:

| Fault | Runs | Time (s) |
|---|---|---|
| `rwl_source_isolation` (isolation at every point) | 10 | 142 |
| `quarter_width_read` (wake at every point) | 10 | 86 |
| `rwl_source_standby` (standby at every point) | 10 | 46 |
| `guard_ring_gap` (`make check-rings`) | 0 | 16 |

## The levers, each on its own

Each lever was measured alone, on one core, at ss -40 C and at tt, with the figures it gives before and after. The step and drv runs come from `studies/step_study.sh` (the CPU of the whole `signoff sim`, extraction included), the write-bench runs from `studies/lever_cpu.sh` (ngspice alone), at the commits named.

| Lever | ss -40 C, CPU before and after (s) | tt, CPU before and after (s) | Figures | Taken |
|---|---|---|---|---|
| `drv` finds the lowest open supply by bisection at the same 5 mV steps, with 0.27 V run second for its lobes, 7 or 8 points against 50 to 63 | 3.59, 1.10 (1.2 V, b21de2c) | 4.43, 1.34 (27 C 1.2 V, c76cab5) | the same to the last printed digit; `drv-bisection-agrees` runs the walk on the same deck at fs 125 C and compares every figure | yes |
| The write benches on `lcsram16x16_cross`, whose idle rows take `wwl_hold`, the WWL driver without its output pull-up, 702 devices against 942 | 73.72, 51.42 (write bench, b21de2c) | 69.10, 50.33 (-40 C) | the nine writes within 0.1 ps | yes, for `write` and `write_mc` |
| The same slice for the standby and isolation benches | isolation 15.64, 13.13; standby 4.21, 3.18 (decks of the runs at dee2d15 and bad02d7) | isolation 15.38, 10.81; standby 4.20, 2.99 (-40 C) | the same errors, hold margins within 0.01 mV, levels within 0.03 mV | yes: on the whole slice at dee2d15 only, back since f34c7a7 |
| The same slice for the wake | | | `row_energy_fj` at ff 125 C 1.08 V 317.30 fJ at 42aa92e, 300.62 fJ at bad02d7 (5.3 %), because the off pull-ups leak within the wake's window | no: since dee2d15 the wake runs on `lcsram16x16_cross_full` |
| The six uniform writes in four transients instead of six: a write from standby in the transient of the write of the other value after a write, whose access it is, and a write from standby started 1 ns after its operating point | 52.14, 31.88 (b21de2c) | 50.08, 31.30 (-40 C) | the same within 1 fs | yes |
| Writes at 40 ps steps instead of 20 ps, with a rerun at 20 ps within 40 ps of the limit | 52.3, 43.1 (9e747bd) | 64.31, 41.80 (-40 C, c76cab5) | single writes moved by up to 17.6 ps (the write of "0" after a write at ss -40 C, 1.2940 against 1.2764 ns) and 11 ps (the write of "1" from standby at ff -40 C, 0.4583 against 0.4473 ns), beyond the tolerance | no: taken at 7c31fc6, back at 20 ps since bad02d7 |
| The wake at 20 ps steps instead of 10 ps | 16.8, 14.0 (9e747bd) | 11.28, 7.61 (-40 C, c76cab5) | `wake_to_read_ns` within 1.9 ps, `row_energy_fj` within 0.13 % | yes |
| The standby and isolation holds at steps of up to 200 ns instead of 20 ns | isolation 32.4, 23.5 (9e747bd) | isolation 20.54, 14.30; standby 5.54, 5.15 (-40 C 1.2 V, c76cab5) | errors the same, levels within 0.3 mV | yes |
| The disturb bench's windows at 20 ns steps instead of 2 ns | | 2.7, 2.2 (27 C, 9e747bd); 1.93, 1.38 (c76cab5) | the same to the last printed digit | yes; the row runs at tt only |
| `benches/slice_standby.sp`, nodesets of every word and bit line at its standby level | on the whole slice, without and with: wake 8.94, 7.69; standby 5.39, 4.26; isolation 20.12, 17.63 (decks of the run at dee2d15). On the bench slice: write 31.71, 31.88; wake 7.53, 8.97; standby 6.51, 6.20; isolation 12.70, 14.50 (b21de2c) | write, bench slice, 30.77, 31.30 (-40 C) | the same, but for the lowest WWL of the isolation bench (below) | yes: it saves 1 to 2.5 s of every run on the whole slice at -40 C, where the operating point otherwise takes gmin stepping, and nothing measurable on the bench slice |
| The standby power of the periphery cells and the three columns on `benches/standby_power.sp`, run once at tt 27 C, instead of in every standby run | a standby run 8.2 s at 42aa92e and 2.8 s at 66b8f6f, the power bench 1.2 s once (the table above, all corners) | | within 0.2 % at tt 27 C | yes |
| A deck whose first case matches the netlist as read runs it without `reset`, which reloads the slice in about a second | | | the same | yes |
| The own tests, `make check` and `make klayout-lvs` on one core beside the sign-off instead of before it; `klayout-lvs-good` and its two failing cases take the two bit cells, and the guard-ring fault runs `make check-rings` | | | none | yes |
| The four faults, the longest first | about 300 s of the sign-off at db026ce | 122 s at bad02d7 | none | yes |

The own tests `delay_stage` and `rbl_hand` simulate benches that the sign-off does not run, so nothing there is simulated twice. `slice-as-full` and `write-mixed-plain` each run `write_mc` at ss -40 C, about 8 s of CPU each, which the sign-off runs only with mismatch.

The lowest WWL of the isolation bench at sf -40 C came out at 1.00412 V at 42aa92e and at 1.00622 V since the nodesets, 2.1 mV apart. The two operating points differ by less than 0.8 mV at every node, and with the print step of the transient set to 11 ps instead of 10 ps both decks give 1.00412 V, with or without the nodesets (one-off reruns of the decks of the clean-clone run at bad02d7 on both slices). The level is the least sample of a short dip during the write, whose steps the truncation error sets, so it moves with where the time points fall. No row reads it; `wwl_level` is the write bench's.

## Figures before and after

`tools/compare_reports.py` reads the report.json of two sign-off runs and compares the worst figure of every row of `signoff/lcsram.toml` and its included limits, with where it occurs. The tolerance: times within 1 % or 5 ps, whichever is looser; voltages within 2 mV; powers, energies and ratios within 1 %; counts and every other unit equal. Before is `signoff run signoff/lcsram.toml --only spec` at commit 42aa92e, after the clean-clone CI run at commit 66b8f6f on cores 0-1; the three runs there gave the same figures.

| Row | Before | Where | After | Where | Change | Agrees |
|---|---|---|---|---|---|---|
| `retention` | 0.21 V | fs temp=-40 | 0.21 V | fs temp=-40 | +0 (+0.00 %) | yes (voltage) |
| `retention_mc` | 0.24 V | fs sample 7 | 0.24 V | fs sample 7 | +0 (+0.00 %) | yes (voltage) |
| `read_snm` | 370.094 mV | ff temp=125 vdd=1.08 | 370.094 mV | ff temp=125 vdd=1.08 | +0 (+0.00 %) | yes (voltage) |
| `read_snm_mc` | 411.052 mV | tt vdd=1.08, 3sigma of 40 samples | 411.052 mV | tt vdd=1.08, 3sigma of 40 samples | +0 (+0.00 %) | yes (voltage) |
| `standby_ratio` | 8.481 | tt | 8.481 | tt | +0 (+0.00 %) | yes (ratio) |
| `standby_hold` | 0 | tt temp=-40 | 0 | tt temp=-40 | +0 | yes (count) |
| `isolation` | 0 | tt temp=-40 | 0 | tt temp=-40 | +0 | yes (count) |
| `read_disturb` | 0 | tt sample 1 | 0 | tt sample 1 | +0 | yes (count) |
| `wake_to_read` | 1.68542 ns | ss temp=-40 vdd=1.08 | 1.68348 ns | ss temp=-40 vdd=1.08 | -0.00194 (-0.12 %) | yes (time) |
| `write_time` | 1.54983 ns | ss temp=-40 vdd=1.08 | 1.68351 ns | ss temp=-40 vdd=1.08 | +0.13368 (+8.63 %) | no (time) |
| `pattern` | no figure | | no figure | | | no figure in either |
| `cell_area` | 18.5527 um2 | the bounding box of lcsram_bit | 18.5527 um2 | the bounding box of lcsram_bit | +0 (+0.00 %) | yes (other) |
| `block_standby` | no figure | | no figure | | | no figure in either |
| `row_energy` | 273.797 fJ | tt | 274.781 fJ | tt | +0.984 (+0.36 %) | yes (energy) |
| `write_cell` | 1.20243 ns | ss temp=-40 vdd=1.08 | 1.20243 ns | ss temp=-40 vdd=1.08 | +0 (+0.00 %) | yes (time) |
| `write_start` | 6.3619 mV | sf temp=-40 vdd=1.08 | 6.3619 mV | sf temp=-40 vdd=1.08 | +0 (+0.00 %) | yes (voltage) |
| `write_cell_mc` | 1.63272 ns | ss temp=-40 vdd=1.08 sample 39 | 1.63272 ns | ss temp=-40 vdd=1.08 sample 39 | +0 (+0.00 %) | yes (time) |
| `wbl_hold` | 0 | fs | 0 | fs | +0 | yes (count) |
| `write_trip` | 79.8902 mV | fs temp=-40 vdd=1.08 | 79.8902 mV | fs temp=-40 vdd=1.08 | +0 (+0.00 %) | yes (voltage) |
| `flip_trip` | 426.521 mV | sf temp=125 vdd=1.08 | 426.521 mV | sf temp=125 vdd=1.08 | +0 (+0.00 %) | yes (voltage) |
| `write_time_mc` | 2.12407 ns | ss temp=-40 vdd=1.08 sample 30 | 2.3502 ns | ss temp=-40 vdd=1.08 sample 11 | +0.22613 (+10.65 %) | no (time) |
| `write_delay` | 0.342396 ns | tt temp=-40 vdd=1.08 | 0.342422 ns | tt temp=-40 vdd=1.08 | +2.6e-05 (+0.01 %) | yes (time) |
| `wwl_to_rwl` | 0.571639 ns | tt temp=-40 vdd=1.08 | 0.571576 ns | tt temp=-40 vdd=1.08 | -6.3e-05 (-0.01 %) | yes (time) |
| `wwl_level` | 1.19226 V | ff temp=-40 vdd=1.32 | 1.19226 V | ff temp=-40 vdd=1.32 | +0 (+0.00 %) | yes (voltage) |
| `wwl_standby` | 939.742 pW | tt | 939.742 pW | tt | +0 (+0.00 %) | yes (power) |
| `hold_margin` | 299.905 mV | tt temp=-40 | 299.905 mV | tt temp=-40 | +0 (+0.00 %) | yes (voltage) |
| `driver_standby` | 1179 pW | tt | 1179 pW | tt | +0 (+0.00 %) | yes (power) |
| `column_standby` | 181.4 pW | tt | 181.4 pW | tt | +0 (+0.00 %) | yes (power) |
| `periphery_standby` | 21.82 nW | tt | 21.82 nW | tt | +0 (+0.00 %) | yes (power) |
| `cell_standby_column` | 15.7728 pW | tt | 15.7543 pW | tt | -0.0185 (-0.12 %) | yes (power) |
| `sense_trip` | 0.592056 V | tt temp=-40 vdd=1.08 | 0.592056 V | tt temp=-40 vdd=1.08 | +0 (+0.00 %) | yes (voltage) |
The script's last line: 27 rows agree, 2 do not, 2 have no figure in either.

Two rows differ, both because this work added what the review found and not by a lever:

- `write_time` takes the slowest of nine writes since c76cab5, the mixed word among them (finding 21 of `doc/design_review.rst`). The slowest uniform write, the row's figure before, is 1.54979 ns at ss -40 C 1.08 V against 1.54983 ns (`write_uniform_ns`), and every one of the six uniform writes at every point is within the tolerance.
- `write_time_mc` runs the mixed word after a write since c76cab5, the slowest write at its nominal points, on the slice without idle pull-ups since 0b43a4c, where the same seeds draw other samples (section "The mismatch samples on the bench slice").

`tools/compare_runs.py` compares every figure of every run of the two, run by run, with the same tolerance by the figure's unit. Between 42aa92e and 66b8f6f:

```
isolation wwl_far_v (voltage): 1 runs outside, largest isolation/sf_temp_-40: 1.00412 -> 1.00623, +0.00211 (+0.21 %)
write write_from_input_ns (time): 3 runs outside, largest write/ss_temp_-40_vdd_1.08: 1.76647 -> 1.90534, +0.1389 (+7.86 %)
write write_ns (time): 3 runs outside, largest write/ss_temp_-40_vdd_1.08: 1.54983 -> 1.68351, +0.1337 (+8.63 %)
write_mc write_from_input_ns (time): 78 runs outside, largest write_mc/ss_temp_-40_vdd_1.08_sample_11: 1.69125 -> 2.58088, +0.8896 (+52.60 %)
write_mc write_ns (time): 76 runs outside, largest write_mc/ss_temp_-40_vdd_1.08_sample_11: 1.47349 -> 2.3502, +0.8767 (+59.50 %)
standby column_pw: only in the earlier run, 11 runs
standby periphery_nw: only in the earlier run, 11 runs
standby rbl_precharge_vdd_pw: only in the earlier run, 11 runs
standby rwl_driver_vcc_pw: only in the earlier run, 11 runs
standby rwl_driver_vdd_pw: only in the earlier run, 11 runs
standby sense_inverter_vdd_pw: only in the earlier run, 11 runs
standby wbl_driver_vcc_pw: only in the earlier run, 11 runs
standby wbl_driver_vdd_pw: only in the earlier run, 11 runs
standby write_delay_vdd_pw: only in the earlier run, 11 runs
standby wwl_driver_vdd_pw: only in the earlier run, 11 runs
standby_power (run): only in the later run, 1 runs
write write1_mixed_after_read_from_input_ns: only in the later run, 11 runs
write write1_mixed_after_read_n2_v: only in the later run, 11 runs
write write1_mixed_after_read_ns: only in the later run, 11 runs
write write1_mixed_after_read_wwl_v: only in the later run, 11 runs
write write1_mixed_after_write_from_input_ns: only in the later run, 11 runs
write write1_mixed_after_write_n2_v: only in the later run, 11 runs
write write1_mixed_after_write_ns: only in the later run, 11 runs
write write1_mixed_after_write_wwl_v: only in the later run, 11 runs
write write1_mixed_standby_from_input_ns: only in the later run, 11 runs
write write1_mixed_standby_n2_v: only in the later run, 11 runs
write write1_mixed_standby_ns: only in the later run, 11 runs
write write1_mixed_standby_wwl_v: only in the later run, 11 runs
write write_mixed_ns: only in the later run, 11 runs
write write_uniform_ns: only in the later run, 11 runs
write_mc write1_after_read_from_input_ns: only in the earlier run, 80 runs
write_mc write1_after_read_n2_v: only in the earlier run, 80 runs
write_mc write1_after_read_ns: only in the earlier run, 80 runs
write_mc write1_mixed_after_write_from_input_ns: only in the later run, 80 runs
write_mc write1_mixed_after_write_n2_v: only in the later run, 80 runs
write_mc write1_mixed_after_write_ns: only in the later run, 80 runs
write_mc write1_mixed_after_write_wwl_v: only in the later run, 80 runs
compare_runs: 3751 figures compared, 161 outside, 825 on one side only, 490 of no stated kind
```

The write and `write_mc` lines are the two rows above: the mixed word in `write_ns` and its arc from the input, and the other case of the mismatch row. The standby power figures left the standby bench for `benches/standby_power.sp`, whose figures at tt 27 C are the rows `driver_standby`, `column_standby`, `periphery_standby` and `cell_standby_column` above, all within the tolerance. The lowest WWL of the isolation bench at sf -40 C is the sampled dip of the section "The levers, each on its own", 0.11 mV past the tolerance. Every other figure of every run, the wake's energy at every point among them, is within the tolerance.

## Step limits

`studies/step_study.sh` reruns a bench at one corner point with its deck changed by a sed expression, once per variant, and prints the figures and the user CPU. The runs below were made at commit 9e747bd; the write runs are those of the 40 ps step, which was not kept. CPU is that of the whole `signoff sim`, extraction included.

| Bench, corner | Variant | Figures | CPU (s) |
|---|---|---|---|
| `wake`, ss -40 C 1.08 V | 5 ps | `wake_to_read_ns` 1.6858, `rbl_ns` 1.4033, `row_energy_fj` 202.48 | 25.3 |
| | 10 ps (before) | 1.6854, 1.4033, 202.47 | 16.8 |
| | 20 ps (chosen) | 1.6835, 1.4028, 202.49 | 14.0 |
| `write`, ss -40 C 1.08 V | 20 ps (kept) | slowest 1.5498 ns (write of "1" after a write); write of "0" after a write 1.2940 ns; `wwl_far_v` 0.99394 V | 52.3 |
| | 40 ps (not kept) | slowest 1.5486 ns; write of "0" after a write 1.2764 ns; 0.99383 V | 43.1 |
| `write`, ff -40 C 1.08 V | 20 ps (kept) | slowest 0.6048 ns; write of "1" from standby 0.4583 ns | 57.4 |
| | 40 ps (not kept) | slowest 0.6023 ns; write of "1" from standby 0.4473 ns | 31.1 |
| `write_mc`, ss -40 C 1.08 V, 40 samples | 20 ps (kept) | worst 2.0849 ns, 1 over 2.0 ns | 543.5 |
| | 40 ps and the rerun (not kept) | worst 2.0840 ns, 1 over, one sample rerun; no sample moved by more than 2.7 ps | 354.1 |
| `isolation`, ss -40 C 1.08 V | 20 ns (before) | 0 errors, `wwl_far_v` 0.984735 V, `rbl_long_read_v` 0.301691 V | 32.4 |
| | 200 ns (chosen) | 0 errors, 0.984735 V, 0.301696 V | 23.5 |
| `isolation`, fs 125 C 1.32 V | 20 ns (before) | 0 errors, 1.16853 V, 0.302347 V | 24.5 |
| | 200 ns (chosen) | 0 errors, 1.16853 V, 0.302308 V | 17.1 |
| `standby`, fs 125 C 1.32 V | 20 ns (before) | 0 lost, `hold_margin_mv` 296.602 | 7.6 |
| | 200 ns (chosen) | 0 lost, 296.600 | 7.2 |
| `disturb`, tt 27 C | 2 ns (before) | no flip, lowest N1 of a stored 1 234.713 mV, highest of a stored 0 63.849 mV | 2.7 |
| | 20 ns (chosen) | the same to the last printed digit | 2.2 |

With MN2 at 0.45 um the isolation bench aborted at 200 ns: at ff -40 C its start-0 case stopped with "Timestep too small" at 2.0104 us, just after the first read began, with trouble at RWL10, and the isolation fault's copy did the same at ff 125 C at 2.0052 us. At 100 ns the first passed and the second still aborted, and at 50 ns both ran through, so the holds now take steps of up to 50 ns. Against the 200 ns runs of the same cell at the nine points where those ran through, every error count and `wwl_far_v` is the same and `rbl_long_read_v` is within 0.14 mV (`signoff sim signoff/lcsram.toml isolation` at 50 ns against the sign-off run at 200 ns, both on the cell with MN2 at 0.50 um, as the dict of commit 5a5fc71 holds it). The deck of the failing point took 10.9 s at 200 ns until it aborted and 11.0 s at 50 ns.

The same study at tt (commit c76cab5) gave: the wake at -40 C 1.08 V `wake_to_read_ns` 1.0734 at 10 ps and 1.0719 at 20 ps, `row_energy_fj` 207.46 and 207.72; isolation at -40 C 1.2 V 0 errors, `wwl_far_v` 1.0863 V both, `rbl_long_read_v` 0.30053 and 0.30027 V; standby 0 lost, `hold_margin_mv` 299.9 both; disturb at 27 C the same figures at 2 and 20 ns; the drv bench at 27 C `retention_v` 0.145 V both. The write at tt -40 C moved by at most 2.8 ps at 40 ps, but at ss and ff by more, which is why 40 ps was not kept.

## The mismatch samples on the bench slice

Each device of the kit draws its own mismatch, in netlist order, so the same seeds give other samples once the idle rows lose their pull-ups. On the same draws the two slices agree: with the mismatch of the idle pull-ups switched off in the full slice, which then draws as the bench slice does, samples 1 to 12 at ss -40 C came out within 5 ps of the bench slice's (one-off reruns of the study's full-slice decks at 15da9f1, against the clean-clone run at 7c31fc6). The write of "1" after a read, the row's case until c76cab5, missed 2.0 ns in 1 of its 80 samples on the bench slice (ss sample 11, 2.084 ns) against 5 of 80 on the full slice at 42aa92e. Over 120 samples at ss -40 C, `studies/slice_draws.sh` at commit 15da9f1 gave:

| Slice | Mean (ns) | Sigma (ns) | Worst (ns) | Over 2.0 ns |
|---|---|---|---|---|
| `lcsram16x16_cross` | 1.496 | 0.240 | 2.368 | 4 of 120 |
| `lcsram16x16_cross_full` | 1.585 | 0.272 | 2.382 | 10 of 120 |

Since the slices agree on the same draws, the difference lies in the draws themselves. The two means are 2.7 standard errors apart, which is unusual for two draws of one distribution, and we have not looked further. The row stays unmet either way and is listed in `signoff/pending` with its figures.

## The asymmetric latch

The wider MN2 makes the leaf and every periphery cell of a row 0.05 um taller and adds no device, so the slice still holds 702 devices. The isolation holds went from 200 to 50 ns steps (section "Step limits"). In the three clean-clone runs at 6e9c3ce the benches took, from their run folders (`tools/run_times.py`), against the three at eb89bb4:

| Bench | Runs | eb89bb4 (s) | 6e9c3ce (s) |
|---|---|---|---|
| `write` | 11 | 769, 758, 762 | 748, 738, 737 |
| `write_mc` | 80 | 736, 737, 737 | 687, 686, 683 |
| `isolation` | 10 | 149, 150, 162 | 187, 176, 170 |
| all | 431 | 2071, 2068, 2057 | 2020, 2001, 2000 |

The isolation bench costs 21 to 38 s more at the finer step, and the writes, which now regenerate faster, save about 70 s together. Each check of `signoff run signoff/lcsram.toml` as it printed its time in the runs at 6e9c3ce:

| Check | Run on cores 0-1 | Run on cores 2-3 | Run on cores 4-5 |
|---|---|---|---|
| `drc` | 29 s | 36 s | 40 s |
| `lvs` | 20 s | 26 s | 33 s |
| `pex` | 20 s | 26 s | 33 s |
| `spec` | 1041 s | 1032 s | 1030 s |
| `faults` | 144 s | 148 s | 143 s |
| the whole `.ci/run` | 1195 s | 1191 s | 1184 s |

## The whole block

The whole block `lcsram16x16` adds its DRC, LVS and extraction, `make check` and `make klayout-lvs` on it, the standby bench, which now runs on it, two own tests and the guard-ring fault on its ring. In the three clean-clone runs at 6f64cd2, each check of `signoff run signoff/lcsram.toml` as it printed its time:

| Check | Run on cores 0-1 | Run on cores 2-3 | Run on cores 4-5 |
|---|---|---|---|
| `drc` | 36 s | 42 s | 51 s |
| `lvs` | 49 s | 45 s | 44 s |
| `pex` | 49 s | 45 s | 44 s |
| `spec` | 1479 s | 1471 s | 1474 s |
| `faults` | 269 s | 267 s | 265 s |
| the whole `.ci/run` | 1761 s | 1751 s | 1752 s |

The benches and faults that changed, from their run folders (`tools/run_times.py`) and from the first to the last file of each fault's folder:

| Item | Runs | 6e9c3ce, on the slice (s) | 93a41f5, three patterns at every point (s) | 6f64cd2, uniform patterns at 27 C (s) |
|---|---|---|---|---|
| `standby` | 11 | 31 (at 66b8f6f) | 752, 763, 754 | 389, 373, 377 |
| `rwl_source_standby` fault | 10 | 46 (at 66b8f6f) | 457 (cores 0-1) | 224, 219, 220 |
| `quarter_width_read` fault | 10 | 86 (at 66b8f6f) | 89 (cores 0-1) | 92, 94, 95 |
| all benches of the spec | 431 | 2020, 2001, 2000 | 2970, 2952, 2984 | 2887, 2862, 2880 |

A standby run on the block at tt -40 C took 40.5 s of CPU with all three patterns and 22.3 s with the checkerboard alone (the deck of the run at 93a41f5, ngspice alone on a free core). Of the 22.3 s, about 6 s are the operating point, 3.5 s the 1 us settle, 6 s the hold, read and wake, and the rest the 768 measures over the cells. The uniform patterns are therefore taken at 27 C alone, where the row `block_standby` reads them, and the runs at 6f64cd2 took 226 to 245 s less than those at 93a41f5. No row reads them at the other points.

The benches that did not change took longer at 6f64cd2 than at 6e9c3ce (`write` 940 to 966 s against 737 to 748 s, `write_mc` 852 to 868 s against 683 to 687 s). The write run at ss -40 C 1.08 V of the run on cores 0-1 took 62.8 s of CPU alone on a free core afterwards, against 56.6 s for the same case at 66b8f6f, so the host was slower that day, as it was between the runs at dd1b9ac and 262629f.

The own tests gain `block-standby-against-parts` (a standby run at tt 27 C and the power bench, 40 s) and `block-wake-as-slice` (the wake at ss -40 C on the slice and on the block, 29 s), both timed alone with `tclsh tests/cell_benches.test -match`. They run on the one core beside the sign-off. All own tests together took 6 min 21 s in one run of `tests/run.tcl` on the tree of 93a41f5, well within the sign-off beside them. `make klayout-lvs` and `make check` took 4.2 and 10.7 s on the block alone.

The block's CPU per simulated ns, from its wake run at ss -40 C 1.08 V (the deck of `signoff sim` on the tree of 5a60a99 rerun on the block by `tools/on_block.tcl`, ngspice alone on a free core): 18.8 s in all, of which 5.9 s are the operating point, so the 6.5 ns transient at 20 ps steps took 12.8 s, 1.97 s per ns. The same deck on `lcsram16x16_cross_full` took 0.74 s per ns. The pattern's budget below rests on the block's figure, against the 3.4 s per ns that the plan scaled from the slice.

## Still to come

The items still to come, each at the slow rate, 1.23 times a fast run, as the runs at dd1b9ac and 262629f differed. The pattern's estimate rests on the block's wake run, the others on the plan ("Build and CI" in the architecture).

| Item | What the figure rests on | Fast run (min) | Slow run (min) |
|---|---|---|---|
| The wake's own mismatch row, 40 runs at ss -40 C | 7.7 s of CPU for one wake run on the whole slice at ss -40 C (the deck of the run at dee2d15, ngspice alone), two runs at a time | 2.6 | 3.2 |
| Three pattern runs of the extracted block | the plan's 55 ns each at the block's measured 1.97 s of CPU per simulated ns and 6 s for its operating point, packed on two cores as two and one | 3.8 | 4.7 |
| Liberty at three corners with signoff's models check | the plan | 10 | 12.3 |
| The CAM's sign-off | the plan | 5 | 6.2 |
| All | | 21.4 | 26.4 |

With the slowest present run, 29.4 minutes at 6f64cd2, CI would take about 55.8 minutes in a slow run once these come, against 60. That leaves about 4 minutes, so the pattern and Liberty work must make room before it adds its runs.

Each issue that adds a bench records the CPU of its runs here and holds the whole run to 60 minutes.
