# Studies

This folder holds the one-off studies of the bit cell, which neither the build nor `make mc` runs.

| Study | Question | Commit | Result |
|---|---|---|---|
| `tie_study.tcl` (inside Magic) | What does a leaf with its own ties cost in pitch against a leaf without ties and a tap column? | not recorded | `doc/cell_sizing.md`, section "Ties in the leaf or in a tap strip" |
| `size_sweep.sh` | Do the 42 size sets of the retention study draw without a Magic rule error, and do they pass the own checks and the kit's DRC and LVS? | not recorded | `doc/cell_sizing.md`, section "Wide pull-ups" |
| `lobe_sensitivity.sh` | Which latch or write device sets the stored-0 hold lobe at 0.27 V, fs 1.32 V 125 C? | not recorded | `doc/cell_sizing.md`, section "What sets the retention voltage" |
| `size_study.sh` | Which pull-up and pull-down sizes keep the retention voltage at or below 0.27 V over the 40 mismatch samples at fs? | de401d9 (extracted), 2bfcb93 (schematic) | `doc/cell_sizing.md`, section "Sizes tried" |
| `review_sweeps.sh` | Does a longer WWL-to-RWL delay save the write of "1" after a read at ss -40 C, and how long does an unselected "1" survive WBL held at 0 at fs 125 C? | not recorded | `doc/design_review.rst`, section "Second review of the plan", cases 1 and 2 |
| `variant_study.sh` | Does MN1's source on WWL instead of VSS let the write of "1" follow an access, and what does it cost in retention and standby power? | 5cf1045 | `doc/cell_sizing.md`, section "MN1's source on VSS or on WWL" |
| `recovery_study.sh` | How long must the VSS cell wait after an access before a write of "1" meets 2.0 ns at ss -40 C 1.08 V? | 4631753 | `doc/cell_sizing.md`, section "MN1's source on VSS or on WWL", and `doc/design_review.rst`, section "Third review: write and retention after the first extracted cell", case 12 |
| `mw_study.sh` with `mw_summary.py` | Which MW size trades the write of "1" over mismatch against the stored-0 lobe? | 344bdc3 (1.20 um pull-ups), 97396fc (1.50 um pull-ups) | `doc/cell_sizing.md`, section "MW against retention" |
| `mw_study.sh` with `mw_summary.py` | Which MW size meets the 8x standby ratio and still writes every sample in 2.0 ns? | f64726c | `doc/cell_sizing.md`, section "Standby power" |
| `wake_study.sh` | How do the read device's width and the RWL output stage trade the wake at ss -40 C against the cells' standby power? | 7c804b1 | `doc/periphery.md`, section "Wake study" |
| `write_path_study.sh` | Which WWL output width, write delay stage count and RWL output NMOS write fastest through the real drivers, and what does the WWL driver cost in standby? | c0d230b | `doc/periphery.md`, section "Write path study" |
| `mw_write_study.sh` | Does a wider MW save the write of "1" after a read over mismatch at ss -40 C, and what does it do to the standby ratio? | 08a0a3c | `doc/periphery.md`, section "Write path study" |
| `step_study.sh` | Which step limits of the slice benches keep every figure within the stated tolerance of a finer step, and what does each save? Also the drv bisection and the slice's standby nodesets, each against its absence | 9e747bd (ss, ff and fs), c76cab5 (tt), b21de2c (drv at ss, nodesets) | `doc/ci_budget.md`, sections "The levers, each on its own" and "Step limits" |
| `lever_cpu.sh` | What CPU does each lever of the write bench save on its own, the slice without idle pull-ups and the shared transients, and do the writes keep their figures? | b21de2c | `doc/ci_budget.md`, section "The levers, each on its own" |
| `slice_draws.sh` | Do the write_mc samples on the slice without idle WWL pull-ups come from the same distribution as on the slice with every driver whole? | 15da9f1 | `doc/ci_budget.md`, section "The mismatch samples on the bench slice" |
| `latch_study.sh` with `latch_summary.py` | Which MN2 width and MW size write "1" over mismatch through the real drivers with the best standby ratio, while the stored-0 lobe keeps 3.6 sigma? | ef8cff8 | `doc/cell_sizing.md`, section "The asymmetric latch" |
| `block_slice.sh` | Do the write bench's cases and the wake at ss -40 C 1.08 V give the same figures on the whole block as on the slices they run on? | 5a60a99 | `doc/periphery.md`, section "The slice against the block" |

The size, variant, recovery, MW, wake, write path, step, lever, draws, latch and block-slice studies build a copy of a commit under `build/study/` and leave the committed files alone. The copy is of `HEAD` unless `REV`, or the recovery study's first argument, names another commit, so a change that is not committed takes no part in a study. The variant, MW and latch studies read their runs with the copy's `tools/run_table.py`.
