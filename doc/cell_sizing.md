# lcsram_bit: layout and sizing

`lcsram_bit` is the six-transistor LCSRAM cell of "Leakage Controlled Read Stable Static Random Access Memories" (Section II). The latch is supplied from RWL, a single write device MW connects N1 to WBL, and the read device MR has its gate on N1, its source on VCC and its drain on RBL. The sizes below are held in `blocks/lcsram16x16.tcl`. The plan started from pull-ups of 0.30/0.13 um and pull-downs of 0.15/0.13 um, and the retention study below widened both. The write study moved MN1's source from VSS to the row's WWL and widened the pull-ups once more, to 1.50 um, and the standby study set MW to 0.70/0.30 um. The latch study then widened MN2 alone to 0.50 um, so the latch is asymmetric.

| Device | Model | Drain | Gate | Source | Bulk | W/L (um) |
|---|---|---|---|---|---|---|
| MP1 | sg13_lv_pmos | N1 | N2 | RWL | VDD | 1.50/0.13 |
| MN1 | sg13_lv_nmos | N1 | N2 | WWL (VSS in `lcsram_bit_alt`) | VSS | 0.30/0.13 |
| MP2 | sg13_lv_pmos | N2 | N1 | RWL | VDD | 1.50/0.13 |
| MN2 | sg13_lv_nmos | N2 | N1 | VSS | VSS | 0.50/0.13 |
| MW | sg13_lv_nmos | WBL | WWL | N1 | VSS | 0.70/0.30 |
| MR | sg13_lv_nmos | RBL | N1 | VCC | VSS | 0.60/0.13 |

## Floorplan

The cell is drawn by `blocks/lcsram_bit.tcl` with Magic's own paint commands, without the kit's device generators. The devices are esktile primitives: the pull-down pair MN2/MN1 and the pull-up pair MP2/MP1 are each a `matched_pair`, and MW and MR are each an `access_stack` of one gate. Two gate columns run vertically through an NMOS strip at the bottom and a PMOS strip at the top, so that each inverter of the latch is one straight poly line. With MN1's source on VSS, the NMOS strip holds N2, MN2, the shared VSS source, MN1, N1 and then MW, so N1 is one diffusion shared by MN1 and MW. The PMOS strip holds N2, MP2, the shared RWL source, MP1 and N1. MR has its own diffusion at the right of the cell, because it shares no node with the latch diffusion.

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

## MN1's source

The block dict's `mn1_source` puts MN1's source either on VSS, as in the paper, or on the row's WWL, which is the first write remedy of the plan. The write study below chose WWL. `lcsram_bit` is drawn and netlisted with the dict's choice and `lcsram_bit_alt` with the other one, so that both variants pass drc, lvs and pex in `signoff run`. Only MN1's source moves. Its bulk stays on VSS, and both cells have the same ports in the same order.

With MN1's source on WWL, MN1 and MN2 no longer share a source. The NMOS latch strip is then drawn as two `access_stack` strips of one gate each. The first holds N2, MN2 and the VSS contact, and the second, after a 0.21 um diffusion break, holds MN1's WWL contact, MN1 and N1. Each contact keeps the latch contact gap to its gate, so the two gates stand 0.95 um apart instead of 0.44 um. The PMOS pair follows them and keeps its shared RWL contact, centred between the gates. The cell becomes 0.51 um wider, or 0.48 um where the latch contacts sit at 0.11 um. With MW at 0.50/0.50 um it was 4.06 x 3.68 um, against 3.55 x 3.68 um for the VSS cell. With MW at 0.70/0.30 um the cells were 4.03 x 3.78 um and 3.52 x 3.78 um, because the wider MW raises the NMOS strip by 0.10 um, and the 0.45 um MN2 of the latch study makes them 4.03 x 3.83 um and 3.52 x 3.83 um. The height does not depend on MN1's source, so one tap cell serves both.

The via1 on MN1's source sits low on the contact, because the N1 cross-coupling line runs one metal1 space above its pad. From there a metal2 strap runs to the via stack of the WWL gate beside MW and reaches the WWL line on metal3 through that stack's via2. A via2 of its own above the contact would come within the metal2 spacing of the RWL pad with pull-ups narrower than about 0.65 um. The VSS cell is drawn exactly as before, and `tools/gds_xor.py` finds no difference between `lcsram_bit_alt` and the cell drawn before the change.

`tests/layout.test` draws both variants at every corner of pull-up W 0.30 and 1.50 um, pull-down W 0.15 and 0.30 um, MW W 0.30 and 0.50 um and MW L 0.20 and 0.50 um, 32 cells in all, and Magic finds no rule error in any of them. The retention figures of the next sections were taken on the VSS cell. While WWL is low the WWL cell is the same circuit, and the DC benches give it the same nominal figures (section "Write").

## Pull-downs of two widths

MN1 and MN2 have their own entries in the block dict (`pull_down_n1` and `pull_down_n2`), so the latch can be asymmetric (section "The asymmetric latch"). Both keep the pull-up's gate length, because each inverter is one straight poly line. In the WWL cell the two pull-downs already sit on separate strips, and each strip simply takes its own width. In the VSS cell they share the VSS contact, so the strip steps. The wider device's diffusion runs on to the far side of the middle contact, which gives it 0.27 um past its gate (Act.c asks for 0.23 um) and keeps 0.11 um (Cnt.f, more than the 0.07 um of Gat.d) from the narrower device's gate. The step sits in a contact, so both widths must be at least 0.30 um, the height of a contact with its enclosure. `matched_pair` takes the two widths as `w {left right}` and draws the step. MN1 may be no wider than MW, because MW continues MN1's diffusion from the N1 contact.

Each latch contact is centred on its own device, and the VSS contact of the VSS cell on the narrower one. The first cross-coupling contact sits 0.14 um (Cnt.e) over the wider pull-down, so a pull-down wider than 0.40 um raises both cross-coupling lines and the PMOS strip. Up to 0.40 um the contacts fit under the n-well edge that the 0.70 um MW sets, and the pitch stays 3.78 um high. At the chosen 0.45 um it is 3.83 um and at 0.50 um 3.88 um, and the width never changes. The pad of MN1's source contact in the WWL cell now reaches down to the contact wherever the N1 line above lifts it.

The old limit, a pull-down no wider than 0.30 um, came from that pad. It hung from the N1 line and left the contact of a wider MN1 uncovered. At the dict's sizes the leaf is unchanged, and `tools/gds_xor.py` finds no difference in `lcsram_bit`, `lcsram_bit_alt`, `lcsram_bit_wire`, the array, both slices and the drivers against the cells drawn before. `tests/layout.test` draws both variants with MN2 at 0.40 and 0.50 um, alone and mirrored 2x2 beside wire-only leaves, with no Magic rule error. With MN2 at 0.60 um and MW at 0.50/0.30 um the kit's `run_drc.py --no_density` finds no violation in either cell, and with MN2 at 0.50 um `signoff run signoff/lcsram.toml --only drc,lvs,pex` passes every cell, the periphery cells following the taller frame.

## Wide pull-ups

The generator draws pull-ups from 0.30 to 0.80 um with pull-downs from 0.15 to 0.30 um, latch gates of 0.13 and 0.18 um and an MW of 0.50/0.30 um without a rule error (table below). The retention study also drew pull-ups of 1.00, 1.20 and 1.50 um with 0.30 um pull-downs, with no Magic rule error, and at the 1.50 um of the write study `signoff run signoff/lcsram.toml` passes drc, lvs and pex on all three cells. The WWL poly pad is placed 0.07 um (Gat.d) below the PMOS strip at every pull-up width, because the end of the strip at the N1 contact is only 0.04 um to the left of the pad. The pad used to sit one metal1 space below the PMOS contact row, which lifted it beside the strip once the pull-up was wider than 0.30 um, and both Magic and the kit's deck then reported Gat.d. At 0.30 um the two placements coincide, so the GDS at the dict's sizes is unchanged (an empty `tools/gds_xor.py` for all four cells against the cells drawn before the move).

A wider pull-up now adds only its own width to the cell height, because the PMOS strip is the only part that grows. The width depends on the latch gate length and on MW alone. The sweep in this section was run on the VSS cell, and the WWL cell is wider by the diffusion break given above.

| Pull-up W/L (um) | Pull-down W/L (um) | MW W/L (um) | Pitch W x H (um) |
|---|---|---|---|
| 0.30 to 0.80 / 0.13 | 0.15, 0.20 or 0.30 / 0.13 | 0.50/0.50 | 3.55 x (2.18 + W) |
| 0.30 to 0.80 / 0.13 | 0.15, 0.20 or 0.30 / 0.13 | 0.50/0.30 | 3.52 x (2.18 + W) |
| 0.60/0.18 | 0.15, 0.20 or 0.30 / 0.18 | 0.50/0.50 | 3.65 x 2.78 |
| 0.60/0.18 | 0.15, 0.20 or 0.30 / 0.18 | 0.50/0.30 | 3.62 x 2.78 |

A 0.30 um MW saves only 0.03 um, because the WBL contact is then held by the metal2 spacing to the WWL via stack and not by Cnt.f to the MW gate. The pull-down length must still equal the pull-up length. Each inverter is one straight poly line through both strips, and the two pairs share their contact columns, so different lengths would need a step in each gate line and contact columns off line.

All 42 combinations in the table were drawn and checked by `studies/size_sweep.sh`, which writes each set into a copy of the dict under `build/size_sweep/` and leaves the committed dict alone. For every set Magic found no rule error in the four cells and in both mirrored 2x2 placements, the own checks passed, and the kit's `run_drc.py --no_density` and `run_lvs.py` passed on `lcsram_bit` and `lcsram_array16x16`. Five corner sets were also run through the project's own flow, with the dict edited to the set and the netlists refreshed by `make update-netlist`:

| Pull-up | Pull-down | MW | Pitch (um) | `make layout` (Magic DRC) | `make check` | `make klayout-lvs` | `signoff run signoff/lcsram.toml --only drc,lvs,pex` |
|---|---|---|---|---|---|---|---|
| 0.80/0.13 | 0.15/0.13 | 0.50/0.50 | 3.55 x 2.98 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.80/0.13 | 0.30/0.13 | 0.50/0.50 | 3.55 x 2.98 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.60/0.13 | 0.20/0.13 | 0.50/0.30 | 3.52 x 2.78 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.60/0.18 | 0.15/0.18 | 0.50/0.50 | 3.65 x 2.78 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |
| 0.40/0.13 | 0.30/0.13 | 0.50/0.50 | 3.55 x 2.58 | 0 in every cell | 9 runs, 0 failed | PASS | drc, lvs and pex pass |

`make check` holds the guard ring and taps to its fixed tap pitch, today 33.44 um, while `studies/size_sweep.sh` uses each set's own pitch of eight leaves and one strip. `tests/layout.test` draws four of these sets, and the widest pull-up mirrored beside wire-only leaves, and requires no Magic rule error in any of them.

## Wire-only leaf

`blocks/lcsram_bit_wire.tcl` draws `lcsram_bit_wire`, the same cell with the parameter `devices` at 0. It has no transistor diffusion, no poly and no diffusion or poly contact, and Metal1 fills each place where a contact was, so its Metal1 to Metal3, vias, n-well, ties, ports and abutment box are those of `lcsram_bit`. The tiler can fill array positions with it. It is free of Magic rule errors alone and in a mirrored 2x2 beside normal leaves, and Magic extracts no device from it (`tests/primitives.test`). The kit's `run_drc.py --no_density` finds no violation in it either.

## Ties in the leaf or in a tap strip

The kit's deck checks LU.a and LU.b on every listed cell, so a leaf without ties fails DRC on its own. We measured both choices with `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc studies/tie_study.tcl`, which draws the cell with and without its own ties. The figures below were taken at the plan's starting sizes (pull-ups 0.30 um, pull-downs 0.15 um), and the ties cost the same height at any size.

| Choice | Pitch (um) | Area per bit (um2) |
|---|---|---|
| Ties in the leaf, shared by mirroring | 3.55 x 2.48 | 8.80 |
| No ties in the leaf | 3.55 x 1.865 | 6.62 |
| No ties, plus a tap column every 8 columns | (3.55 + 0.75 / 8) x 1.865 | 6.80 |
| Smallest tile for sign-off: the bit and one tap column | (3.55 + 0.75) x 1.865 | 8.02 |

The tap column width of 0.75 um in this table is worked out from the rules: a 0.30 um tie diffusion and 0.33 um from the tie to the nearest FET on each side (pSD.j + pSD.c1), less the 0.105 um that each neighbour already keeps from its edge. The strip that the array now uses (`lcsram_tap`, see doc/array.md) is 1.20 um wide, because it also carries the VSS, VDD and VCC straps on Metal2 (three 0.20 um lines at 0.21 um spacing need 1.03 um).

We chose ties in the leaf. The leaf then signs off alone on the kit's deck, with no tap cell or tiler yet, and the cell benches run on exactly the netlist that the array is built from. Every n+ area is within 1 um of a substrate tie, far inside the 20 um of LU.b. The price is 2.0 um2 per bit (29 % over the tap-strip array), or about 510 um2 over a 16x16 block. The drawn array keeps the strips as well, for the straps and the n-well ties, and its tiled core comes to 16.30 um2 per bit at the present sizes with MN1's source on WWL, 1.50 um pull-ups, MW at 0.70/0.30 um and MN2 at 0.45 um (`make layout`). The stretch row for the leaf (6 um2) is missed in both cases, because the cell without ties is already 6.62 um2. `signoff` reports 18.77 um2 for `lcsram_bit` (4.03 x 3.83 um at its pitch, 15.43 um2) and 16.52 um2 for `lcsram_bit_alt` (3.52 x 3.83 um, 13.48 um2) at commit 9727b60, because it measures the bounding box of the drawn geometry, which includes the halves of the ties and the n-well that belong to the neighbours.

## Retention and read stability

Two benches judge the latch on the extracted cell. `benches/snm.sp` draws the read butterfly (RWL and RBL at VDD, WWL at 0, WBL at VCC) and the hold butterfly at VCC, and prints the smaller lobe of each as `read_snm_mv` and `hold_snm_vcc_mv`. `benches/drv.sp` steps the cell supply down from 0.45 V in 5 mV steps, 71 at most, with RWL, WBL and VCC on that supply and the n-well at VDD. It prints the lowest step at which both lobes are still open as `retention_v`, and both lobes at 0.27 V and at that step. The lobe of a stored 0 (N1 low) is called `lobe0` and that of a stored 1 `lobe1`.

Both benches sweep Seevinck's rotated axis u across the supply. In one sweep a 1 kS transconductance holds N1 at N2 + sqrt(2) u, and the cell draws curve A (N2 against N1). In the other sweep it holds N2 at N1 - sqrt(2) u for curve B. The same cell draws both curves, so a mismatch sample is one cell and not two halves. The side of the largest square at u is half the difference of N1 + N2 between the curves. The side changes sign at every crossing, and the lobe of a stored 0 is a run above zero that is followed by a run below zero, the lobe of a stored 1. The runs at the two ends lie outside the stable points and are skipped. Note that they are not small. At fs 125 C and 0.27 V they were 16.6 and 13.8 mV on the first cell, against a stored-0 lobe of 1.9 mV, so the largest value over the whole sweep would have been the wrong lobe.

The benches were checked in three ways.

| Check | Run | Result |
|---|---|---|
| Stand-in cells of two piecewise-linear inverters, whose squares have a closed form (written in the test), with unequal lobes in both orders, a pair that crosses once, a scan that never opens and one still open at its last step | `tests/benches.test` | both decks print the hand figures |
| `tools/snm_square.py`, a brute-force search written apart from the bench. It finds the crossings of the two curves, and in the box between each stable point and the metastable point it tries a grid of 800 x 800 corners and halves the side until no square fits | `snm-square-agrees` in `tests/cell_benches.test`, tt 27 C, extracted cell | read 432.84 mV from the bench against 432.69 mV, hold 99.42 against 99.41 mV |
| `benches/drv_check.sp`, a transient. It stores each value at VDD, holds the supply 10 mV above and 20 mV below the retention voltage, brings the supply back over 200 ns and reads the value. At the end of the hold it also reads which node is higher | `drv-check-*` in `tests/cell_benches.test` | see below |

The transient keeps both values 10 mV above the retention voltage at fs 125 C and at tt 27 C. Below it, the value whose lobe closes first (the stored 0 at both corners) should be lost, as the drv bench predicts. On the present cell (MN2 at 0.45 um) it is lost at fs after 2 us and after 200 us, both at the end of the hold and once the supply is restored. At tt it is still held at the end of a 2 us hold, with N2 at 0.195 V against a supply of 0.13 V and N1 at 0.6 mV, because the high node can only discharge through a pull-up whose gate is at 0, and it reads back wrong once the supply is restored. Over 200 us at tt it is lost in the hold (N1 at 96 mV over N2 at 2 mV), but the return of the supply brings it back to 0. Both tt cases stay in the tests as the listed misses `esktile:test:drv-check-tt` and `esktile:test:drv-check-long-tt` (`tests/cell_benches.test`, run at commit 9727b60). With MN2 at 0.30 um the fs case at 2 us had been held as well (0.094 V over N1 at 0.045 V), and the 200 us cases had passed at both corners.

Bringing the supply back from below the retention voltage is a race of its own. At tt a stored 1 that was still held at 0.13 V at the end of the hold flipped while the supply came back over 200 ns, and with the first cell a 10 ns edge from 0.155 V did the same. We have not traced its cause yet. The check therefore judges the value below the retention voltage at the end of the hold. Whether a row wakes cleanly from VCC is a question for the wake and isolation benches.

### What sets the retention voltage

On the first cell (pull-ups 0.30/0.13, pull-downs 0.15/0.13 um) the retention voltage is 0.27 V at fs 125 C, exactly the limit, with a stored-0 lobe of 1.9 mV at 0.27 V, and 25 of 40 mismatch samples at fs exceed 0.27 V. The other corners stay at 0.21 V or below, apart from fs at -40 and 27 C (0.235 and 0.245 V). The plan put the weak stored 0 down to MW leaking N1 up toward WBL. `studies/lobe_sensitivity.sh` resizes one device at a time from pull-ups of 0.60 um (schematic, fs 1.32 V 125 C, lobes at 0.27 V) and shows that MP2, the pull-up that holds N2 high, sets that lobe:

| Change from MP1 = MP2 = 0.60/0.13, MN1 = MN2 = 0.15/0.13, MW 0.50/0.50 | Stored-0 lobe (mV) | Stored-1 lobe (mV) |
|---|---|---|
| none | 19.5 | 39.0 |
| MP1 1.20/0.13 | 19.3 | 53.0 |
| MP2 1.20/0.13 | 33.6 | 36.3 |
| MN1 0.30/0.13 | 17.2 | 42.5 |
| MN2 0.30/0.13 | 22.0 | 38.0 |
| MW 0.30/0.50 | 21.8 | 38.2 |
| MW 0.50/1.00 | 19.0 | 39.2 |
| pull-ups 0.60/0.18 | 16.2 | 36.4 |
| pull-downs 0.15/0.18 | 8.7 | 25.2 |

MW moves the lobe by 2 mV at most. In the stored-0 state N2 sits at the supply through MP2, whose n-well is 1.05 V above its source at fs, against the leakage of MN2. Longer latch gates are worse, because the reverse short-channel effect of the LV NMOS lowers the pull-down threshold at 0.18 um. MP1 and MN1 only trade the stored-1 lobe. The cell keeps one pull-up size for both sides, because the generator draws the pairs as matched pairs. A wide MP2 with a narrower MP1 (0.80 um against 1.50 um gives 37.7 and 43.8 mV with 0.30 um pull-downs) would save height, and is left for the write study, which has to weigh MP2 too.

### Sizes tried

Each line of the table is one run of `studies/size_study.sh NAME SIZES`, which copies the project at a commit, sets the sizes in the dict, builds the layout and runs `signoff sim` on the snm and drv benches at every corner and with the rows' mismatch samples. The extracted runs were made from commit de401d9, the schematic runs (`--schematic`) from 2bfcb93. MW stays at 0.50/0.50 um and MR at 0.60/0.13 um. Retention and the lobe are at fs, 1.32 V and 125 C, the samples are the 40 of the `retention_mc` row at fs, and sigma is that of the stored-0 lobe at 0.27 V over those samples.

| Pull-up W/L | Pull-down W/L | Cell pitch (um) | Netlist | Retention, nominal (V) | Stored-0 lobe at 0.27 V (mV) | Retention, worst of 40 samples (V) | Samples over 0.27 V | Lobe sigma (mV) | Read SNM, worst corner (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0.30/0.13 | 0.15/0.13 | 3.55 x 2.48 | extracted | 0.27 | 1.9 | 0.33 | 25 | 7.8 (clipped at 0) | 389.3 (ff 125 C) |
| 0.45/0.13 | 0.15/0.13 | 3.55 x 2.63 | schematic | 0.25 | 12.9 | 0.295 | 10 | 11.2 | 388.4 (ff 125 C) |
| 0.60/0.13 | 0.15/0.13 | 3.55 x 2.78 | extracted | 0.24 | 19.5 | 0.295 | 3 | 12.4 | 385.5 (ff 125 C) |
| 0.60/0.18 | 0.15/0.18 | 3.65 x 2.78 | schematic | 0.265 | 5.1 | 0.305 | 14 | 8.6 | 378.4 (ff 125 C) |
| 0.60/0.13 | 0.20/0.13 | 3.55 x 2.78 | schematic | 0.235 | 21.9 | 0.27 | 0 | 11.0 | 386.2 (ff 125 C) |
| 0.80/0.13 | 0.15/0.13 | 3.55 x 2.98 | extracted | 0.23 | 25.5 | 0.285 | 2 | 12.9 | 380.9 (ff 125 C) |
| 1.00/0.13 | 0.15/0.13 | 3.55 x 3.18 | schematic | 0.22 | 29.9 | 0.265 | 0 | 12.5 | 376.2 (ff 125 C) |
| 1.00/0.13 | 0.30/0.13 | 3.55 x 3.18 | extracted | 0.22 | 29.9 | 0.26 | 0 | 9.6 | 380.8 (ff 125 C) |
| 1.20/0.13 | 0.30/0.13 | 3.55 x 3.38 | extracted | 0.215 | 33.3 | 0.255 | 0 | 9.6 | 376.3 (ff 125 C) |
| 1.50/0.13 | 0.30/0.13 | 3.55 x 3.68 | extracted | 0.21 | 37.4 | 0.25 | 0 | 9.6 | 370.1 (ff 125 C) |

The DC benches give the same nominal figures on the schematic and on the extracted cell to 0.01 mV, because the extraction adds only capacitance at this size. The samples differ between the two, since the devices are numbered differently.

Widening the pull-ups alone brings the nominal lobe up but not its spread, which stays near 12.5 mV with 0.15 um pull-downs. The minimum pull-downs carry most of the mismatch. At 0.30 um they bring the sigma down to 9.6 mV and cost the nominal lobe nothing. With a sigma of 9.6 mV the plan's target of about 3.6 sigma is a nominal lobe of 34.5 mV. The 1.50 um pull-ups reach 3.9 sigma and the 1.20 um pull-ups 3.5 sigma. We took 1.20/0.13 um pull-ups and 0.30/0.13 um pull-downs, short of that target, because every step of MP2 width also makes the write of "1" harder (see below). At 3.5 sigma there is about a 7 % chance of one closed lobe in the 300 samples of `make mc`, whose result is given below. The write study then found that way past MP2, the pull-down source on WWL, and the pull-ups went to 1.50 um (section "MW against retention"). The VSS cell grew from 3.55 x 2.48 um to 3.55 x 3.38 um in this study.

Read stability is no concern in this cell. The read butterfly is the hold butterfly at full supply, and the smallest read SNM is 376 mV at ff 125 C and 1.08 V, against 250 mV.

### Crossing and mismatch runs

`make crossings` runs the crossing of finding 8 of the design review, 40 samples of retention at fs and at ff, both at 1.32 V and 125 C, outside CI:

| Corner | Retention, nominal (V) | Worst of 40 samples (V) | Samples over 0.27 V |
|---|---|---|---|
| fs 1.32 V 125 C | 0.22 | 0.25 (sample 23) | 0 |
| ff 1.32 V 125 C | 0.165 | 0.20 (sample 23) | 0 |

These are the figures of the present cell, with MN2 at 0.45 um (`make crossings` at commit 9727b60). With MN2 at 0.30 um and MW at 0.70/0.30 um they were 0.205 and 0.24 V at fs and 0.16 and 0.19 V at ff (the same `signoff sim` commands, at commit 0008262). The write study's cell (MW 0.50/0.50 um, commit 6467ae8) gave 0.21 and 0.245 V at fs and 0.165 and 0.20 V at ff, and with the 1.20 um pull-ups of the VSS cell they were 0.215 and 0.255 V at fs and 0.17 and 0.21 V at ff.

`make mc` runs 300 samples of the drv and snm benches at tt and fs on the extracted cell, and `doc/mc/report.md` gives the mean, sigma, worst sample and a histogram of each figure. On the present cell (MN2 at 0.45 um, `make mc` at commit 9727b60) no sample at fs 1.32 V 125 C needs more than 0.27 V, and the worst (sample 173) needs 0.26 V. The stored-0 lobe at 0.27 V has a mean of 32.3 mV and a sigma of 7.85 mV, so the nominal 31.7 mV sits at 4.0 sigma, and the smallest lobe (sample 173) is 6.3 mV. The read SNM over 300 samples at 1.08 V has a mean less three sigma of 406.5 mV at tt and 383.4 mV at fs. Before the latch change (MN2 at 0.30 um, MW 0.70/0.30 um, `make mc` at commit bc7ae69) no sample at fs 1.32 V 125 C needs more than 0.27 V, and the worst (sample 262) needs 0.25 V. The stored-0 lobe at 0.27 V has a mean of 37.7 mV and a sigma of 10.1 mV, so the nominal 38.5 mV sits at 3.8 sigma, and the smallest lobe (sample 290) is 13.2 mV. The read SNM over 300 samples at 1.08 V has a mean less three sigma of 409.4 mV at tt and 390.6 mV at fs. The figures that follow are those of the write study's cell (MN1's source on WWL, 1.50 um pull-ups, MW 0.50/0.50 um, commit 6467ae8). At fs 1.32 V 125 C no sample needs more than 0.27 V, and the worst (sample 173) needs 0.255 V and keeps a stored-0 lobe of 11.7 mV at 0.27 V. The lobe's mean is 38.1 mV and its sigma 9.3 mV, so the nominal 37.4 mV sits at 4.0 sigma over 300 samples, against 3.6 sigma from the 40 samples of the MW study. The read SNM over 300 samples at 1.08 V has a mean less three sigma of 409.6 mV at tt and 391.2 mV at fs, against 150 mV. With the 1.20 um pull-ups of the VSS cell the same run had given a worst sample of exactly 0.27 V and a lobe of 32.6 mV with a sigma of 9.7 mV, 3.3 sigma.

## Write

`benches/write_cell.sp` writes each value over the opposite one into the extracted cell with ideal word-line edges and the plan's 0.6 ns WWL-to-RWL delay. Each write starts from one of three states: a settled standby, one 2 ns cycle after a read of the row, and one cycle after a write of the opposite value. The access before the write is simulated, so the write sees the state that the access leaves. A write raises WBL 0.5 ns before WWL, raises RWL after the delay, and holds both word lines high for one cycle after RWL rises. The write time runs from WWL at half swing to N2 past a fixed rail level, below 10 % of VDD for a written "1" and above 90 % of VDD while RWL is high for a written "0". The stored value is read on its own 2 ns after the row is back at VCC. A wrong value, or a start that does not hold the opposite value, gives the window end (4.575 ns). `benches/write_worst.tcl` runs after each simulation, picks the slowest of the six writes as `write_ns`, and prints `write0_margin_mv`, the trip point of the MN2/MP2 inverter with RWL at VDD less the highest N1 after N2 has switched in a write of "0". The bench also prints N1 and N2 at the start of every write.

| Row | Figure | Limit | Conditions |
|---|---|---|---|
| `write_cell` | `write_ns`, the slowest of the six | 2.0 ns | every corner at 1.08 V, -40 and 125 C |
| `write_start` | N2 less VCC at the start of the write of "1" from standby | 30 mV | the same |
| `write_cell_mc` | `write_ns` | 2.0 ns | 40 samples at ss and sf, 1.08 V, -40 C |

The tests in `tests/benches.test` run the deck on stand-in cells of piecewise-linear sources. A written "1" whose N2 stops at 0.11 V (10.2 % of 1.08 V) gives the window end, and so do a restored dip, a "0" that reaches 90 % only after RWL has fallen and a "0" that is lost before the check. `tests/write_worst.test` covers the pick with unequal values in both orders, a missing figure and a garbled one. `write-paper-topology-fails` in `tests/cell_benches.test` makes the paper's topology (MN1's source on VSS) from a copy of the dict and requires the window end for the write of "1" after a read at ss -40 C.

### What was wrong before

The first version of the bench started its transient with `uic`. The internal nodes of the kit's devices then start at 0, and at -40 C the cell was still far from standby when the write began. At ss -40 C N2 stood at 0.46 to 0.56 V instead of 0.30 V, and the write of "1" from "standby" was reported as never flipping. Every transient under `benches/` and `tools/` now starts from an operating point with the stored value set by `.ic` or `.nodeset`, and the `no-uic` test in `tests/benches.test` fails on any `tran ... uic` line. From an operating point the VSS cell with the 1.20 um pull-ups writes a "1" from standby in 0.92 ns at ss -40 C and 0.71 ns at sf -40 C. The earlier tables in this section, which said that the retention sizes made the write from standby fail at ss and sf, came from the `uic` start and were wrong. The failure after an access is real. The bench also took its threshold from the simulated swing, and a write of "0" was not run at all.

### MN1's source on VSS or on WWL

After a read or a write, RWL falls and the high node N2 can only discharge through MP2, whose gate is at 0. N2 stops near MP2's threshold and creeps down over microseconds. With MN1's source on VSS, MN1 sees that voltage on its gate and holds N1 down against MW, so the write of "1" fails. With MN1's source on WWL, the source rises with WWL during a write of its row, MN1 can no longer pull N1 down, and the flip finishes when RWL rises. `studies/variant_study.sh VSS` and `studies/variant_study.sh WWL` run both variants on the extracted cell, at commit 5cf1045 (pull-ups 1.20/0.13 um, MW 0.50/0.50 um). Write times are in ns, and a failed write is written as "fails".

| Figure | VSS | WWL |
|---|---|---|
| Write of "1" at ss -40 C from standby, after a read, after a write | 0.92, fails, fails | 0.91, 1.18, 1.16 |
| Write of "1" at sf -40 C, the same three | 0.71, fails, fails | 0.71, 0.74, 0.74 |
| Slowest of the six writes at the other eight corner points | 0.93 (tt -40 C after a read) | 0.68 (tt -40 C after a read) |
| Write of "0", every corner and start | 0.63 to 0.67 | 0.63 to 0.67 |
| 40 samples at ss -40 C: writes over 2.0 ns | 40 (all after an access; 4 also from standby) | 0 (slowest 1.75, sample 9) |
| 40 samples at sf -40 C: writes over 2.0 ns | 19 (after an access) | 0 (slowest 0.89, sample 9) |
| N1 during a write of "0" with RWL high, ff -40 C 1.32 V, against a trip point of 0.72 V | 0.13 V | 0.25 V |
| The same at fs 125 C 1.32 V, against a trip point of 0.70 V | 0.15 V | 0.33 V |
| Stored-0 lobe at 0.27 V, fs 125 C 1.32 V | 33.3 mV | 33.3 mV |
| Retention at fs 125 C 1.32 V, nominal and worst of 40 samples | 0.215, 0.255 V | 0.215, 0.25 V |
| Standby power at tt 27 C, RBL precharged, stored "0" and "1" (`benches/leak.sp`) | 19.3, 4.14 pW | 19.3, 4.14 pW |

With WWL low the two cells are the same circuit, and the extraction adds no resistance, so the DC figures agree exactly. Their samples differ because the devices are numbered differently. In a write of "0" with RWL high, MN1 of the WWL cell conducts from WWL into N1 against MW, and N1 sits at the divider of the two, 0.37 V or more under the trip point. WWL must stay high until N2 is below MN1's threshold, or MN1 would pull a half-written "1" back down when its source returns to 0. The bench holds WWL for one cycle after RWL rises, and a write of "1" that meets 2.0 ns has N2 under 10 % of VDD by then.

The VSS cell needs a recovery time instead. `studies/recovery_study.sh` repeats the bench at ss -40 C over the wait from the end of the access to WWL (commit 4631753, VSS cell, pull-ups 1.20/0.13 um, MW 0.50/0.50 um). The write of "1" meets 2.0 ns only after 2.82 us, after a read and after a write alike, nominal, with N2 still at 0.356 V at the start. Over the 40 samples no wait is enough. Samples 11, 30 and 34 fail the write of "1" even from a settled standby, and sample 14 takes 2.38 to 2.42 ns there (20 ps steps), so those samples have no recovery time at all. Counting those four, 19 of 40 samples still fail after an access at 2 us, 16 at 5 us, 11 of the 35 run at 10 us and 5 of the 31 run at 20 us (steps of 20 ps up to 10 us and 50 ps above). Of the recoverable samples, sample 31 still takes 2.10 ns after an access at 30 us, where the study was stopped. The bench aborted with "Timestep too small" at a source edge for waits of 90 to 250 ns with 20 ps steps and for 50 us with 50 ps steps. That is a weakness of the deck at long waits. The stopped run can print 0 ns from the measures it never reached. `signoff` voids a run with an ngspice error, but a reading of the log by hand must drop such runs, as `studies/recovery_study.sh` does. The default wait of 2 ns that `signoff run` uses is not affected. A sensor hub that wakes for microseconds would meet such a refusal often, and the sequencer would have to track the last access of every row.

We chose MN1's source on WWL. It writes every value from every start at every corner and sample, it costs nothing in retention or standby power, and the write of "0" keeps a wide margin to the trip point. The price is 0.51 um of width for the diffusion break (section "MN1's source") and the MN1 current of a whole row in the WWL driver while a word of zeros is written. `lcsram_bit_alt` keeps the VSS cell buildable, and it passes drc, lvs and pex in `signoff run signoff/lcsram.toml`.

### MW against retention

`studies/mw_study.sh NAME W/L ...` sets MW in a copy of the project and runs, on the extracted WWL cell, the write at ss and sf -40 C with 40 samples, `benches/drv.sp` at fs 125 C 1.32 V with 40 samples, and `benches/wbl_hold.sp` at fs 125 C 1.32 V. `studies/mw_summary.py` prints the lines below. The eight sizes with 1.20 um pull-ups were run from commit 344bdc3, and the two with 1.50 um pull-ups (`PULL_UP=1.50`) from commit 97396fc. The write of "1" is given nominal from standby, nominal after an access (the slower of the two), and as the slowest of the six writes over 40 samples. Sigma is that of the stored-0 lobe at 0.27 V over the 40 samples.

| Pull-up W | MW W/L | ss -40 C: standby, after access, worst of 40 (ns) | sf -40 C: the same (ns) | Samples over 2.0 ns | Retention nominal, worst of 40 (V) | Stored-0 lobe (mV) | Lobe sigma (mV) | Lobe in sigmas |
|---|---|---|---|---|---|---|---|---|
| 1.20 | 0.50/0.50 | 0.91, 1.19, 1.75 | 0.72, 0.75, 0.89 | 0 | 0.215, 0.25 | 33.3 | 10.5 | 3.2 |
| 1.20 | 0.50/0.40 | 0.92, 1.21, 1.88 | 0.72, 0.75, 0.88 | 0 | 0.215, 0.255 | 34.5 | 10.7 | 3.2 |
| 1.20 | 0.50/0.30 | 0.96, 1.31, 2.15 | 0.73, 0.77, 0.92 | 2 at ss | 0.21, 0.25 | 37.0 | 10.6 | 3.5 |
| 1.20 | 0.50/0.20 | 1.10, 1.73, fails | 0.78, 0.84, 1.07 | 13 at ss | 0.195, 0.235 | 42.4 | 10.4 | 4.1 |
| 1.20 | 0.40/0.50 | 0.95, 1.28, 1.97 | 0.73, 0.77, 0.93 | 0 | 0.215, 0.25 | 34.7 | 10.4 | 3.3 |
| 1.20 | 0.40/0.30 | 1.00, 1.43, 2.45 | 0.75, 0.79, 0.96 | 2 at ss | 0.205, 0.245 | 38.4 | 10.6 | 3.6 |
| 1.20 | 0.30/0.50 | 1.02, 1.44, 2.59 | 0.76, 0.81, 1.03 | 3 at ss | 0.21, 0.255 | 36.0 | 10.3 | 3.5 |
| 1.20 | 0.30/0.30 | 1.07, 1.63, fails | 0.77, 0.83, 1.06 | 8 at ss | 0.20, 0.235 | 39.8 | 9.5 | 4.2 |
| **1.50** | **0.50/0.50** | 0.93, 1.21, 1.74 | 0.74, 0.77, 0.91 | 0 | 0.21, 0.245 | 37.4 | 10.5 | 3.6 |
| 1.50 | 0.50/0.40 | 0.94, 1.23, 1.88 | 0.74, 0.77, 0.91 | 0 | 0.205, 0.245 | 38.6 | 10.7 | 3.6 |

On this cell MW does move the stored-0 lobe, by 9 mV from L 0.50 to 0.20 um, unlike the 2 mV of the schematic sweep in "What sets the retention voltage", which only tried long devices. A shorter MW leaks less into N1, because the reverse short-channel effect makes the long device the leaky one, but it also passes less current in the write. With the 1.20 um pull-ups no MW reaches 3.6 sigma and still writes every sample in 2.0 ns. The sizes that write every sample stay at 3.2 to 3.3 sigma, and the sizes at 3.5 sigma or more fail 2 to 13 of the 40 samples at ss -40 C.

MN1's source on WWL takes MP2 out of the write of "1", so the 1.50 um pull-ups that the retention study held back cost the write almost nothing (worst sample 1.74 ns against 1.75 ns). We took pull-ups of 1.50/0.13 um with MW at 0.50/0.50 um. The nominal lobe is 37.4 mV, or 3.6 sigma with the 40-sample sigma of 10.5 mV, and the worst write sample leaves 0.26 ns to the limit. A 0.50/0.40 um MW would add 1.2 mV of lobe for 0.14 ns of the worst write, and we kept the margin on the write, whose spread at ss -40 C is the wider of the two. The cell grows by 0.30 um in height to 4.06 x 3.68 um, and its standby power does not change (19.4 and 4.21 pW at tt 27 C against 19.3 and 4.14 pW). The standby study below later changed MW to 0.70/0.30 um, and the figures of the present cell are given there.

On the cell chosen here `signoff run signoff/lcsram.toml` (commit 6467ae8) gave:

| Row | Result |
|---|---|
| `write_cell` | met, slowest 1.21 ns at ss -40 C, 0.64 to 1.21 ns over the ten corner points |
| `write_start` | met, N2 at most 6.0 mV off VCC |
| `write_cell_mc` | met, slowest 1.74 ns at ss -40 C (sample 9) over the 80 samples |
| `retention`, `retention_mc` | met, 0.21 V nominal at the worst corner, 0.245 V in the worst sample at fs |
| `read_snm` | met, 370.1 mV at ff 125 C 1.08 V |
| `wbl_hold` | met |

## Standby power

`benches/leak.sp` finds the operating point of the extracted cell for each stored value in three cases and prints the power into its own pins (RWL, VCC, WWL, WBL, RBL and the n-well on VDD) as `cell_pw_V_CASE`. In the case `pre` RBL is precharged to VDD, in `float` it is left floating behind 1 Pohm, and in `vdd` RBL floats and RWL is raised to VDD. WWL is at 0, WBL at VCC, and VCC is a 0.3 V source behind 10 ohm in every case. No driver is counted. The post script `benches/leak_ratio.tcl` divides the `vdd` power by the `float` power for each stored value and prints the smaller ratio as `standby_ratio`, the figure of the specification's standby-ratio row. It fails when either value was not held in either case, when a power is missing, garbled or not positive. Its pick has its own tests (`tests/leak_ratio.test`), and stand-in cells of resistors whose ratios are 7.99x, 8.01x and 12x in both orders run the deck in `tests/benches.test`.

In standby a stored "0" draws far more than a stored "1". N1 is at 0 and WBL at VCC, so MW carries its leakage from WBL into N1, and MN1 returns it to WWL at 0. A stored "1" has N1 at VCC, so MW has no voltage across it. With the MW of the write study (0.50/0.50 um) the stored "0" drew 18.8 pW against 132.7 pW with RWL at VDD, a ratio of 7.05x, which misses the 8x of the specification. The long MW is leaky because the reverse short-channel effect lowers its threshold, and the write of "1" needs exactly that.

`studies/mw_study.sh ratio SIZES` (commit f64726c, with the leak bench added to the study) ran six sizes on the extracted cell with the 1.50 um pull-ups. The write columns are as in "MW against retention", and the ratio is that of a stored "0" at tt 27 C. The stored "1" gives 103.8x at every size.

| MW W/L | ss -40 C: standby, after access, worst of 40 (ns) | sf -40 C: the same (ns) | Samples over 2.0 ns | Retention nominal, worst of 40 (V) | Stored-0 lobe (mV) | Lobe sigma (mV) | Lobe in sigmas | Standby ratio |
|---|---|---|---|---|---|---|---|---|
| 0.50/0.50 (before) | 0.93, 1.21, 1.74 | 0.74, 0.77, 0.91 | 0 | 0.21, 0.245 | 37.4 | 10.5 | 3.6 | 7.05 |
| 0.50/0.40 | 0.94, 1.23, 1.88 | 0.74, 0.77, 0.91 | 0 | 0.205, 0.245 | 38.6 | 10.7 | 3.6 | 8.32 |
| 0.60/0.35 | 0.93, 1.20, 1.82 | 0.73, 0.76, 0.89 | 0 | 0.205, 0.245 | 38.3 | 10.7 | 3.6 | 8.13 |
| 0.70/0.35 | 0.91, 1.15, 1.54 | 0.72, 0.75, 0.83 | 0 | 0.21, 0.245 | 36.9 | 9.3 | 4.0 | 7.11 |
| 0.60/0.30 | 0.95, 1.25, 1.95 | 0.74, 0.77, 0.91 | 0 | 0.205, 0.245 | 39.8 | 10.6 | 3.8 | 9.74 |
| **0.70/0.30** | 0.93, 1.20, 1.63 | 0.73, 0.76, 0.85 | 0 | 0.205, 0.24 | 38.5 | 9.3 | 4.2 | 8.48 |
| 0.80/0.30 | 0.92, 1.17, 1.45 | 0.73, 0.75, 0.83 | 0 | 0.21, 0.24 | 37.3 | 9.2 | 4.1 | 7.50 |

The leakage of MW follows its width at a given length, so the ratio falls as MW widens, and a shorter MW leaks less but writes more slowly. We took 0.70/0.30 um. It meets the ratio with 6 % to spare, and its worst write sample (1.63 ns) and its stored-0 lobe (4.2 sigma) are both better than those of the 0.50/0.50 um device. 0.60/0.30 um would give 9.74x, but its worst write sample comes within 0.05 ns of the limit. The cell grows to 4.03 x 3.78 um.

The figures of the chosen cell from `signoff run signoff/lcsram.toml` at commit bde5a9a (the rows that the MW change could move) are:

| Row | Result |
|---|---|
| `standby_ratio` | met, 8.48x at tt 27 C (stored "0") |
| `retention`, `retention_mc` | met, 0.21 V nominal at the worst corner (fs -40 C), 0.24 V in the worst sample at fs |
| `read_snm`, `read_snm_mc` | met, 370.1 mV at ff 125 C 1.08 V, and 411.1 mV for the mean less three sigma at tt |
| `write_cell` | met, slowest 1.20 ns at ss -40 C, 0.63 to 1.20 ns over the ten corner points |
| `write_start` | met, N2 at most 6.4 mV off VCC |
| `write_cell_mc` | met, slowest 1.63 ns at ss -40 C (sample 39) over the 80 samples |
| `wbl_hold` | met |

The same bench on the chosen cell at tt 27 C gives:

| Stored value | RBL precharged (pW) | RBL floating (pW) | RWL at VDD, RBL floating (pW) | Ratio |
|---|---|---|---|---|
| "0" | 15.8 | 15.2 | 129.0 | 8.48 |
| "1" | 4.21 | 1.13 | 117.5 | 103.8 |

The stored "0" figure was checked against a hand sum. `benches/leak_parts.sp` prints the drain currents of MW, MP1 and MP2 from an operating point of the schematic netlist, where the devices keep their names, and `leak-hand` in `tests/cell_benches.test` requires 0.3 V times their sum to agree with the bench within 5 %. At tt 27 C MW carries 46.9 pA, MP1 0.52 pA and MP2 2.83 pA, which gives 15.08 pW against the 15.28 pW of the leak bench on the schematic. The n-well junctions and the gates draw the rest. The schematic's ratio is 8.77x, because its junction areas, taken from the device defaults, leak more than the extracted ones with RWL at VDD.

Note that the ratio is the cell's own. A stored "0" at VCC still draws 15.2 pW, and 256 of them come to 3.9 nW, which is more than the 1.0 nW of the block's stretch row before any driver is counted.

## The asymmetric latch

After a read, or after a write of the opposite value, N2 is left high, and a write of "1" must pull it down once RWL rises. MW lifts N1 only to about a threshold under WBL, so N1 stops near 0.65 V at ss -40 C, and the latch then regenerates from there, with MN2 pulling N2 down against MP2. A sample in which N1 stops close to the trip point of the MN2/MP2 inverter regenerates slowly, and that gives the write of "1" its long tail over mismatch. In the study below, on the cell with MN2 at 0.30 um, the write of "1" after a read at ss -40 C took 2.085 ns in sample 11 and 1.298 ns in sample 1. In sample 11 N1 stood at 0.63 to 0.69 V for a nanosecond after RWL rose at 8.1 ns, while N2 came down only from 0.69 to 0.48 V. In sample 1 N2 was under 0.17 V 0.4 ns after RWL rose. (Both runs were repeated from the study's run folders with N1, N2, WWL15 and RWL15 written out.) The drivers are no lever on that tail (finding 27 of `doc/design_review.rst`). MN2 is, because a wider MN2 pulls the trip point of its inverter down.

MN1 and MN2 therefore have their own widths in the dict, and only MN2 is widened. MN1 holds N1 at 0 for a stored "0" against the leakage of MW, and a wider MN1 is no help in a write, because its source rises with WWL.

### Study

`studies/latch_study.sh NAME MN2_W/MW_W/MW_L ...` sets MN2 and MW in a copy of the project and runs on the extracted cell and cross slice: the leak bench at tt, the snm bench at every corner, the drv bench at fs 125 C 1.32 V with 40 samples, `write_cell` and the write bench at ss and sf -40 C 1.08 V, and `write_mc` over 40 samples for three cases. The first two cases are the write of "1" after a read at ss -40 C, as a uniform word and as the mixed word of finding 21 (the study sets the case in the copy's `benches/write_mc.sp`). The third is the row `write_time_mc` itself, the mixed word one cycle after a write of the opposite word, at ss and sf. `studies/latch_summary.py` prints one table row a pair. Every pair ran from commit ef8cff8, whose dict still held MN2 at 0.30 um. The nominal write figures come from the write bench, because `write_mc` runs the samples alone. Sigma is that of the stored-0 lobe at 0.27 V over the 40 samples, and the area is the cell's pitch.

| MN2 W | MW W/L | Commit | Cell (um) | Area (um2) | Write of 1 after a read, ss -40 C: nominal; samples (ns) | Mixed word after a read, the same | write_time_mc, mixed word after a write, ss and sf: worst, over 2.0 ns | write_cell_mc worst, ss and sf (ns) | Slowest nominal write, ss -40 C | Retention fs 125 C 1.32 V, nominal, worst (V) | Stored-0 lobe at 0.27 V: nominal, sigma (mV), sigmas | Standby ratio, stored 0 | Read SNM, worst corner (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.30 | 0.50/0.30 | ef8cff8 | 4.03 x 3.68 | 14.83 | 1.653; 1.233 to 2.327, sigma 0.284, 7 over | 1.737; 1.421 to 2.597, sigma 0.288, 8 over | 2.721, 12 of 80 | 2.128 | 1.813 (write1_mixed_after_write) | 0.200, 0.240 | 41.2, 10.6, 3.9 | 11.43 | 370.1 (ff 125 C) |
| 0.30 | 0.60/0.30 | ef8cff8 | 4.03 x 3.68 | 14.83 | 1.580; 1.081 to 2.410, sigma 0.328, 8 over | 1.658; 1.301 to 2.727, sigma 0.334, 10 over | 2.818, 12 of 80 | 1.951 | 1.730 (write1_mixed_after_write) | 0.205, 0.245 | 39.8, 10.6, 3.7 | 9.74 | 370.1 (ff 125 C) |
| 0.30 | 0.70/0.30 | ef8cff8 | 4.03 x 3.78 | 15.23 | 1.540; 1.129 to 2.085, sigma 0.225, 1 over | 1.612; 1.325 to 2.255, sigma 0.196, 2 over | 2.350, 2 of 80 | 1.633 | 1.684 (write1_mixed_after_write) | 0.205, 0.240 | 38.5, 9.3, 4.1 | 8.48 | 370.1 (ff 125 C) |
| 0.40 | 0.50/0.30 | ef8cff8 | 4.03 x 3.78 | 15.23 | 1.475; 1.130 to 1.975, sigma 0.208, 0 over | 1.559; 1.317 to 2.088, sigma 0.177, 1 over | 2.258, 4 of 80 | 1.552 | 1.641 (write1_mixed_after_write) | 0.210, 0.240 | 36.5, 8.4, 4.4 | 11.41 | 364.8 (ff 125 C) |
| 0.40 | 0.60/0.30 | ef8cff8 | 4.03 x 3.78 | 15.23 | 1.414; 1.041 to 2.011, sigma 0.239, 1 over | 1.496; 1.233 to 2.183, sigma 0.208, 2 over | 2.287, 4 of 80 | 1.443 | 1.576 (write1_mixed_after_write) | 0.210, 0.245 | 35.2, 8.4, 4.2 | 9.76 | 364.8 (ff 125 C) |
| 0.40 | 0.70/0.30 | ef8cff8 | 4.03 x 3.78 | 15.23 | 1.370; 0.998 to 2.050, sigma 0.238, 1 over | 1.452; 1.204 to 2.277, sigma 0.209, 1 over | 2.342, 2 of 80 | 1.365 | 1.532 (write1_mixed_after_write) | 0.215, 0.245 | 33.9, 8.4, 4.1 | 8.52 | 364.8 (ff 125 C) |
| 0.45 | 0.50/0.30 | ef8cff8 | 4.03 x 3.83 | 15.43 | 1.410; 1.015 to 1.916, sigma 0.233, 0 over | 1.502; 1.260 to 2.043, sigma 0.181, 1 over | 2.358, 4 of 80 | 1.623 | 1.593 (write1_mixed_after_write) | 0.215, 0.245 | 34.3, 8.8, 3.9 | 11.40 | 362.2 (ff 125 C) |
| 0.45 | 0.60/0.30 | ef8cff8 | 4.03 x 3.83 | 15.43 | 1.353; 1.086 to 1.675, sigma 0.154, 0 over | 1.446; 1.271 to 1.694, sigma 0.101, 0 over | 2.063, 1 of 80 | 1.492 | 1.536 (write1_mixed_after_write) | 0.215, 0.250 | 33.0, 8.9, 3.7 | 9.77 | 362.2 (ff 125 C) |
| 0.45 | 0.70/0.30 | ef8cff8 | 4.03 x 3.83 | 15.43 | 1.312; 0.993 to 1.683, sigma 0.163, 0 over | 1.407; 1.204 to 1.714, sigma 0.116, 0 over | 1.922, 0 of 80 | 1.402 | 1.498 (write1_mixed_after_write) | 0.220, 0.250 | 31.7, 8.9, 3.6 | 8.54 | 362.2 (ff 125 C) |
| 0.50 | 0.50/0.30 | ef8cff8 | 4.03 x 3.88 | 15.64 | 1.357; 0.986 to 2.110, sigma 0.250, 1 over | 1.462; 1.237 to 2.406, sigma 0.213, 1 over | 2.522, 2 of 80 | 1.308 | 1.568 (write1_mixed_after_write) | 0.215, 0.245 | 32.2, 7.6, 4.2 | 11.39 | 359.6 (ff 125 C) |
| 0.50 | 0.60/0.30 | ef8cff8 | 4.03 x 3.88 | 15.64 | 1.303; 0.989 to 1.898, sigma 0.222, 0 over | 1.411; 1.246 to 2.070, sigma 0.173, 1 over | 2.201, 3 of 80 | 1.209 | 1.514 (write1_mixed_after_write) | 0.220, 0.245 | 30.9, 7.6, 4.0 | 9.78 | 359.6 (ff 125 C) |
| 0.50 | 0.70/0.30 | ef8cff8 | 4.03 x 3.88 | 15.64 | 1.264; 0.956 to 1.846, sigma 0.187, 0 over | 1.376; 1.172 to 2.020, sigma 0.149, 1 over | 2.130, 2 of 80 | 1.142 | 1.480 (write1_mixed_after_write) | 0.220, 0.250 | 29.7, 7.7, 3.9 | 8.56 | 359.6 (ff 125 C) |
| 0.60 | 0.70/0.30 | ef8cff8 | 4.03 x 3.98 | 16.04 | 1.192; 0.962 to 1.517, sigma 0.135, 0 over | 1.343; 1.225 to 1.570, sigma 0.074, 0 over | 1.958, 0 of 80 | 1.133 | 1.484 (write0_after_write) | 0.230, 0.260 | 26.0, 8.4, 3.1 | 8.60 | 354.9 (ff 125 C) |

MN2 shortens the write at every MW. From 0.30 to 0.50 um with MW at 0.70/0.30 um, the nominal mixed write after a write at ss -40 C falls from 1.684 to 1.480 ns, and the uniform write after a read from 1.540 to 1.264 ns. The tail, though, is a matter of a few samples in 80, and it does not fall steadily with MN2. With MW at 0.70/0.30 um, two samples miss 2.0 ns at 0.30, 0.40 and 0.50 um, and none at 0.45 and 0.60 um. The slowest samples are different ones at each size (sample 11 at 0.30 um, 23 at 0.40 um and 32 at 0.50 um), because each layout is extracted with its devices numbered anew, so each size draws its own 80 samples. The mean plus three sigma of the 40 samples of the row at ss is steadier: 2.27, 2.25, 1.92, 2.08 and 2.02 ns at 0.30, 0.40, 0.45, 0.50 and 0.60 um. At 0.45 um the spread is also the smallest of these five (sigma 0.133 ns against 0.16 to 0.22 ns at the other widths), so part of its margin comes from its draw. Samples 41 to 120 at ss -40 C, which the row does not run, bear this out on the chosen cell: 2 of those 80 miss 2.0 ns (sample 43 with 2.038 ns and sample 77 with 2.159 ns), with a mean of 1.535 ns and a sigma of 0.162 ns (`signoff sim signoff/lcsram.toml write_mc --corner ss --at temp=-40 --at vdd=1.08 --samples 120` at commit 9727b60).

MN2 costs the stored-0 lobe, because a wider MN2 leaks N2 down against MP2 while the cell holds a "0" at VCC. The lobe falls from 38.5 mV at 0.30 um to 31.7 mV at 0.45 um and 26.0 mV at 0.60 um, which is 3.1 sigma and under the 3.6 sigma that `make mc` needs. A narrower MW buys standby ratio (about 11.4x at 0.50/0.30 um against 8.5x at 0.70/0.30 um), but it lengthens the tail at every MN2, and at 0.50/0.30 um with MN2 at 0.30 um `write_cell_mc` itself misses (2.128 ns).

Of the thirteen pairs, two meet `write_time_mc` in every sample, MN2 at 0.45 and at 0.60 um, both with MW at 0.70/0.30 um. With MN2 at 0.45 um a narrower MW misses again, in 1 of 80 samples at 0.60/0.30 um and in 4 of 80 at 0.50/0.30 um. The 0.60 um MN2 leaves the lobe at 3.1 sigma, so we took MN2 at 0.45/0.13 um and kept MW at 0.70/0.30 um. Its lobe is 3.6 sigma over the study's 40 samples (31.7 mV against a sigma of 8.9 mV), and 4.0 sigma over 300 (sigma 7.85 mV, `signoff sim signoff/lcsram.toml drv --corner fs --samples 300` in the study's copy). The 0.50 um MN2, whose row missed in 2 of 80 samples, reached 3.5 sigma in `make mc` (sigma 8.39 mV over 300 samples, run at commit 5a5fc71).

### What it cost

The cell grows by the 0.05 um that the wider MN2 adds under the cross-coupling contacts, to 4.03 x 3.83 um (15.43 um2 at its pitch, 1.3 % more), and every periphery cell of the row follows it. The tiled core of `lcsram_array16x16` comes to 16.30 um2 per bit. The rows that moved, from `signoff run signoff/lcsram.toml` at commit 7f3cf47 (MN2 at 0.30 um) and at commit 9727b60 (MN2 at 0.45 um), compared by `tools/compare_reports.py`:

| Row | MN2 0.30 um | MN2 0.45 um | Where, after |
|---|---|---|---|
| `write_time_mc` | 2.350 ns, 2 of 80 over 2.0 ns | 1.922 ns, met | ss -40 C, sample 2 |
| `write_time` | 1.684 ns | 1.498 ns | ss -40 C |
| `write_cell` | 1.202 ns | 1.009 ns | ss -40 C |
| `write_cell_mc` | 1.633 ns | 1.402 ns | ss -40 C, sample 11 |
| `retention` | 0.21 V | 0.22 V | fs -40 C |
| `retention_mc` | 0.24 V | 0.25 V | fs, sample 23 |
| `read_snm` | 370.1 mV | 362.2 mV | ff 125 C 1.08 V |
| `read_snm_mc` | 411.1 mV | 404.5 mV | tt 1.08 V, mean less three sigma |
| `write_trip` | 79.9 mV | 74.7 mV | fs -40 C |
| `flip_trip` | 426.5 mV | 447.8 mV | sf 125 C |
| `standby_ratio` | 8.48 | 8.54 | tt |
| `cell_standby_column` | 15.75 pW | 16.18 pW | tt |
| `row_energy` | 274.8 fJ | 278.0 fJ | tt |
| `cell_area` | 18.55 um2 | 18.77 um2 | the bounding box of `lcsram_bit` |

The other 15 rows with a figure, among them the wake, standby hold, isolation and the periphery's standby power, agree within the tolerances of `doc/ci_budget.md`, and all four faults are still caught. `make mc` at commit 9727b60 gives, over 300 samples at fs 1.32 V 125 C, a worst retention voltage of 0.26 V (sample 173) and a stored-0 lobe with a mean of 32.3 mV and a sigma of 7.85 mV, whose smallest sample is 6.3 mV, so the nominal 31.7 mV sits at 4.0 sigma (`doc/mc/report.md`). With MN2 at 0.30 um it was 0.25 V, and 37.7 mV with a sigma of 10.1 mV. `make crossings` at the same commit gives 0.22 V nominal and 0.25 V in the worst of 40 samples at fs, and 0.165 and 0.20 V at ff, all at 1.32 V and 125 C, against 0.205, 0.24, 0.16 and 0.19 V before.

The tail of `write_time_mc` is not gone, only under the limit in the row's samples. The row's 80 samples leave 0.08 ns in the worst, while 2 of the next 80 samples at ss -40 C miss by up to 0.16 ns (above), as 2 to 4 in 80 did at the neighbouring widths. The write of "1" at ss -40 C therefore still misses 2.0 ns in about one sample in 40, and the row passes on its own seeds only. A sequencer that must write in 2.0 ns at ss -40 C should not count on more.

## N-curve

`benches/ncurve.sp` holds N1 with a voltage source that sweeps it from 0 to VDD in 1 mV steps, with WWL at VDD and WBL at the written value, and records the current that the cell drives out of N1. N2 is left to the cell, so at every point it sits where the MN2/MP2 inverter puts it. The switching point is the N1 level at which N2 equals N1. The level that the write holds N1 at is the crossing of the current, from pushing toward the written value to holding back, that lies nearest the old value. The trip margin is the distance from that level past the switching point (`*_trip_mv`), and the trip current is the weakest push toward the written value between the old value and the switching point (`*_trip_ua`). Both are negative when the write cannot take N1 past the switching point, which we call no trip.

The curve is taken twice. With RWL at VCC the write device works alone, as it does for the WWL-to-RWL delay, and `write_trip_mv` and `write_trip_ua` are the figures of the written value with the smaller margin. With RWL at VDD only a written "1" is taken (`flip1_trip_mv`, `flip1_trip_ua`). A written "0" has already flipped the cell before RWL rises, while a written "1" after an access depends on the rise of RWL, because the access leaves N2 high. Own rows hold both margins at 0 mV or more at every corner at 1.08 V, -40 and 125 C (`write_trip`, `flip_trip`).

| Figure, ss -40 C 1.08 V, extracted chosen cell | Value |
|---|---|
| Switching point with RWL at VCC | 0.139 V |
| N1 held by a written "1" and a written "0" | 0.59 V, 0.006 V |
| `write_trip_mv`, `write_trip_ua` (the written "0") | 132.8 mV, 74.4 uA |
| Switching point with RWL at VDD | 0.572 V |
| `flip1_trip_mv`, `flip1_trip_ua` | 503.5 mV, 1.18 uA |

Over the ten corner points of the rows (`signoff run signoff/lcsram.toml` at commit bde5a9a), `write_trip_mv` is smallest at fs -40 C (79.9 mV) and `flip1_trip_mv` at sf 125 C (426.5 mV).

The N-curve was compared with the write bench on the paper's topology, MN1's source on VSS, at ss -40 C (`ncurve-no-trip-fails-write` in `tests/cell_benches.test`, schematic netlist). With RWL at VDD, MN1 holds N1 down, the written "1" stops at 0.275 V, and `flip1_trip_mv` is -296.2 mV with a trip current of -50.6 uA. The write bench fails there too: the write of "1" after a read gives the window end. On the chosen cell both curves trip.

Note that the curve with RWL at VCC trips for every MW we tried, because the collapsed latch is weak against MW. It cannot see the race of the write of "1" at ss -40 C. A 0.50/0.13 um MW on the WWL cell, for example, holds N1 at 0.54 V with RWL at VCC, 0.40 V past the switching point, and still takes 2.61 ns to write a "1" after a read in a schematic run of the write bench, over the 2.0 ns of the write row. The transient write bench stays the judge of the write time.

## Read disturb

A read of "1" pulls RBL from VDD down to VCC under every unselected cell of the column. An unselected "1" sits at VCC, and the RBL edge couples through MR's gate-drain capacitance into N1. `benches/disturb.sp` holds an unselected cell at VCC with WWL at 0 and WBL at VCC, and drives its RBL through reads: RBL falls to VCC with a 0.1 ns edge, stays there for the read window, and rises back with a 0.1 ns edge for a 2 ns precharge cycle. It then wakes the row (RWL to VDD) and reads the cell. It runs one read and then 16 reads in a row, each for a stored "1" and a stored "0", and prints `flips`, the stored-"1" cases that read back wrong, and `flips_0` for the stored "0". The row `read_disturb` runs it over 40 samples.

We assume a read window of 1 us, the longest read that a 1 MHz sequencer clock gives, the same assumption as `wbl_hold`. The sequencer is not written yet, and it must not hold RBL low for longer than that. The 0.1 ns edges are steeper than a real RBL, which takes most of a nanosecond, so the coupling is an upper bound. Stand-in cells in `tests/benches.test` check that a value lost after 0.99 us of low RBL is lost in one read, that one lost after 1.01 us survives it, that one lost after 8 us survives one read and not 16, and that the dip of N1 is printed as it is.

| Run | Lowest N1 of a stored "1" (mV) | Highest N1 of a stored "0" (mV) | `flips`, `flips_0` |
|---|---|---|---|
| `read_disturb`, 40 samples at tt 27 C | 234.0 | 65.0 | 0, 0 in every sample |
| fs 125 C 1.32 V, nominal | 226.6 | 71.5 | 0, 0 |
| ff -40 C 1.32 V, nominal | 224.5 | 73.3 | 0, 0 |
| ss -40 C 1.08 V, nominal | 244.1 | 53.2 | 0, 0 |
| sf 125 C 1.08 V, nominal | 245.8 | 56.4 | 0, 0 |

The 40 samples are the row of `signoff run signoff/lcsram.toml` at commit bde5a9a, and the corner points are `signoff sim signoff/lcsram.toml disturb` at the same commit. The dip is 55 to 75 mV, against the 150 mV that the first review found with 0.30 um pull-ups, because the wide pull-ups add capacitance to N1. The same dip comes from one read and from 16, as the cell recovers in each precharge cycle. A stored "0" sees the opposite bump when RBL is precharged again, and it stays under the switching point of the collapsed latch (0.13 V at tt 27 C, 0.14 V at ss -40 C).

## Unselected "1" beside a long write

A write of "0" holds WBL at 0 for as long as the write driver drives it. `benches/wbl_hold.sp` holds WBL at 0 for 1 us beside an unselected "1" and then reads the cell at full supply (row `wbl_hold`). It then holds WBL low for up to 50 us and reports how long the "1" lasted, and it finds the operating point of the cell with WBL at 0. On the first cell (pull-ups 0.30 um) the "1" was lost after about 100 ns at fs 125 C 1.32 V. With the 1.20 and 1.50 um pull-ups and every MW in the table above, the "1" is still held after 50 us, and it is also a stable operating point, so it is held for as long as WBL stays low. N1 then sits at 0.23 V nominal, and at 0.18 V in the lowest of 40 samples at fs 125 C 1.32 V (`signoff sim signoff/lcsram.toml wbl_hold --corner fs --samples 40` at commit 6467ae8). The cell therefore sets no upper limit on the write pulse of the `wbl_driver`. The isolation bench still has to show that a "1" held that low survives a read disturb on its RBL.
