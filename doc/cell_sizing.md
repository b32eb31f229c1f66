# lcsram_bit: layout and sizing

`lcsram_bit` is the six-transistor LCSRAM cell of "Leakage Controlled Read Stable Static Random Access Memories" (Section II). The latch is supplied from RWL, a single write device MW connects N1 to WBL, and the read device MR has its gate on N1, its source on VCC and its drain on RBL. The sizes below are the plan's starting sizes, held in `blocks/lcsram16x16.tcl`.

| Device | Model | Drain | Gate | Source | Bulk | W/L (um) |
|---|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | N1 | N2 | RWL | VDD | 0.30/0.13 |
| MN1 | sg13_lv_nmos | N1 | N2 | VSS | VSS | 0.15/0.13 |
| MP2 | sg13_lv_pmos | N2 | N1 | RWL | VDD | 0.30/0.13 |
| MN2 | sg13_lv_nmos | N2 | N1 | VSS | VSS | 0.15/0.13 |
| MW | sg13_lv_nmos | WBL | WWL | N1 | VSS | 0.50/0.50 |
| MR | sg13_lv_nmos | RBL | N1 | VCC | VSS | 0.60/0.13 |

## Floorplan

The cell is drawn by `blocks/lcsram_bit.tcl` with Magic's own paint commands, without the kit's device generators. The devices are esktile primitives: the pull-down pair MN2/MN1 and the pull-up pair MP2/MP1 are each a `matched_pair`, and MW and MR are each an `access_stack` of one gate. Two gate columns run vertically through an NMOS strip at the bottom and a PMOS strip at the top, so that each inverter of the latch is one straight poly line. The NMOS strip holds N2, MN2, the shared VSS source, MN1, N1 and then MW, so N1 is one diffusion shared by MN1 and MW. The PMOS strip holds N2, MP2, the shared RWL source, MP1 and N1. MR has its own diffusion at the right of the cell, because it shares no node with the latch diffusion.

The cross-coupling is made by two horizontal metal1 lines between the strips, at different heights, so they never cross. N1 reaches the gate of MN2/MP2 through a poly contact on the inner side of that gate, and N2 reaches the gate of MN1/MP1 the same way from the other side. N1 continues on metal1 along the PMOS contact row to the gate contact of MR.

| Net | Layer | Direction |
|---|---|---|
| WBL, RBL | Metal2 | vertical, full height |
| RWL, WWL, VCC | Metal3 | horizontal, full width |
| VSS | Metal1 | horizontal, on the bottom edge, over the substrate tie |
| VDD | Metal1 | horizontal, on the top edge, over the n-well tie |

Every port is labelled on its metal in the top cell. `tests/cases/mixed_2x2.tcl` places the cell 2x2, mirrored about X and Y as the tiler will, and the own tests require Magic's rule check to find nothing there. Once, outside CI, we also wrote that 2x2 to GDS and ran the kit's `run_drc.py --no_density` on it, which found no violation. The abutment box (`FIXED_BBOX`) is the cell pitch. The ties, the VSS and VDD rails and the n-well overhang are centred on the edges of that box, so a row mirrored about X shares them with its neighbour. VCC reaches only the n+ source of MR and never a substrate tie.

Where the pull-down is narrower than a contact (0.15 um against 0.30 um), its contact pads stand out of the gate strip, and a pad must keep the 0.07 um poly spacing (Gat.d) to the gate beside it. The latch contacts therefore sit 0.14 um from their gates and not at the 0.11 um of Cnt.f. This costs 0.09 um of width. A pull-down as wide as the pads but narrower than MW needs the same 0.14 um, because the MW diffusion then stands out beside the MN1 gate. Only a pull-down as wide as MW (0.30 um for both) lets the latch contacts move to 0.11 um.

The rebuild on the primitives left the GDS unchanged at the dict's sizes. A merged XOR of every layer and label against the cell drawn before it (`tools/gds_xor.py`) is empty, and so it is at six other size sets, with and without ties. The one size set that differs is a pull-down and MW both 0.30 um wide. The earlier cell kept the 0.14 um contact gap there through a rounding error in its width test, and the rebuilt cell is 0.09 um narrower and free of Magic rule errors.

## Sizes for the retention study

The retention study will try pull-ups from 0.30 to 0.80 um, pull-downs from 0.15 to 0.30 um, latch gates of 0.13 and 0.18 um and an MW of 0.50/0.30 um, and the generator draws every such set cleanly. The WWL poly pad is placed 0.07 um (Gat.d) below the PMOS strip at every pull-up width, because the end of the strip at the N1 contact is only 0.04 um to the left of the pad. The pad used to sit one metal1 space below the PMOS contact row, which lifted it beside the strip once the pull-up was wider than 0.30 um, and both Magic and the kit's deck then reported Gat.d. At 0.30 um the two placements coincide, so the GDS at the dict's sizes is unchanged (an empty `tools/gds_xor.py` for all four cells against the cells drawn before the move).

A wider pull-up now adds only its own width to the cell height, because the PMOS strip is the only part that grows. The width depends on the latch gate length and on MW alone.

| Pull-up W/L (um) | Pull-down W/L (um) | MW W/L (um) | Pitch W x H (um) |
|---|---|---|---|
| 0.30 to 0.80 / 0.13 | 0.15, 0.20 or 0.30 / 0.13 | 0.50/0.50 | 3.55 x (2.18 + W) |
| 0.30 to 0.80 / 0.13 | 0.15, 0.20 or 0.30 / 0.13 | 0.50/0.30 | 3.52 x (2.18 + W) |
| 0.60/0.18 | 0.15, 0.20 or 0.30 / 0.18 | 0.50/0.50 | 3.65 x 2.78 |
| 0.60/0.18 | 0.15, 0.20 or 0.30 / 0.18 | 0.50/0.30 | 3.62 x 2.78 |

A 0.30 um MW saves only 0.03 um, because the WBL contact is then held by the metal2 spacing to the WWL via stack and not by Cnt.f to the MW gate. The pull-down length must still equal the pull-up length. Each inverter is one straight poly line through both strips, and the two pairs share their contact columns, so different lengths would need a step in each gate line and contact columns off line.

All 42 combinations in the table were drawn and checked by `tools/size_sweep.sh`, which writes each set into a copy of the dict under `build/size_sweep/` and leaves the committed dict alone. For every set Magic found no rule error in the four cells and in both mirrored 2x2 placements, the own checks passed, and the kit's `run_drc.py --no_density` and `run_lvs.py` passed on `lcsram_bit` and `lcsram_array16x16`. Five corner sets were also run through the project's own flow, with the dict edited to the set and the netlists refreshed by `make update-netlist`:

| Pull-up | Pull-down | MW | Pitch (um) | `make layout` (Magic DRC) | `make check` | `make klayout-lvs` | `signoff run signoff/lcsram.toml --only drc,lvs,pex` |
|---|---|---|---|---|---|---|---|
| 0.80/0.13 | 0.15/0.13 | 0.50/0.50 | 3.55 x 2.98 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.80/0.13 | 0.30/0.13 | 0.50/0.50 | 3.55 x 2.98 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.60/0.13 | 0.20/0.13 | 0.50/0.30 | 3.52 x 2.78 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.60/0.18 | 0.15/0.18 | 0.50/0.50 | 3.65 x 2.78 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.40/0.13 | 0.30/0.13 | 0.50/0.50 | 3.55 x 2.58 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |

`make check` holds the guard ring and taps to its fixed tap pitch of 29.6 um, while `tools/size_sweep.sh` uses each set's own pitch of eight leaves and one strip. `tests/layout.test` draws four of these sets, and the widest pull-up mirrored beside wire-only leaves, and requires no Magic rule error in any of them.

## Wire-only leaf

`blocks/lcsram_bit_wire.tcl` draws `lcsram_bit_wire`, the same cell with the parameter `devices` at 0. It has no transistor diffusion, no poly and no diffusion or poly contact, and Metal1 fills each place where a contact was, so its Metal1 to Metal3, vias, n-well, ties, ports and abutment box are those of `lcsram_bit`. The tiler can fill array positions with it. It is free of Magic rule errors alone and in a mirrored 2x2 beside normal leaves, and Magic extracts no device from it (`tests/primitives.test`). The kit's `run_drc.py --no_density` finds no violation in it either.

## Ties in the leaf or in a tap strip

The kit's deck checks LU.a and LU.b on every listed cell, so a leaf without ties fails DRC on its own. We measured both choices with `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tools/tie_study.tcl`, which draws the cell at the dict's sizes with and without its own ties.

| Choice | Pitch (um) | Area per bit (um2) |
|---|---|---|
| Ties in the leaf, shared by mirroring | 3.55 x 2.48 | 8.80 |
| No ties in the leaf | 3.55 x 1.865 | 6.62 |
| No ties, plus a tap column every 8 columns | (3.55 + 0.75 / 8) x 1.865 | 6.80 |
| Smallest tile for sign-off: the bit and one tap column | (3.55 + 0.75) x 1.865 | 8.02 |

The tap column width of 0.75 um in this table is worked out from the rules: a 0.30 um tie diffusion and 0.33 um from the tie to the nearest FET on each side (pSD.j + pSD.c1), less the 0.105 um that each neighbour already keeps from its edge. The strip that the array now uses (`lcsram_tap`, see doc/array.md) is 1.20 um wide, because it also carries the VSS, VDD and VCC straps on Metal2 (three 0.20 um lines at 0.21 um spacing need 1.03 um).

We chose ties in the leaf. The leaf then signs off alone on the kit's deck, with no tap cell or tiler yet, and the cell benches run on exactly the netlist that the array is built from. Every n+ area is within 1 um of a substrate tie, far inside the 20 um of LU.b. The price is 2.0 um2 per bit (29 % over the tap-strip array), or about 510 um2 over a 16x16 block. The drawn array keeps the strips as well, for the straps and the n-well ties, and its tiled core comes to 9.36 um2 per bit (`make layout`). The stretch row for the leaf (6 um2) is missed in both cases, because the cell without ties is already 6.62 um2. `signoff` reports 11.54 um2 for the cell, because it measures the bounding box of the drawn geometry, which includes the halves of the ties and the n-well that belong to the neighbours.

## Write of "1" at the cold slow corner

The second review of the plan asked whether the write of "1" holds at SS, 1.08 V and -40 C. `benches/write_cell.sp` writes "1" into the extracted cell with ideal word-line edges and the plan's 0.6 ns WWL-to-RWL delay, once from settled standby and once one 2 ns cycle after a read of "0". It reports the time from WWL to N2 past 90 % of its swing, or the window end (9.975 ns) when the cell never flips. `signoff run signoff/lcsram.toml` judges it as the project's rows `write_cell`, `write_after_read` and `write_cell_mc`.

| Row | Result in signoff run signoff/lcsram.toml |
|---|---|
| write_cell | 9.975 ns at ss -40 C (the cell never flips), 0.15 to 0.76 ns at the other nine corner points |
| write_after_read | 9.975 ns at ss -40 C, 0.15 to 0.88 ns elsewhere |
| write_cell_mc | 28 of 40 samples at ss -40 C and 12 of 40 at sf -40 C never flip |

`tools/review_sweeps.sh` runs the same deck over the delay at ss -40 C on the extracted cell:

| WWL-to-RWL delay (ns) | Write of "1" from standby (ns) | Write of "1" after a read of "0" (ns) |
|---|---|---|
| 0.6 | never flips | never flips |
| 1.0 | never flips | never flips |
| 1.5 | 1.85 | never flips |
| 2.0 | 2.11 | never flips |
| 3.0 | 2.32 | never flips |

After a read, N2 is left at 0.56 V, because MP2 can only discharge it to about its threshold, and MN2 with N1 near 0.6 V cannot pull it down before RWL rises. A longer delay alone does not reach the 2.0 ns limit from standby either.

The attempts so far, each with the run that made it:

| Attempt | Run | Result |
|---|---|---|
| Pull-down 0.15/0.13 um (the plan) | `tools/write_sweep.sh`, schematic, 40 samples at ss -40 C | 10 of 40 fail at a 0.6 ns delay, 5 of 40 at 1.0 ns |
| Pull-down 0.30/0.13 um | the same | 0 of 40 fail at 0.6 and 1.0 ns |
| Pull-down 0.15/0.30 and 0.15/0.50 um | the same | 0 of 40 fail at 0.6 and 1.0 ns |
| Pull-down 0.30/0.13 um on the extracted cell | `signoff run signoff/lcsram.toml --only drc,lvs,pex,spec` on a copy with that size | nominal write 1.57 ns at ss -40 C; 16 of 40 samples fail at ss and 4 of 40 at sf; the write after a read still fails at ss and sf -40 C |

The extracted cell is slower than the schematic, so the schematic sweep overstates the margin. A stronger or longer pull-down also weakens retention at fs 125 C, where the pull-ups are already the weakest devices, so the sizes stay at the plan's values until the retention and SNM benches can judge both sides. The write rows stay open in `signoff/pending`.

## Unselected "1" beside a long write

A write of "0" holds WBL at 0 for as long as WEN is high, and WEN lasts whole sequencer cycles. `benches/wbl_hold.sp` holds WBL at 0 for 1 us beside an unselected "1", the length a 1 MHz clock would give. At fs, 1.32 V and 125 C the cell loses its value (`wbl_hold` row in `signoff run signoff/lcsram.toml`). `tools/review_sweeps.sh` found that it survives 20 ns and is lost after 100 ns, through the leakage of the long write device. The WBL drive must therefore be timed inside the block, independent of the clock, which the `wbl_driver` has to provide.
