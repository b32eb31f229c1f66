# CI budget

CI must finish within 60 minutes on a two-core machine. The benches still to come (the whole block's DRC, LVS and extraction, three pattern runs of the extracted block, its standby point, the wake's own mismatch row, Liberty at three corners and the CAM) need about 37 minutes in a slow run, so the present CI is held to at most 23 minutes, taken as the slowest of three clean-clone runs on two pinned cores:

```
d=$(mktemp -d) && git clone -q . $d && cd $d && taskset -c 0,1 bash -c 'HOME=$(mktemp -d) CI=true bash .ci/run'
```

Every corner point, temperature, mismatch sample and fault stays in, and every figure stays within the tolerance stated below. Every ngspice run uses one thread and its own folder, and every search and simulation length is bounded by a count or a fixed window.

## Clean-clone runs

All runs were made on this machine, a virtual machine with 8 cores whose host load varies, pinned with `taskset -c 0,1`, with nothing else of ours running beside them unless noted.

| Commit | Wall time | User CPU | Result |
|---|---|---|---|
| dd1b9ac | 2684 s (44 min 44 s) | 4380 s | exit 0, 428 passed, 3 listed misses |
| 262629f (only this file changed) | 3262 s (54 min 23 s) | 5388 s | exit 0, the same |
| 191aafe | 1608 s (26 min 48 s) | 2932 s | exit 0, 436 passed, 3 listed misses |
| 0b43a4c | 1434 s (23 min 54 s) | 2593 s | exit 1: `rbl-hand`, a listed miss, passed |
| 7c31fc6 | 1341 s (22 min 21 s) | 2396 s | exit 0, 443 passed, 2 listed misses |
| RUNS | | | |

The two runs at dd1b9ac and 262629f show how much the same work can vary, 23 % in user CPU. The runs from 191aafe on came after the changes below, one group at a time.

## Where the time goes

`make test` runs the own tests, `make check` and `make klayout-lvs` on one core beside `signoff run signoff/lcsram.toml`, which keeps both cores busy with simulations, and prints their log after it. The table gives the wall time of each bench's runs in the clean-clone run at 7c31fc6, from the times of each run's deck and log, so a run that shared its core with the own tests counts its waiting too. The own tests, checks and KLayout LVS took 300 s of CPU in all (`make test-own`, `make check` and `make klayout-lvs` on one core in the clone of 191aafe).

| Bench | Runs | Wall time (s) | Per run (s) |
|---|---|---|---|
| `write_mc` | 80 | 759 | 9.5 |
| `write` | 11 | 499 | 45.3 |
| `isolation` | 10 | 215 | 21.5 |
| `drv` | 95 | 215 | 2.3 |
| `wake` | 15 | 153 | 10.2 |
| `disturb` | 40 | 114 | 2.9 |
| `standby` | 11 | 72 | 6.5 |
| `write_cell` | 90 | 69 | 0.8 |
| `snm` | 55 | 46 | 0.8 |
| the rest | 34 | 11 | |

The faults took 230 s of wall time in that run, DRC 42 s, LVS and extraction 34 s each.

## What was changed

| Change | Saves | Figures |
|---|---|---|
| The slice decks include `benches/slice_standby.sp`, nodesets of every word and bit line at its standby level. At -40 C the slice's operating point failed the plain Newton iteration and took about 600 iterations of gmin stepping; from these levels it takes about 40. | 2 to 3 s of every slice run at -40 C | the same operating point. Gmin stepping had dropped the standby bench's own nodesets, which is how the -40 C column powers came out wrong (`doc/periphery.md`, section "Standby power") |
| `drv` finds the lowest open supply by bisection at the same 5 mV steps, with 0.27 V run second for its lobes, 7 or 8 points against 50 to 62. | 85 % of `drv` | the same. `drv-bisection-agrees` runs the step-by-step walk on the same deck at fs 125 C and compares every figure |
| The idle rows of the slice take `wwl_hold`, the WWL driver without its output pull-up, 702 devices against 942 (`doc/periphery.md`, section "Idle rows"). `lcsram16x16_cross_full` keeps every driver whole for comparison. | a quarter of every slice run | within 0.16 ps for the six writes at ss -40 C; `slice-as-full` holds the write of "1" after a read to 1 ps. The mismatch samples draw other numbers, see below |
| The write bench times the write from standby in the same transient as the write after a write of the other value, whose access it is, and starts a write from standby 1 ns after its operating point instead of after an empty access window. | four transients for six writes | the same stimulus and operating point |
| Writes take 40 ps steps, and a write within 40 ps of the 2.0 ns limit is run again at 20 ps. | a quarter of `write` and `write_mc` | see "Step limits" |
| The wake takes 20 ps steps instead of 10 ps, the standby and isolation holds 200 ns instead of 20 ns, and the disturb windows 20 ns instead of 2 ns. | 40 % of `wake`, 70 % of `disturb`, some of the holds | see "Step limits" |
| A deck whose first case matches the netlist as read runs it without `reset`, which reloads the slice in about a second. | one reload in each `write`, `write_mc` and `isolation` run | the same |
| The standby power of the periphery cells and the three cell columns moved to `benches/standby_power.sp`, which runs at tt 27 C alone. Before, they were simulated in every standby run and in its fault. | a third of every standby run | within 0.2 % at tt 27 C |
| The own tests, `make check` and `make klayout-lvs` run beside the sign-off instead of before it. `klayout-lvs-good` and its two failing cases take the two bit cells, since `make test` runs the target on every cell, and the guard-ring fault runs `make check-rings`. | about 5 minutes of one idle core | none |

## Step limits

`studies/step_study.sh` reruns a bench at one corner point with its deck changed by a sed expression, once per variant, and prints the figures and the user CPU. The runs below were made at commit 9e747bd, whose decks are those of this release but for the band of the write rerun, which was 20 ps then. CPU is that of the whole `signoff sim`, extraction included.

| Bench, corner | Variant | Figures | CPU (s) |
|---|---|---|---|
| `wake`, ss -40 C 1.08 V | 5 ps | `wake_to_read_ns` 1.6858, `rbl_ns` 1.4033, `row_energy_fj` 202.48 | 25.3 |
| | 10 ps (before) | 1.6854, 1.4033, 202.47 | 16.8 |
| | 20 ps (chosen) | 1.6835, 1.4028, 202.49 | 14.0 |
| `write`, ss -40 C 1.08 V | 20 ps | slowest 1.5498 ns (write of "1" after a write); write of "0" after a write 1.2940 ns; `wwl_far_v` 0.99394 V | 52.3 |
| | 40 ps (chosen) | slowest 1.5486 ns; write of "0" after a write 1.2764 ns; 0.99383 V | 43.1 |
| `write`, ff -40 C 1.08 V | 20 ps | slowest 0.6048 ns; write of "1" from standby 0.4583 ns | 57.4 |
| | 40 ps (chosen) | slowest 0.6023 ns; write of "1" from standby 0.4473 ns | 31.1 |
| `write_mc`, ss -40 C 1.08 V, 40 samples | 20 ps | worst 2.0849 ns, 1 over 2.0 ns | 543.5 |
| | 40 ps and the rerun (chosen) | worst 2.0840 ns, 1 over, one sample rerun; no sample moved by more than 2.7 ps | 354.1 |
| `isolation`, ss -40 C 1.08 V | 20 ns (before) | 0 errors, `wwl_far_v` 0.984735 V, `rbl_long_read_v` 0.301691 V | 32.4 |
| | 200 ns (chosen) | 0 errors, 0.984735 V, 0.301696 V | 23.5 |
| `isolation`, fs 125 C 1.32 V | 20 ns (before) | 0 errors, 1.16853 V, 0.302347 V | 24.5 |
| | 200 ns (chosen) | 0 errors, 1.16853 V, 0.302308 V | 17.1 |
| `standby`, fs 125 C 1.32 V | 20 ns (before) | 0 lost, `hold_margin_mv` 296.602 | 7.6 |
| | 200 ns (chosen) | 0 lost, 296.600 | 7.2 |
| `disturb`, tt 27 C | 2 ns (before) | no flip, lowest N1 of a stored 1 234.713 mV, highest of a stored 0 63.849 mV | 2.7 |
| | 20 ns (chosen) | the same to the last printed digit | 2.2 |

The stated tolerance follows from these runs. A write time moves by at most 18 ps at 40 ps steps (the write of "0" after a write at ss -40 C; the write of "1" from standby at ff -40 C moves by 11 ps), the slowest write, which the row reads, by 2.5 ps, and a sample of the mismatch row by 2.7 ps. The wake moves by 2 ps, the levels by 0.3 mV at most (the far-cell WWL at ff -40 C), and no count of errors, flips or lost values changes.

Over the 80 samples of the mismatch row on the full slice the 40 ps step moved no sample by more than 3.4 ps (one-off reruns of the decks of the sign-off run at 42aa92e). A write whose figure at 40 ps lies within 40 ps of the limit, twice the largest error seen, is run again at 20 ps, so no verdict rests on the coarser step. Without that rerun, sample 6 of the full slice would have passed at 1.99977 ns against 2.00144 ns at 20 ps. A 100 ps step, tried first, moved the write of "1" after a read by 57 ps, and trtol, reltol and Gear integration bought nothing at 40 ps.

## The mismatch samples on the bench slice

Each device of the kit draws its own mismatch, in netlist order, so the same seeds give other samples once the idle rows lose their pull-ups. On the same draws the two slices agree: with the mismatch of the idle pull-ups switched off in the full slice, which then draws as the bench slice does, samples 1 to 12 at ss -40 C came out within 5 ps of the bench slice's (one-off reruns of the study's full-slice decks at 15da9f1, against the clean-clone run at 7c31fc6). The row `write_time_mc` misses 2.0 ns in 1 of its 80 samples on the bench slice (ss sample 11, 2.084 ns) against 5 of 80 on the full slice at 42aa92e. Over 120 samples at ss -40 C, `studies/slice_draws.sh` at commit 15da9f1 gave:

| Slice | Mean (ns) | Sigma (ns) | Worst (ns) | Over 2.0 ns |
|---|---|---|---|---|
| `lcsram16x16_cross` | 1.496 | 0.240 | 2.368 | 4 of 120 |
| `lcsram16x16_cross_full` | 1.585 | 0.272 | 2.382 | 10 of 120 |

Since the slices agree on the same draws, the difference lies in the draws themselves. The two means are 2.7 standard errors apart, which is unusual for two draws of one distribution, and we have not looked further. The row stays unmet either way and is listed in `signoff/pending` with both figures.

## Still to come

The items of the block, gating and sequencer steps were estimated at about 30 minutes of two cores in a fast run and 37 in a slow one, scaled from the slice and not yet measured on the block. Each issue that adds a bench records the CPU time of its runs here and holds the whole run to 60 minutes.
