# esktile

esktile is a Tcl library of layout primitives for the IHP SG13G2 1.2 V CMOS process, driven from Magic with the kit's own tech file, and the memory blocks we build from it. The first block is a 16x16 leakage-controlled SRAM (LCSRAM) whose read word line is the cell supply, so idle rows sit at VCC = 0.3 V and leak little. The second is an 8x8 CAM built from the same storage cell. The design follows "Leakage Controlled Read Stable Static Random Access Memories" (Section II).

Every layout, netlist and view is made by `make` from the sources in this repository. Sizes are written once, in the block dict (`blocks/lcsram16x16.tcl`), and both the layout generator and the netlister read them from there.

## Set-up

On a machine with the tools below, two commands are needed:

```
make          # builds every layout, netlist and view from source into build/
make test     # runs the own tests beside signoff run on every configuration, and fails when any run fails
```

`bash .ci/run` does the same from a clean clone, installs what is missing from Debian's packages, and prints the open list `signoff/pending` at the end.

| Tool | Used for |
|---|---|
| Magic 8.3 (at least 8.3.573, the kit's minimum) | drawing the cells with esktile, writing .mag and GDS |
| KLayout | the kit's DRC deck, run by `signoff` |
| netgen | LVS, run by `signoff` |
| ngspice | benches, run by `signoff` |
| tclsh 8.6 with tcltest | the netlister and the own tests |
| `signoff` | the project's sign-off command |
| IHP SG13G2 kit under `$PDK_ROOT` | tech files, DRC deck and device models |
| Python 3 with numpy (`$PYTHON_EXE`) | the own layout checks and `tools/snm_square.py` |
| Python 3 with matplotlib (Debian's `python3-matplotlib`) | the histograms of `make mc`, outside CI only |

`signoff` is the project's tested sign-off command (`signoff help`). It runs the kit's DRC, LVS, extraction and the benches on the extracted netlists at every corner, and holds each figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`, which is the case today.

`signoff` matches layouts with Magic and netgen, while the specification asks for the kit's KLayout LVS. Until it can run that deck, `make klayout-lvs` runs the kit's `run_lvs.py` on every cell against a CDL view that the netlister types from the same dict, and `make test` includes it. This stands open in `signoff/pending` as a `tool:` row.

Every tool and package that the specification names is served on this machine, so none was replaced.

## Layout

| Folder | Contents |
|---|---|
| `esktile/` | the Tcl package: rules, painting helpers, block dict checks, and the primitives `matched_pair`, `access_stack`, `folded_device`, `tap_strip`, `guard_ring` and `tiler` |
| `blocks/` | the block dict and one generator file per cell |
| `netlist/` | the netlister and the schematic netlists it writes (committed) |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | sign-off configurations, the locked limits and the open list |
| `tests/` | own tests (tcltest), with inputs we write in `tests/cases/` |
| `checks/` | the own layout checks in KLayout Python, run by `make check` |
| `tools/` | the Magic driver for `make layout`, the per-run table of a `signoff sim` (`run_table.py`), the brute-force SNM square, the mismatch report of `make mc`, a layer-by-layer GDS XOR, the CPU time of each sign-off run (`bench_times.sh`), each bench's time from a sign-off run's folders (`run_times.py`), the comparison of two sign-off runs, row by row (`compare_reports.py`) and run by run (`compare_runs.py`), used for `doc/ci_budget.md`, the standby bench's stored pattern (`block_pattern.tcl`), a slice run's deck rerun on the whole block (`on_block.tcl`) and the floorplan picture (`floorplan.py`) |
| `studies/` | the tie study, the write and hold sweeps, the size sweep and sizing study, the lobe sensitivity and the write studies (`variant_study.sh`, `recovery_study.sh`, `mw_study.sh`) of the bit cell, the wake study of the read path, and the step limits and mismatch draws of the slice benches, each written for one design question and listed in `studies/README.md` |
| `doc/` | design notes, the design review table and the CI budget |

The package is loaded inside Magic started with the kit's rc file:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
% lappend auto_path /path/to/esktile-checkout
% package require esktile
```

`make check` runs the own layout checks in `checks/` (LU.b, wide-metal spacing, and the guard ring and taps of every tile) on the built GDS, and `make test` includes it. See `doc/layout_checks.md`.

Each generator follows the kit's idiom: `NAME_defaults`, `NAME_check` and `NAME_draw` take one dict, geometry is painted relative to the box, and the draw returns its extents. The committed netlists are refreshed from the dict with `make update-netlist`, and `signoff` compares them with freshly generated ones on every run.

The floorplan of the top cell `lcsram16x16` below is generated by `make floorplan` from the built GDS with `tools/floorplan.py`, which draws it with KLayout's Python module (`$PYTHON_EXE`). It shows the layers from NWell to Metal3 and the pin names read from the top cell's labels. The bit array is marked with its tap strips and guard ring, the WWL and RWL driver columns sit on its left, and the RBL precharge, sense inverter and WBL driver rows and the write delay sit below it.

![Floorplan of lcsram16x16 with its pins, regions, layer legend and a 10 um scale](doc/lcsram16x16.png)

## Status

The bit cell `lcsram_bit` has MN1's source on the row's WWL (the block dict's `mn1_source`), which the write study chose over the paper's VSS source, 1.50/0.13 um pull-ups, a 0.70/0.30 um write device, which the standby study chose, and an asymmetric latch, MN2 at 0.45/0.13 um against 0.30/0.13 um for MN1, which the latch study chose (4.03 x 3.83 um, 15.43 um2). `lcsram_bit_alt` keeps the VSS cell buildable (3.52 x 3.83 um). Both cells, the 16x16 bit array `lcsram_array16x16` (tap strips every 8 columns and a guard ring, 16.30 um2 per bit in the tiled core), the periphery cells `wwl_driver`, `rwl_driver`, `write_delay`, `rbl_precharge`, `sense_inverter` and `wbl_driver`, the cross slice `lcsram16x16_cross` (the array with every driver, precharge, sense and write cell, devices only in row 15 and column 15, and the WWL drivers of the other rows without the pull-up that no bench turns on), `lcsram16x16_cross_full` (the same with every WWL driver whole, on which the wake runs, while the write and isolation benches run on `lcsram16x16_cross`), and the whole block `lcsram16x16` (85.13 x 72.72 um, 24.20 um2 per bit, 63.8 % of it bit cells, with no fill, so its DRC runs without the density rules, which apply to the chip that integrates it) pass DRC on the kit's KLayout deck, LVS and extraction in `signoff`, and the kit's KLayout LVS in `make klayout-lvs`. `make check` passes on every drawn cell and all four tiles, and the guard-ring gap fault, a cut in the block's ring, is caught by the ring check. On the extracted cell the retention, read-SNM, read-disturb, cell-level write, N-curve and WBL-hold rows are met at every corner and over mismatch (`doc/cell_sizing.md`). The standby-ratio row is met at tt 27 C, where the specification states it (8.54x). At 125 C, at fs 27 C and in some mismatch samples at tt 27 C the ratio is below 8x. On the extracted cross slice the wake-to-read row is met (1.686 ns at ss -40 C with DOUT unloaded), the quarter-width read fault is caught (3.10 ns), and the write rows are met through the real drivers, nominal (1.50 ns at ss -40 C from ideal 50 ps input edges, the far cell written "1" while the other 15 bits of its row are written "0", one cycle after a write of the opposite word) and over its 40 mismatch samples at ss and at sf -40 C (1.92 ns at worst), while 2 of 80 further samples at ss -40 C, which the row does not run, take up to 2.16 ns (`doc/cell_sizing.md`, section "The asymmetric latch"). The standby-hold row is met on the whole block and the isolation row on the cross slice at every corner, -40 and 125 C, and both RWL-source faults are caught at 125 C. At tt 27 C the whole block draws 25.23 nW in standby with every cell storing "0", the pattern that leaks most, against the 1.0 nW of its stretch row, 15.0 nW of it in the WWL drivers, and within 3 % of the sum of its cells' own figures. The wake and every write at ss -40 C come out within 0.7 % on the block and on the slices, apart from two writes of "1" that are 3 % faster on the block. See `doc/periphery.md`. Two runs stay outside CI: `make mc` (300 mismatch samples of the drv and snm benches at tt and fs, report in `doc/mc/report.md`) and `make crossings` (retention at fs and ff, 1.32 V and 125 C). Every specification row, part, bench, view and fault that is not built or not met yet stands in `signoff/pending` with its reason. See `doc/cell_sizing.md` for the cell, `doc/array.md` for the array, `doc/periphery.md` for the periphery, the cross slice and the read, write, standby and isolation benches, `doc/layout_checks.md` for the own checks, `doc/ci_budget.md` for the time CI takes and `doc/design_review.rst` for the review findings and the runs that cover them.
