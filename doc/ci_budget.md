# CI budget

CI must finish within 60 minutes on a two-core machine. The plan splits that into 5 minutes to build, 5 minutes of own tests, 30 minutes for `signoff run signoff/lcsram.toml` and 15 minutes for `signoff run signoff/cam.toml`. Every ngspice run uses one thread and its own folder, and every search is bounded by a step count.

## Measured

The figures below were taken on this machine (8 cores) in a fresh clone of commit b268929 with a copy of the shared folder beside it, while other study runs used three further cores. The whole of `.ci/run`, pinned to two cores (`taskset -c 0,1 bash -c 'time (HOME=$(mktemp -d) CI=true bash .ci/run)'`), took 530 s of wall time and 665 s of user CPU, and ended with exit 0 and "266 passed, 2 failed", the two failures being the listed misses `drv-check-tt` and `drv-check-fs`. The run printed 3 s for the build and 527 s for the own tests and both sign-off runs.

The same command in a fresh clone of commit bc7ae69, which adds the N-curve, leak and disturb benches and their tests, took 611 s of wall time and 792 s of user CPU (4 s to build, 607 s for the tests and both sign-off runs), and ended with exit 0 and "302 passed, 2 failed", the same two listed misses. `make mc` ran on the other six cores at the same time.

In a fresh clone of commit 0b160ea, which adds the read path and the cross slice, the same command took 900 s of wall time and 1210 s of user CPU (9 s to build, 891 s for the tests and both sign-off runs), and ended with exit 0 and "346 passed, 2 failed", the same two listed misses. Within it the LCSRAM sign-off took 39 s for drc, 15 s each for lvs and pex, 518 s for spec and 83 s for the two faults, so it stays inside its 30-minute share with about 18 minutes to spare.

Within the LCSRAM sign-off of that run, `signoff` reported these check times:

| Check | Seconds |
|---|---|
| drc (kit's KLayout deck on `lcsram_bit`, `lcsram_bit_alt` and `lcsram_array16x16`) | 27 |
| lvs | 16 |
| pex | 16 |
| spec (benches `snm`, `drv`, `write_cell`, `leak` and `wbl_hold`) | 334 |
| faults (the guard-ring gap: a copy of the project, `make layout` and `make check` twice) | 20 |

The write path adds the two largest benches. On this machine, `signoff run signoff/lcsram.toml` at commit aacd2eb took 13 min 59 s of wall time and 86 min of user CPU on eight threads, while a study used one more core, and its spec check took 744 s. That is about 70 minutes of CPU more than the run at 0b160ea, nearly all of it the write benches below. On two cores this is about 43 minutes for the LCSRAM sign-off alone, over its 30-minute share of the plan but inside the 60 minutes of the whole CI while the CAM is not built. The clean-clone run that checks this is reported with the issue that added the write path.

The standby and isolation benches add 21 transients of the slice, and their two fault entries add 20 more on a rebuilt copy. To make room, the slice decks stopped taking an operating point of their own before each transient. They did so only to read their times back from sources, and an operating point of the slice alone took 6.8 to 9.3 s of CPU (sample 30 of `write_mc` at ss -40 C, timed with ngspice's `rusage`). Since commit 04c96c5 the times reach the control section through `.csparam`, and each transient still starts from its own operating point. The figures did not move: sample 30 of `write_mc` still gives 2.12407 ns, and the nominal write at ss -40 C 1.54983 ns. `signoff run signoff/lcsram.toml` at commit d367077 took 616 s for spec and 171 s for the four faults on eight threads, against 744 s for spec at aacd2eb.

In a fresh clone of commit dd1b9ac, with an empty HOME and pinned to two cores (`taskset -c 0,1`), `.ci/run` took 2684 s (44 min 44 s) of wall time and 4380 s of user CPU, and ended with exit 0 and "428 passed, 3 failed", the three failures being the listed misses `drv-check-tt`, `drv-check-fs` and `rbl-hand`. Within it the LCSRAM sign-off took 28 s for drc, 14 s each for lvs and pex, 1863 s for spec and 460 s for the four faults, and ended SIGNOFF OPEN on `pattern` and `write_time_mc`, which are listed. The spec check took 2454 s in the clean-clone run at 60e5d29, before the standby and isolation benches and beside a second clean clone on two other cores. The drop fits the operating points that the slice decks no longer take, but the two runs were not made under the same load, and we did not time the change on its own. The whole run is 15 minutes inside the 60 minutes. The LCSRAM sign-off alone is about 40 minutes (2379 s), still over its 30-minute share of the plan, while the CAM's share is not yet used.

The same command in a fresh clone of commit 262629f, which changes only this file, ran right after on the same two cores. It took 3262 s (54 min 23 s) of wall time and 5388 s of user CPU, with exit 0, the same "428 passed, 3 failed" and the same verdicts. Within it spec took 2292 s and the faults 534 s, and lvs, pex and drc each took about 1.5 times as long as in the first run. The work was the same, so the machine was slower, and the user CPU of the whole run varied by 23 % between the two. That run left 5.6 minutes of the 60. The next bench on the slice has to make room in the budget before it is added.

## CPU per bench run

`tools/bench_times.sh` reruns each run that the last `signoff run signoff/lcsram.toml` left, one at a time on one core, and sums the mismatch samples of each corner. The corner points of one bench differ by less than 20 %, so the table gives the range.

| Bench | Runs in the sign-off | CPU per run (s) | CPU in all (s) |
|---|---|---|---|
| `snm` (read and hold butterfly, 201 points each) | 15 corner points, 40 samples at tt | 0.34 to 0.37 | 19 |
| `drv` (up to 71 supply steps, two butterflies each) | 15 corner points, 40 samples each at tt and fs | 4.3 to 6.1 | 496 |
| `write_cell` (six transients of 10.8 ns, one for each value and start, and a DC sweep for the trip point) | 10 corner points, 40 samples each at ss and sf -40 C | 0.58 to 1.06 | 61 |
| `leak` (six operating points and the ratio post script) | 1, at tt | 0.27 | 0.3 |
| `ncurve` (four DC sweeps of 1,081 points) | 10 corner points | 0.37 to 0.52 | 4 |
| `disturb` (four transients of up to 17 us) | 40 samples at tt | 1.6 | 64 |
| `wake` (one 6.5 ns transient of the extracted `lcsram16x16_cross`, KLU) | 10 corner points for `wake_to_read`, 5 for `row_energy`, and 10 more in the quarter-width fault | 11.5 to 20.2 | 219 and about 150 in the fault |
| `sense_trip` (one DC sweep of `sense_inverter`) | 10 corner points | 0.19 to 0.32 | 2.5 |
| `wbl_hold` (a 1.1 us and a 50 us transient and one operating point) | 1, at fs | 0.38 | 0.4 |
| `write` (six transients of 13.1 ns of the extracted `lcsram16x16_cross`, KLU) | 10 corner points for `write_time`, one more at ff -40 C 1.32 V | 98.8 at ss -40 C | about 1,090 |
| `write_mc` (one 13.1 ns transient of the extracted slice) | 40 samples each at ss and sf -40 C | 16.2 (sf sample 1) and 19.7 (ss sample 30) | about 1,450 |
| `wwl_leak` (one operating point of the extracted `wwl_driver`) | 1, at tt | under 1 | under 1 |
| `standby` (a 2.006 us transient of the extracted slice with a 20 ns largest step, and the standby periphery and three columns of cells beside it) | 10 corner points for `standby_hold` and `hold_margin`, one at tt 27 C for the power rows, and 10 more in the `rwl_source_standby` fault | 9.4 to 14.7 | 128 and about 120 in the fault |
| `isolation` (two transients of 5.02 us of the extracted slice with a 20 ns largest step) | 10 corner points, and 10 more in the `rwl_source_isolation` fault | 25.0 to 44.8 | 353 and about 350 in the fault |
| `delay_stage` (three 2 ns transients of the extracted slice, own test only) | 1, at tt 27 C, in `tests/cell_benches.test` | 41 | 41 |

`drv` is about 85 % of the spec CPU. Its time follows the points of each sweep, and going from 401 to 201 points halved it. The own tests also run `drv_check` (0.2 s for the 2 us hold, 2.6 s for the 200 us hold, four cases each) and `tools/snm_square.py` (1.6 s per VTC table) through `tests/cell_benches.test`, which took about 40 s in all on this machine.

## Outlook

The write and WBL-hold figures come from `tools/bench_times.sh write_cell leak wbl_hold` after `signoff run signoff/lcsram.toml` at commit 6467ae8, and the leak, N-curve and disturb figures from `tools/bench_times.sh ncurve disturb leak` after the run at commit bde5a9a; the others are from the earlier run. `write_cell` also runs `benches/write_worst.tcl` after each run, which takes 8 ms.

The wake and sense-trip figures come from `tools/bench_times.sh wake sense_trip` after the run at commit f8748b0. The quarter-width fault simulates the wake row once more on a copy, and `signoff` reported 48 s for both faults. The own tests run `benches/rbl_hand.sp` once on the extracted slice at tt (about 20 s) and the tests of the three periphery cells and the slice (`tests/periphery_driver.test`, `tests/periphery_column.test`).

The cell benches of the N-curve, the floating leakage and the read disturb added about 70 s of CPU, most of it the 40 disturb samples. The own tests run the N-curve and the write bench once more on the paper topology and the leak bench with `benches/leak_parts.sp` on the schematic, a few seconds in all. The transients of the cross slice and the pattern runs of the full block are the large items, and their CPU time per run is recorded here as each bench is added.

The `wake`, `standby` and `isolation` figures come from `tools/bench_times.sh standby isolation wake` after the run at commit d367077, and the `write` and `write_mc` figures from one run and two samples of that sign-off rerun alone, each on its own core with `taskset`. The fault runs were not timed, and their figures assume the same time as the design's runs. The write figures at commit 95bfd42 and aacd2eb below are kept for the record: earlier, the `write` figure was the wall time of `signoff sim signoff/lcsram.toml write --corner ss --at temp=-40 --at vdd=1.08 --samples 0` alone on one thread at commit 95bfd42. The `write_mc` range runs from a sixth of that run, for one write of six, to the 35 s that the samples of the sign-off at aacd2eb took while eight ran at once; a sample was not timed alone. The mismatch row runs only the write of "1" after a read, because all six writes took 116 s a sample, and 80 samples of that would not fit the budget. In a one-off rerun of the deck of that run with the maximum step at 100 ps instead of 20 ps, the run took half the time but two of the six write times moved by 6 to 8 %, so the bench keeps 20 ps.
