# CI budget

CI must finish within 60 minutes on a two-core machine. The plan splits that into 5 minutes to build, 5 minutes of own tests, 30 minutes for `signoff run signoff/lcsram.toml` and 15 minutes for `signoff run signoff/cam.toml`. Every ngspice run uses one thread and its own folder, and every search is bounded by a step count.

## Measured

The figures below were taken on this machine (8 cores), each step pinned to two cores by `taskset`, one step at a time in a fresh clone with a copy of the shared folder beside it. The whole of `.ci/run` on such a clone, pinned to two other cores (`taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run`), took 117 s of wall time and 154 s of CPU, and ended with exit 0 and "176 passed, 0 failed". A run of the same command without the shared copy beside the clone took 129 s, so a spread of about 10 % between runs is to be expected.

| Step | Command | Wall (s) | CPU (s) | Budget |
|---|---|---|---|---|
| Build | `make all` (four layouts, four netlists) | 3.4 | 3.4 | 5 min |
| Own tests | `make test-own` (176 tcltest cases, of which 75 run the own layout checks on generated cases) | 36.4 | 35.9 | 5 min |
| Own layout checks | `make check` (LU.b and wide metal on four cells, the ring check on the array) | 8.6 | 8.6 | in the own tests' 5 min |
| Kit's KLayout LVS | `make klayout-lvs` (`lcsram_bit` and `lcsram_array16x16`) | 7.0 | 7.0 | in the own tests' 5 min |
| LCSRAM sign-off | `signoff run signoff/lcsram.toml` | 60.0 | 99.8 | 30 min |
| CAM sign-off | `signoff run signoff/cam.toml` | 0.5 | 0.6 | 15 min |

Within the LCSRAM sign-off of the clean-clone run, `signoff` reported these check times:

| Check | Seconds |
|---|---|
| drc (kit's KLayout deck on `lcsram_bit` and `lcsram_array16x16`) | 11 |
| lvs | 4 |
| pex | 4 |
| spec (benches `write_cell` and `wbl_hold`) | 41 |
| faults (the guard-ring gap: a copy of the project, `make layout` and `make check` twice) | 17 |

The spec time is almost all `write_cell`: 10 corner points for `write_cell` and `write_after_read` (both from one run of the deck) and 80 mismatch runs for `write_cell_mc`, each a 15 ns transient done twice. `wbl_hold` is one 1.12 us transient at fs.

## Outlook

The cell benches of the next issues add about 250 DC runs of a few seconds each, which fits the LCSRAM slot. The transients of the cross slice and the pattern runs of the full block are the large items, and their CPU time per run is recorded here as each bench is added.
