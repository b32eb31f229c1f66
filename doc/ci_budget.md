# CI budget

CI must finish within 60 minutes on a two-core machine. The plan splits that into 5 minutes to build, 5 minutes of own tests, 30 minutes for `signoff run signoff/lcsram.toml` and 15 minutes for `signoff run signoff/cam.toml`. Every ngspice run uses one thread and its own folder, and every search is bounded by a step count.

## Measured

The figures below were taken on this machine (8 cores) with every step pinned to two cores by `taskset -c 0,1`, one step at a time from the project root. The whole of `.ci/run` on a clean clone with a read-only copy of the shared folder beside it, also pinned to two cores (`taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run`), took 57 s of wall time and 93 s of CPU. An earlier run of the same command, with 37 own tests, took 66 s, so a spread of about 20 % between runs is to be expected.

| Step | Command | Wall (s) | CPU (s) | Budget |
|---|---|---|---|---|
| Build | `make all` | 0.6 | 0.6 | 5 min |
| Own tests | `make test-own` (46 tcltest cases, one Magic run per layout case) | 12.1 | 11.9 | 5 min |
| Kit's KLayout LVS | `make klayout-lvs` | 4.2 | 4.1 | in the own tests' 5 min |
| LCSRAM sign-off | `signoff run signoff/lcsram.toml` | 43.5 | 83.2 | 30 min |
| CAM sign-off | `signoff run signoff/cam.toml` | 0.8 | 0.9 | 15 min |

Within the LCSRAM sign-off of that clean-clone run, `signoff` reported these check times:

| Check | Seconds |
|---|---|
| drc (kit's KLayout deck on `lcsram_bit`) | 11 |
| lvs | 1 |
| pex | 1 |
| spec (benches `write_cell` and `wbl_hold`) | 38 |

The spec time is almost all `write_cell`: 10 corner points for `write_cell` and `write_after_read` (both from one run of the deck) and 80 mismatch runs for `write_cell_mc`, each a 15 ns transient done twice. `wbl_hold` is one 1.12 us transient at fs.

## Outlook

The cell benches of the next issues add about 250 DC runs of a few seconds each, which fits the LCSRAM slot. The transients of the cross slice and the pattern runs of the full block are the large items, and their CPU time per run is recorded here as each bench is added.
