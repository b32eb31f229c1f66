# Periphery and the cross slice

The periphery around the bit array is seven cells. On the left of every row a `wwl_driver` raises the row's WWL from 0 to VDD for a write, and an `rwl_driver` raises its RWL from VCC to VDD for a read or, through its second input, after the write delay. Under every column an `rbl_precharge` holds RBL at VDD while PCHN is low, a `sense_inverter` turns the falling RBL of a read "1" into a rising DOUT, and a `wbl_driver` drives WBL to DIN while WEN is high and clamps it to VCC otherwise. One `write_delay` turns WEN into the delayed write strobe WR, which every RWL driver receives. Each cell has its generator in `blocks/`, its sizes in the `periphery` group of the block dict (`blocks/lcsram16x16.tcl`) and its netlist from `netlist/netlister.tcl`.

| Cell | Device | Model | Drain | Gate | Source | Bulk | W/L (um) | Drawn as |
|---|---|---|---|---|---|---|---|---|
| `wwl_driver` | MPI | sg13_lv_pmos | X | WWL_IN | VDD | VDD | 1.00/0.13 | one gate |
| | MNI | sg13_lv_nmos | X | WWL_IN | VSS | VSS | 0.50/0.13 | one gate |
| | MPO | sg13_lv_pmos | WWL | X | VDD | VDD | 16.00/0.13 | 16 fingers of 1.00 um |
| | MNO | sg13_lv_nmos | WWL | X | VSS | VSS | 1.00/0.13 | two fingers of 0.50 um |
| `rwl_driver` | MPI | sg13_lv_pmos | X | RWL_IN | P | VDD | 1.00/0.13 | one gate |
| | MPW, MPL | sg13_lv_pmos | P | WR, WWL | VDD | VDD | 1.00/0.13 each | one gate each |
| | MNI | sg13_lv_nmos | X | RWL_IN | VSS | VSS | 0.50/0.13 | one gate |
| | MNW, MNL | sg13_lv_nmos | X, S | WR, WWL | S, VSS | VSS | 0.50/0.13 each | a two-gate stack |
| | MPO | sg13_lv_pmos | RWL | X | VDD | VDD | 4.00/0.13 | four fingers of 1.00 um |
| | MNO | sg13_lv_nmos | RWL | X | VCC | VSS | 2.00/0.13 | four fingers of 0.50 um |
| `write_delay` | MP1, MP2 | sg13_lv_pmos | D1, WR | WEN, D1 | VDD | VDD | 0.50/0.13 | one gate each |
| | MN1, MN2 | sg13_lv_nmos | D1, WR | WEN, D1 | VSS | VSS | 0.30/0.13 | one gate each |
| `rbl_precharge` | MPC | sg13_lv_pmos | RBL | PCHN | VDD | VDD | 1.00/0.13 | one gate |
| `sense_inverter` | MPS | sg13_lv_pmos | DOUT | RBL | VDD | VDD | 2.00/0.13 | two fingers of 1.00 um |
| | MNS | sg13_lv_nmos | DOUT | RBL | VSS | VSS | 0.30/0.13 | one gate |
| `wbl_driver` | MPD, MPE | sg13_lv_pmos | DINB, ENB | DIN, WEN | VDD | VDD | 0.50/0.13 each | a matched pair |
| | MND, MNE | sg13_lv_nmos | DINB, ENB | DIN, WEN | VSS | VSS | 0.30/0.13 each | a matched pair |
| | MPU, MPW | sg13_lv_pmos | P, WBL | ENB, DINB | VDD, P | VDD | 1.00/0.13 each | a two-gate stack |
| | MNW, MNU | sg13_lv_nmos | WBL, N | DINB, WEN | N, VSS | VSS | 1.00/0.13 each | a two-gate stack |
| | MNC | sg13_lv_nmos | WBL | ENB | VCC | VSS | 0.50/0.13 | one gate |

The output NMOS of the RWL driver has its source on VCC, so an idle row sits at the 0.3 V standby rail and the driver sinks the row's charge into VCC when an access ends. The first stage of the RWL driver is an AOI21, so X falls when RWL_IN is high or when WR and the row's own WWL are both high. MNI alone pulls X down on a read, so the second input adds only its drain capacitance to the wake. The WWL driver's output stage runs from VDD and VSS, so WWL, which is also the source of MN1 in every cell of the row, sits at 0 in standby. A device of several fingers is netlisted as that many instances of one finger each (`fingers` in the dict), and both LVS tools add parallel fingers back together, which is how an NMOS folded in layout matches its single netlist device.

The WBL driver's data stack is a tri-state pair (MPU and MPW to VDD, MNW and MNU to VSS) gated by WEN and its complement ENB, and the clamp MNC holds WBL at VCC while WEN is low, which is the standby level that the leakage study chose ("Standby" in `doc/cell_sizing.md`).

## Ports

| Cell | Port | Layer | Place in the cell's frame (um) |
|---|---|---|---|
| `wwl_driver` (9.285 x 3.83) | WWL_IN | Metal3 | x 0 to 0.915 on the leaf's WWL track, y 1.53 to 1.73 |
| | WWL | Metal3 | from x 1.365 to the right edge on the same track |
| | VDD, VSS | Metal1 | top and bottom edges, as in the leaf |
| `rwl_driver` (4.965 x 3.83) | RWL_IN | Metal3 | x 0 to 2.205 on the leaf's RWL track, y 2.60 to 2.80 |
| | WR | Metal2 | x 0.935 to 1.135, full height |
| | WWL | Metal3 | the leaf's WWL track, full width |
| | RWL | Metal3 | from x 3.015 to the right edge on the RWL track |
| | VCC | Metal3 | the leaf's VCC track, full width |
| | VDD, VSS | Metal1 | top and bottom edges, as in the leaf |
| `write_delay` (2.04 x 3.78 at two stages) | WEN | Metal3 | y 1.79 to 1.99, full width |
| | WR | Metal2 | at the right end, from the last output to the top edge |
| | VDD, VSS | Metal1 | top and bottom edges |
| `rbl_precharge` (4.03 x 2.18) | RBL | Metal2 | the leaf's RBL track, full height |
| | PCHN | Metal3 | y 1.60 to 1.80, full width |
| | VDD, VSS | Metal1 | bottom and top edges |
| `sense_inverter` (4.03 x 2.88) | RBL | Metal2 | the leaf's RBL track, from the top edge |
| | DOUT | Metal2 | x 0.665 to 0.865, to the bottom edge |
| | VDD, VSS | Metal1 | top and bottom edges |
| `wbl_driver` (4.03 x 3.58) | DIN | Metal2 | x 0.215 to 0.455, from the bottom edge |
| | WEN | Metal3 | y 1.22 to 1.42, full width |
| | WBL | Metal2 | the leaf's WBL track, to the top edge |
| | VCC | Metal3 | y 2.75 to 2.95, full width |
| | VDD, VSS | Metal1 | bottom and top edges |

Every generator reads its height or width, its rails, tie rows, n-well and tracks from the drawn `lcsram_bit` through `cell_frame`, so the periphery follows the leaf when it changes size. The column cells have the leaf's width and are mirrored with their column. The precharge repeats the leaf's VSS rail and substrate tie row on its top edge, so it meets the array on the same shapes, and it shares its VDD rail and n-well tie row with the sense cell below. The drivers have the leaf's height and are mirrored with their row, and the WWL driver keeps the RWL and VCC tracks free of Metal3 because the tile paints RWL_IN over it. The precharge and sense cells keep the WBL track free of Metal2, and the WBL driver keeps Metal2 out of the band of DOUT, because the tile paints those lines through them. The WBL driver repeats the sense cell's VSS rail and tie row on its top edge. Metal2 on the drivers' last contact column stays a whole Metal2 space inside the cell edge, because the via pads on the straps of the tap strip beside the driver column come within 0.09 um of that edge.

The folded NMOS of both drivers are forced by the height. The room under the leaf's n-well holds at most 0.70 um of NMOS, so the 1.00 and 2.00 um devices are folded. The primitive `folded_device` draws such a device as parallel gates on one strip with a contact between every two.

## lcsram16x16_cross

`lcsram16x16_cross` and `lcsram16x16_cross_full` are the trimmed blocks that the block benches run on (section "Idle rows" below). The tiler draws the 16x16 array with its three tap strips as in `lcsram_array16x16`, with `lcsram_bit` in row 15 and in column 15 and `lcsram_bit_wire` everywhere else, so every word line and bit line carries its full wiring while only 31 cells hold devices. The 16 WWL drivers and, right of them, the 16 RWL drivers stand left of the first strip. The precharge, sense and WBL driver cells stand under every column, in that order from the array down. The write delay sits in the corner under the driver columns, 0.50 um left of the first strip, with its VSS rail on the sense row's. Under each strip the periphery rails, PCHN, WEN and the WBL drivers' VCC rail are painted through the 1.20 um gap, and the strip's VSS, VDD and VCC straps run down to the bottom rail, joined to the periphery rails by Via1 and to the VCC rail by Via2. One guard ring surrounds the whole tile. The cross is row 15 and column 15, the far ends of WWL and RWL from their drivers and of RBL from its sense.

The tile paints the lines between the cells. RWL_IN runs on Metal3 over the WWL driver into the RWL driver, and WWL runs from the WWL driver over the RWL driver, which takes its second input from it, into the array. WEN comes in at the left on the WBL drivers' WEN track, runs under all 16 of them, and climbs on Metal3 at the left end of the write delay to its input track. WR leaves the write delay on Metal2, jogs over the corner and climbs into the column of RWL drivers, where each driver carries it on to the next. WBL runs from its driver up through the sense and precharge cells into the array.

| Port | Layer | Where |
|---|---|---|
| RWL_IN0 to RWL_IN15, WWL_IN0 to WWL_IN15 | Metal3 | left edge, outside the ring |
| DIN0 to DIN15, DOUT0 to DOUT15 | Metal2 | bottom edge, below the ring |
| WEN, PCHN | Metal3 | left edge, outside the ring |
| VCC, VDD | Metal2 | bottom edge, on the straps of the first strip |
| VSS | Metal1 | the left side of the ring |

No bench holds a word line or a bit line with a source any more. The tile is 85.13 x 71.92 um with its pins (5818.6 um2 in `signoff`), and the extracted netlist held 942 devices and 1440 fF of wiring at commit aacd2eb, before the idle rows took `wwl_hold` (below).

| Check | Result |
|---|---|
| Magic's rule check (`make layout`) | 0 errors |
| Kit's DRC, LVS and extraction (`signoff run signoff/lcsram.toml` at commit aacd2eb) | pass for the seven cells and the cross slice |
| Kit's KLayout LVS (`make klayout-lvs`) | PASS for the seven cells and the cross slice |
| Own checks (`make check`) | LU.b, wide metal and the guard ring with taps at 33.44 um pass on every cell and on both tiles |

### Idle rows

No bench raises the WWL of rows 0 to 14, so the 16 output pull-up fingers of their WWL drivers never conduct, yet with them they were 240 of the slice's 942 devices and a quarter of every time step. `lcsram16x16_cross` therefore places `wwl_hold` in rows 0 to 14. It is the WWL driver drawn by the same generator without its output PMOS (`with_pull_up 0`), in the same footprint and with the same ports, first stage and two pull-down fingers, so every line keeps its wiring and the idle WWL is held at 0 by the same device. Row 15 keeps the whole driver, so the written row is driven as in the block. The extracted slice holds 702 devices. `lcsram16x16_cross_full` is the same tile with every WWL driver whole, 942 devices.

The write, standby and isolation benches run on `lcsram16x16_cross`. The idle pull-ups load none of the lines that these benches move or watch: the nine writes at ss -40 C 1.08 V come out within 0.1 ps on both slices (`studies/lever_cpu.sh` at commit b21de2c), and the standby and isolation runs at ss and tt -40 C gave the same errors, hold margins within 0.01 mV and levels within 0.03 mV (one-off reruns of the decks of the clean-clone runs at commits bad02d7 and dee2d15, where those two benches ran on one slice and then on the other). `slice-as-full` in `tests/cell_benches.test` runs the mismatch deck's case at ss -40 C on both (the write of "1" one cycle after a read until commit c76cab5, the mixed word after a write since) and requires the same time within 1 ps. `doc/ci_budget.md` gives the CPU that each slice takes.

The wake runs on `lcsram16x16_cross_full`, because the off pull-ups leak from VDD within its window and its energy counts that leakage. With the idle pull-ups left out, `row_energy_fj` at ff 125 C 1.08 V fell from 317.30 fJ (`signoff run` at commit 42aa92e) to 300.62 fJ (clean-clone CI run at commit bad02d7), 5.3 %, while on the whole slice it is 317.17 fJ (`signoff sim` at commit dee2d15). From commit 0b43a4c to bad02d7 the wake ran on the slice without the idle pull-ups; the comparison of every figure in `doc/ci_budget.md` found the energy, and since commit dee2d15 it runs on the whole slice again.

### The slice against the block

The whole block `lcsram16x16` (`doc/array.md`, section "The whole block") extracts to 2292 devices, against 702 for `lcsram16x16_cross` and 942 for `lcsram16x16_cross_full`, so the write, wake and isolation benches stay on the slices. `tools/on_block.tcl` reruns a slice run's deck on the extracted block, with the Xdut line and the cells include changed and the cells that the slice lacks storing 0. `studies/block_slice.sh` ran every case of the write bench and the wake at ss -40 C 1.08 V both ways at commit 5a60a99:

| Bench | Figure | Slice (ns) | Block (ns) | Block against slice |
|---|---|---|---|---|
| wake | `wake_to_read_ns` | 1.686 | 1.697 | +0.67 % |
| wake | `rbl_ns` | 1.402 | 1.414 | +0.80 % |
| write | `write1_standby_ns` | 1.056 | 1.043 | -1.19 % |
| write | `write0_standby_ns` | 0.976 | 0.976 | +0.02 % |
| write | `write1_after_read_ns` | 1.312 | 1.270 | -3.20 % |
| write | `write0_after_read_ns` | 1.164 | 1.163 | -0.10 % |
| write | `write1_after_write_ns` | 1.319 | 1.275 | -3.31 % |
| write | `write0_after_write_ns` | 1.345 | 1.354 | +0.66 % |
| write | `write1_mixed_standby_ns` | 1.120 | 1.121 | +0.04 % |
| write | `write1_mixed_after_read_ns` | 1.407 | 1.407 | -0.02 % |
| write | `write1_mixed_after_write_ns` | 1.498 | 1.502 | +0.25 % |
| write | `write_ns` (the slowest) | 1.498 | 1.502 | +0.25 % |
| write | `write_from_input_ns` | 1.720 | 1.724 | +0.23 % |
| write | `wwl_to_rwl_ns` | 0.735 | 0.734 | -0.17 % |
| write | `write_delay_ns` | 0.432 | 0.431 | -0.12 % |

The slowest write and the wake come out within 0.7 % of the slice's. The block is slower by at most 0.009 ns (the write of "0" after a write). The writes of "1" of a uniform word after an access are 0.04 ns faster on the block, which makes the slice the slower and safer vehicle for them. Neither difference was traced further. The wake's energy is 217.4 fJ on the block against 204.5 fJ on the slice (+6.3 %), and the VCC regulator sinks 78.7 fJ against 58.1 fJ. The leakage of the 225 further cells within the window would account for it, but the two were not run apart. The row `row_energy` is a stretch row on the slice. `block-wake-as-slice` in `tests/cell_benches.test` runs the wake at ss -40 C 1.08 V both ways in CI and holds the block within 3 % of the slice. On the block the write bench's run took 210.7 s of CPU and the wake's 18.7 s (the study's output), against about 58 s and 6.4 s a run on the slices (`doc/ci_budget.md`).

## Wake

`benches/wake.sp` runs on the extracted cross slice. Row 15 holds "1" in every column, which is the heaviest RWL load, and the other 15 cells of column 15 hold "0". RBL is precharged with PCHN low from the operating point, PCHN rises at 1 ns, and RWL_IN15 rises at 1.5 ns with a 50 ps edge. VCC is a 0.3 V source behind 10 ohm, and the idle RWL_IN, WWL_IN, DIN and WEN inputs are held at 0, so every WWL is at 0 and every WBL is clamped to VCC by its driver. The bench prints `wake_to_read_ns` from RWL_IN15 at 50 % to DOUT15 at 50 %, or the window end (4.975 ns) where DOUT never rises. The bench forces DOUT past half swing 0.1 ns before the window end and counts a crossing within 0.2 ns of it as the window end, so that no step size turns a dead read into a figure. It takes steps of at most 20 ps (10 ps before commit 191aafe, see `doc/ci_budget.md`). It prints `rbl_ns` from N1 of the read cell at the middle of its swing to DOUT15 at 50 %, and `row_energy_fj`, the energy drawn from VDD and VCC from the read edge over the 3 ns read and the return of RWL. VCC mostly sinks the charge of RWL and RBL, and what it sinks (`vcc_sunk_fj`) is burnt in the regulator, so only what it delivers counts.

DOUT is unloaded in the bench. In use each DOUT drives at most one standard-cell input beside the block (one sg13g2_buf_1 and 5 fF of wiring), because DOUT follows the slow end of the RBL discharge and a load adds to the wake quickly. With 20 fF of wiring the read fails 2.0 ns at ss -40 C.

The wake is measured with VCC at 0.3 V. RBL can fall no lower than VCC, so a higher VCC slows the read. With VCC at 0.33 V the read fails 2.0 ns at ss -40 C. The VCC regulator must hold 0.3 V while it sinks the charge of RWL and RBL.

The deck uses ngspice's KLU solver. The extracted slice couples about 600 nodes to each of VDD, VSS and VCC, and SPARSE spent 64 of the 72 s of a run factoring those rows, against 2 s with KLU and the same figures to the last printed digit.

`signoff run signoff/lcsram.toml` at commit aacd2eb gives these figures at 1.08 V, with the write path in the slice and the RWL driver's AOI21 and 2.00 um output NMOS. The sense trip comes from `benches/sense_trip.sp` on the extracted `sense_inverter`.

| Corner | Temperature (C) | `wake_to_read_ns` | `rbl_ns` | Row energy (fJ) | Sense trip (V) |
|---|---|---|---|---|---|
| ss | -40 | 1.685 | 1.403 | 202.5 | 0.575 |
| ss | 125 | 1.149 | 0.881 | 218.6 | 0.611 |
| sf | -40 | 1.150 | 0.948 | 210.3 | 0.624 |
| sf | 125 | 0.815 | 0.620 | 247.9 | 0.663 |
| tt | -40 | 1.073 | 0.860 | 207.5 | 0.592 |
| tt | 125 | 0.794 | 0.589 | 245.4 | 0.628 |
| fs | -40 | 1.004 | 0.776 | 205.7 | 0.558 |
| fs | 125 | 0.782 | 0.562 | 252.2 | 0.592 |
| ff | -40 | 0.705 | 0.542 | 216.8 | 0.606 |
| ff | 125 | 0.566 | 0.405 | 317.3 | 0.643 |

The row `wake_to_read` is met, with 1.685 ns at ss -40 C against 2.0 ns. The wake has taken 20 ps steps instead of 10 ps since commit 7c31fc6; against `signoff run` at commit 42aa92e every wake figure of the clean-clone runs at commit 66b8f6f is within 5 ps or 1 % (1.683 ns at ss -40 C, `doc/ci_budget.md`). The read path alone gave 1.639 ns there (commit f8748b0). The 0.05 ns more comes with the larger load on X, from the 2.00 um output NMOS and the drains of the AOI21, which we did not run apart. The stretch row `row_energy` is 273.8 fJ at tt 1.2 V 27 C, and 210 to 398 fJ over the corners at their own supplies. Most of the delay is the RBL discharge, 83 % of it at ss -40 C, as the plan expected.

### RBL against a hand figure

`benches/rbl_hand.sp` takes three figures from the extracted slice at one corner. It finds the sense trip on the empty column 0, the read current of the awake row with RBL15 held at the middle of its swing to the trip, and the RBL15 capacitance from the time a 10 uA sink takes to pull it from VDD to the trip with the row asleep. It then releases RBL15 from VDD with the row already awake and times its fall to the trip. The hand figure is C times the swing over the read current. `rbl-hand` in `tests/cell_benches.test` requires the two to agree within a third at tt 27 C. The read current was first taken from an operating point, which honours only nodesets. Whenever the slice's operating point fell back on gmin stepping, the read cell came out at "0" and the current at -15 nA, so the test failed and stood as a listed miss. The bench now takes the current from a 1.5 ns transient that starts from the stored values, averaged over its last nanosecond, because the trapezoidal rule rings in the current through the 1 S hold from step to step. At tt 27 C that gives 67.4 uA, a hand figure of 0.219 ns and a simulated fall of 0.209 ns (`signoff sim signoff/lcsram.toml rbl_hand --corner tt --at temp=27` at commit 7c31fc6).

| Figure, tt 27 C, extracted slice | Value |
|---|---|
| Sense trip | 0.677 V |
| Read current at RBL = 0.94 V | 67.4 uA |
| RBL15 capacitance, VDD to the trip | 28.2 fF |
| Hand figure, 28.2 fF x 0.52 V / 67.4 uA | 0.219 ns |
| Simulated fall with the row awake | 0.209 ns |

The wake bench's own `rbl_ns` is longer (0.43 ns at tt), because the read device's current only reaches its full value as N1 finishes rising, and it includes the sense inverter.

### Fault: quarter-width read device

`tests/faults/quarter_width_read.patch` cuts the read device of the cell at row 15, column 15 from 0.60 to 0.15 um, in layout and netlist. The narrow cell keeps its contacts where the full device has them and necks the channel between them, which breaks Gat.d beside the read gate, so only the fault's copy carries it. `signoff run` applies it to a copy and simulates `wake_to_read`, which then misses at ss -40 C with 3.09 ns against 1.685 ns for the design (the sign-off run started at commit aacd2eb and applied the patch as it was brought onto the write path sources in commit 4e41f76). With the asymmetric latch the patch was brought onto the new leaf's parameters, and `signoff run` at commit 9727b60 gave 3.099 ns against 1.686 ns. The other nine corner points stay under 2.0 ns, ss 125 C closest with 1.99 ns.

## Write

A write raises WWL_IN of the row and WEN together for two sequencer cycles. The WWL driver raises WWL, which turns on MW in every cell of the row and moves MN1's source to VDD, and the WBL drivers drive every WBL to its DIN. WEN also starts the write delay, and when WR arrives the RWL driver of the one row whose WWL is high raises RWL to VDD, which finishes the flip at full supply. When WWL_IN and WEN fall, RWL returns to VCC after the RWL driver's delay and every WBL returns to VCC through its clamp.

WEN loads the write delay and all 16 WBL drivers, so it must be driven at least as strongly as by a sg13g2_buf_4. With a sg13g2_buf_2 the write one cycle after a write fails 2.0 ns at ss -40 C. The next access begins no sooner than one cycle (2 ns) after WWL_IN and WEN fall, because the RWL driver returns the row to VCC slowly. With 1.5 ns, a write of the row just written fails at ss -40 C.

`benches/write.sp` runs on the extracted cross slice and writes the whole of row 15, watching cell (15,15) at the far end of WWL15. It writes each value over the opposite one from three starts: a settled standby, one cycle after a read of the row and one cycle after a write of the opposite word, where the cycle is the sequencer's 2 ns. The state that the access leaves is simulated, from an operating point with the opposite word stored. The write of the opposite word that precedes a write from the third start is itself the write from standby of that word, from the same operating point with the same edges, so the bench times both in one transient (the write of "1" from standby in the run of the write of "0" after a write, and the other way round) and checks the first one cycle after it, as the second begins. The six writes take four transients. The bench also writes the mixed word, "1" into the far cell and "0" into the other 15 bits of the row, from the same three starts, in three transients of their own (section "The mixed word" below). Each transient takes steps of at most 20 ps (`write_runs` counts the transients). The step study in `doc/ci_budget.md` found that 40 ps moves single writes by up to 18 ps, more than the tolerance that CI's changes were held to, so the write benches keep 20 ps. The arc `write_ns` runs from WWL at the far cell crossing 50 % to N2 past its rail level (below 10 % of VDD for a "1", above 90 % of VDD while RWL is high for a "0"), and the stored value is checked on its own one cycle after the write, once the row is back at VCC. A wrong value gives the window end, and so does a WWL that never rises, timed from the strobe. `benches/write_block.tcl` prints the slowest of the nine writes as `write_ns`, the figure of the row `write_time`, and on the arc from the WWL driver input as `write_from_input_ns`, with the slowest uniform and mixed writes apart as `write_uniform_ns` and `write_mixed_ns`, and the lowest WWL at the far cell while a word of "0" is written over "1" with RWL high as `wwl_far_v`. The bench also prints `write_delay_ns` (WEN to WR, the chain alone) and `wwl_to_rwl_ns` (WWL at the far cell to RWL15 at the middle of its swing). Each edge it times is forced across its level at the window end, so that a dead driver gives a late edge and not a failed measure.

`signoff run signoff/lcsram.toml` at commit aacd2eb gives these figures at 1.08 V.

| Corner | Temperature (C) | `write_ns` | `write_from_input_ns` | `write_delay_ns` | `wwl_to_rwl_ns` | WWL at the far cell, word of "0" (V) |
|---|---|---|---|---|---|---|
| ss | -40 | 1.550 | 1.766 | 0.430 | 0.732 | 0.994 |
| ss | 125 | 1.030 | 1.247 | 0.436 | 0.706 | 0.994 |
| sf | -40 | 0.831 | 1.010 | 0.310 | 0.525 | 1.008 |
| sf | 125 | 0.734 | 0.911 | 0.313 | 0.506 | 1.009 |
| tt | -40 | 0.822 | 0.996 | 0.342 | 0.572 | 0.989 |
| tt | 125 | 0.777 | 0.946 | 0.346 | 0.523 | 0.991 |
| fs | -40 | 0.895 | 1.061 | 0.375 | 0.611 | 0.968 |
| fs | 125 | 0.831 | 0.996 | 0.380 | 0.530 | 0.972 |
| ff | -40 | 0.605 | 0.742 | 0.267 | 0.433 | 0.990 |
| ff | 125 | 0.590 | 0.726 | 0.269 | 0.381 | 0.996 |

With the asymmetric latch of `doc/cell_sizing.md` (MN2 at 0.45 um), the six uniform writes take at most 1.345 ns at ss -40 C, where the write of "0" one cycle after a write is now the slowest, just ahead of the write of "1" after a write (1.319 ns). With the mixed word of the section below, `write_ns` and the row `write_time` come to 1.498 ns there against 2.0 ns, met at every corner (`signoff run signoff/lcsram.toml` at commit 9727b60). Before the latch change they were 1.550 and 1.684 ns. The same run writes a word of "0" over a row of "1" at ff -40 C 1.32 V, where MN1 of every cell draws most from WWL while WWL and RWL are both high. WWL at the far cell then stays at 1.192 V, 90.3 % of the supply (the stretch row `wwl_level`). The WWL driver draws 939.7 pW in standby at tt 27 C with its input low (`benches/wwl_leak.sp` on the extracted cell, the stretch row `wwl_standby`), nearly all of it the leakage of its 16 um output PMOS. A header that cuts the WWL and WBL drivers from VDD while the block sleeps is weighed in the section "Standby power" below and is not drawn yet.

### The mixed word

A uniform word writes every cell of the row alike. The mixed word writes "1" into the far cell (15,15) and "0" into the other 15 bits of row 15, whose DIN pins the bench drives from a source of their own, and the bench writes it from the same three starts as the uniform words: over 0x7FFF from standby, one cycle after a read of 0x7FFF, and one cycle after a write of 0x7FFF over 0x8000 (cases 6 to 8 of `benches/write.sp`). The opposite word's write before the third is no case of its own, so each mixed case takes a transient. Each prints its write time, its arc from the input, N2 at the write start and the lowest WWL at the far cell from 0.2 ns after the RWL edge to the fall of WWL (`write1_mixed_standby_ns` and so on), and `write_ns`, the figure of `write_time`, is the slowest of all nine. `signoff run signoff/lcsram.toml` at commit 9727b60, on the asymmetric latch at 20 ps steps, gave at 1.08 V (1.32 V where noted):

| Corner | Temperature (C) | From standby (ns) | After a read (ns) | After a write (ns) | Slowest uniform write (ns) | `write_ns` | WWL at the far cell, mixed word after a write (V) |
|---|---|---|---|---|---|---|---|
| ss | -40 | 1.120 | 1.407 | 1.498 | 1.345 | 1.498 | 1.000 |
| ss | 125 | 0.581 | 0.656 | 0.666 | 1.039 | 1.039 | 0.999 |
| sf | -40 | 0.763 | 0.854 | 0.866 | 0.799 | 0.866 | 1.013 |
| sf | 125 | 0.437 | 0.460 | 0.462 | 0.737 | 0.737 | 1.013 |
| tt | -40 | 0.720 | 0.802 | 0.808 | 0.836 | 0.836 | 0.995 |
| tt | 125 | 0.340 | 0.354 | 0.357 | 0.786 | 0.786 | 0.997 |
| fs | -40 | 0.495 | 0.613 | 0.615 | 0.926 | 0.926 | 0.975 |
| fs | 125 | 0.287 | 0.303 | 0.305 | 0.846 | 0.846 | 0.979 |
| ff | -40 | 0.347 | 0.393 | 0.394 | 0.615 | 0.615 | 0.996 |
| ff | 125 | 0.221 | 0.224 | 0.225 | 0.597 | 0.597 | 1.001 |
| ff, 1.32 V | -40 | 0.151 | 0.165 | 0.165 | 0.401 | 0.401 | 1.201 |

The mixed word is the slowest write at -40 C at ss and sf, and at ss -40 C it takes 1.498 ns after a write and 1.407 ns after a read against 1.345 ns for the slowest uniform write. On the symmetric latch before it, it was the slowest at tt -40 C too, and took 1.684 and 1.612 ns against 1.550 ns (the clean-clone CI run at commit bad02d7), as finding 21 of `doc/design_review.rst` found (1.68 and 1.61 against 1.55 ns). The row `write_time` is met at every point. WWL at the far cell with RWL high is no lower in the mixed word than in the uniform word of "0" (1.000 against 0.994 V at ss -40 C), so the sag in that window is not what slows it. We have not traced which part of the flip the mixed word lengthens.

The mixed word after a write is the slowest of the nine writes at both nominal points of `write_time_mc`, ss and sf -40 C, so `benches/write_mc.sp` runs it alone since commit c76cab5. `write-mixed-plain` in `tests/cell_benches.test` checks the bench's construction of that case against `benches/write_plain.sp`, which builds the same two writes a second way, with a source for each DIN pin, its own .ic lines and plain .meas lines. At ss -40 C 1.08 V both gave 1.67379 ns at 40 ps steps (`signoff sim` of `write_mc` and `write_plain` at commit c76cab5), and the test passed at 20 ps in the clean-clone CI runs at commit bad02d7, and the test requires them to agree within 1 ps.

### Write delay against its stages

`benches/delay_stage.sp` runs the write delay of the extracted slice three times at one corner. It times the chain from a sharp WEN edge to WR, then the first stage alone from WEN to D1, and then the last stage alone, with D1 forced through 1 mohm by the same sharp fall, from D1 to WR. Every stage but the last drives one stage like itself, and the last drives WR into all 16 RWL drivers, so the estimate is the stage count less one times the first stage's delay, plus the last stage's. `write-delay-hand` in `tests/cell_benches.test` requires the chain to agree with that within a third at tt 27 C. At tt 27 C 1.2 V the chain takes 0.276 ns, the first stage 0.020 ns and the last 0.247 ns, so the estimate is 0.267 ns, 3 % under the chain (`signoff sim signoff/lcsram.toml delay_stage --corner tt --at temp=27` at commit 5a44a2f). Nearly all of the delay is the second stage charging WR, and the count of stages moves it little, as the study below found.

### Over mismatch

The own row `write_time_mc` runs `benches/write_mc.sp`, which includes the write bench and runs one write alone at ss and sf -40 C over 40 samples each. Until commit c76cab5 that write was the write of "1" one cycle after a read, the slowest uniform write. At commit aacd2eb, on the slice with every WWL driver whole, the 40 sf samples all wrote within 2.0 ns (mean 0.867 ns, sigma 0.097 ns, worst 1.042 ns), but 5 of the 40 ss samples missed it (mean 1.632 ns, sigma 0.287 ns, worst 2.124 ns in sample 30, against 1.550 ns nominal). From commit 0b43a4c the row ran on the slice whose idle rows have no WWL pull-up, where the same seeds draw other samples (`doc/ci_budget.md`, section "The mismatch samples on the bench slice"); in the clean-clone CI run at commit 7c31fc6 the ss samples took 1.129 to 2.084 ns (mean 1.469 ns, sigma 0.225 ns) and sample 11 missed 2.0 ns. Since commit c76cab5 the row runs the mixed word after a write, the slowest write at both points (section "The mixed word"). In the clean-clone CI runs at commit bad02d7, at 20 ps steps, the sf samples take 0.863 to 1.035 ns (mean 0.924 ns, sigma 0.043 ns) and the ss samples 1.390 to 2.350 ns (mean 1.666 ns, sigma 0.202 ns), and samples 11 (2.350 ns) and 35 (2.174 ns) at ss miss 2.0 ns. The write of "1" ends on MN2, whose gate is the weak N1 that MW sets, while N2 still holds the level that the access left (0.55 V at ss -40 C after the write of the opposite word), so thresholds that differ by a few tens of mV move it by tenths of a nanosecond. The latch study of `doc/cell_sizing.md` (section "The asymmetric latch") widened MN2 to 0.45 um for it. `signoff run signoff/lcsram.toml` at commit 9727b60 then gave 0.791 to 1.922 ns over the 80 samples, the worst at ss (sample 2), and the row is met. Samples 41 to 120 at ss, which the row does not run, still include two over 2.0 ns (2.038 and 2.159 ns), so the row is met on its own seeds and the tail remains.

### Write path study

`studies/write_path_study.sh NAME OUTPUT_W/FINGERS/STAGES/RWL_N` sets the WWL output PMOS, the stage count of the write delay and the RWL driver's output NMOS in a copy of the project and runs the write bench on the schematic cross slice at sf and ss -40 C 1.08 V and at ff -40 C 1.32 V, and the WWL driver's standby power at tt. The lines below ran from commit c0d230b.

| WWL output W (um), fingers | Delay stages | RWL output NMOS W (um) | `write_ns`, sf -40 C | `wwl_to_rwl_ns`, sf -40 C | `write_ns`, ss -40 C | `wwl_to_rwl_ns`, ss -40 C | `write_ns`, ff -40 C 1.32 V | WWL at the far cell, ff -40 C 1.32 V (V) | WWL driver standby, tt (pW) |
|---|---|---|---|---|---|---|---|---|---|
| 8.00, 8 | 4 | 1.00 | 1.195 | 0.567 | 5.803 | 0.757 | 0.426 | 1.060 | 512.2 |
| 8.00, 8 | 2 | 2.00 | 0.832 | 0.529 | 1.421 | 0.705 | 0.404 | 1.060 | 512.2 |
| 8.00, 8 | 4 | 2.00 | 0.900 | 0.598 | 1.449 | 0.794 | 0.442 | 1.060 | 512.2 |
| 8.00, 8 | 6 | 2.00 | 0.970 | 0.670 | 1.486 | 0.885 | 0.480 | 1.060 | 512.2 |
| 8.00, 8 | 8 | 2.00 | 1.039 | 0.739 | 1.529 | 0.974 | 0.518 | 1.060 | 512.2 |
| 4.00, 4 | 4 | 2.00 | 0.922 | 0.624 | 1.465 | 0.825 | 0.450 | 0.839 | 289.9 |
| 12.00, 12 | 4 | 2.00 | 0.876 | 0.570 | 1.434 | 0.760 | 0.432 | 1.149 | 734.5 |
| 16.00, 16 | 4 | 2.00 | 0.851 | 0.542 | 1.424 | 0.726 | 0.421 | 1.193 | 956.8 |

The first line is the RWL driver as the read path left it, with a 1.00 um output NMOS. We reran the study's deck of its failing case at ss -40 C with the node voltages printed every 0.5 ns (8 delay stages, commit bafdcf5). Its RWL was still at 0.65 V two nanoseconds after a read, because 1.00 um of NMOS with 0.78 V of gate drive pulls the row's charge into VCC slowly. The write of "0" that followed pulled N1 of the "1" cells down through MW, which coupled N2 below ground, so MP1 stayed on and the whole row's MW current loaded RWL. The RWL driver then held RWL near 0.57 V and the cells never flipped, which the bench reports as the window end (5.80 ns). A 2.00 um output NMOS returns RWL to VCC within the cycle, and every line after the first has it.

The stage count sets the WWL-to-RWL delay, and each pair of stages adds about 0.09 ns of it and 0.04 ns of write time at ss -40 C. Two stages wrote every case at the three corners of the study, as MN1's source on WWL keeps N1 from being pulled down while RWL rises, so we took the smallest count. The mismatch row below is where a race would show. Most of the remaining delay is the second stage driving WR into all 16 RWL drivers and the AOI21's two-transistor stack. The WWL output width sets the level that WWL holds against the row's MN1 current, and we took 16 um, the first width to hold the far cell at 90 % of VDD at ff -40 C 1.32 V. It costs 957 pW of standby leakage per driver on the schematic, which a header on the write drivers can remove.

MW's width is the first lever on the write, checked against the standby power of a stored "0". `studies/mw_write_study.sh NAME MW_W/MW_L` sets MW in a copy of the project and runs the leak bench on the extracted cell at tt and `write_mc` on the extracted slice at ss -40 C over 40 samples. With MW at 0.80/0.30 um (commit 08a0a3c) the standby ratio falls to 7.50, under the 8x of the specification, and the write does not improve: 3 of the 40 samples miss 2.0 ns, the worst with 2.286 ns. MW therefore stays at 0.70/0.30 um.

## Standby

In standby every RWL_IN, WWL_IN, DIN and WEN input is low and PCHN is low. Each RWL driver holds its row at VCC through its output NMOS, each WWL driver holds WWL at 0, each WBL driver clamps WBL to VCC and each precharge holds RBL at VDD, so the sense inverters stay at a defined DOUT of 0.

`benches/standby.sp` runs on the extracted whole block, `lcsram16x16`. Every cell starts from an operating point with its value set by `.ic` (`benches/block_pattern.sp`, written by `tools/block_pattern.tcl` from the deck's `stored(row, column)`), and the block settles in standby for 1 us, where its power is taken. The checkerboard, a "1" wherever the row and column numbers add up to an odd number, runs first. At 27 C, where the standby power is stated, all "0" and all "1" follow in the same deck by `alterparam` and `reset`, each from its own operating point. At the other points they are left out, because each costs as much CPU again as the hold (section "The whole block" of `doc/ci_budget.md`). The bench prints the power that VDD and the VCC regulator deliver for each pattern (`block_vdd_nw_all0`, `block_vcc_nw_all0` and so on), the block's total for each (`block_nw_all0`, `block_nw_all1`, `block_nw_checker`) and the greatest of the three as `block_nw`, the figure of the stretch row `block_standby`. What VCC sinks is burnt in the regulator, so a negative VCC power is not taken off the total. It also counts the cells that are out of their pattern when the power is taken (`pattern_errors`), and it prints no `block_nw` unless that count is 0.

From the checkerboard the block stays in standby on its own RWL drivers until 2 us. PCHN rises at the end of the hold, row 15 is read for 3 ns through the sense inverters, and the other 15 rows are woken together, so that a cell that lost its value in standby comes up wrong at full supply. `hold_errors` counts the DOUT bits of row 15 and the woken cells of rows 0 to 14 that differ from what was stored, all 256 values. The bench also prints `hold_margin_mv`, the least difference between N1 and N2 of any cell at the end of the hold in the sense of its stored value, and RWL15 as its driver holds it (`rwl_standby_mv`). The standby and the read are one transient whose largest step is 200 ns (20 ns before commit 191aafe, see `doc/ci_budget.md`). The 15 rows are woken over 200 ps, because with the 50 ps edge of the slice's bench the time step collapsed at the wake of the whole block at tt 27 C ("Timestep too small" at N1 of a cell of row 5). In one-off `signoff sim` runs made before commit 04c96c5, the first with these benches, the same deck with a largest step of 1 ns gave the same figures at ss 125 C to the last printed digit and took about three times as long, and the isolation bench below gave the same errors at ff -40 C 1.32 V and a far-cell WWL within 0.03 mV, in a fifth of the CPU time.

Until commit 5a60a99 the bench ran on `lcsram16x16_cross` and watched the 31 cells of row 15 and column 15. `signoff run signoff/lcsram.toml` at commit d367077 gave no value lost at any corner point there, with margins of 296.60 to 299.96 mV and RWL15 at 300.00 to 300.03 mV. On the whole block no value of the 256 is lost at any corner point, and the RWL-source standby fault is still caught, with 128 values lost at ff 125 C (`signoff run` at commit 5a60a99 and the clean-clone CI runs at 6f64cd2). The least margins (the stretch row `hold_margin`) in the CI run at 6f64cd2 on cores 0-1:

| Corner | `hold_errors`, -40 C | `hold_margin_mv`, -40 C | `hold_errors`, 125 C | `hold_margin_mv`, 125 C |
|---|---|---|---|---|
| ss | 0 | 299.96 | 0 | 297.62 |
| sf | 0 | 299.87 | 0 | 297.27 |
| tt | 0 | 299.90 | 0 | 297.64 |
| fs | 0 | 299.83 | 0 | 295.75 |
| ff | 0 | 299.89 | 0 | 297.10 |

### Standby power

`benches/standby_power.sp` holds one of each periphery cell in standby, on supplies of its own and with no load, and prints the power that each supply delivers to it, 1 us into a transient from the operating point. Until commit 7c31fc6 these cells sat in the standby deck beside the slice and were simulated with it at every corner point, though only the tt 27 C figures are read, so the rows now run the power deck at tt alone. It also holds three columns of 16 extracted cells, all "0", all "1" and alternating, each on its own RWL, WWL, WBL and precharge drivers in standby, and prints the power into the cells' own pins per cell (`cell_pw_column_a`, `_b` and `_c`). The patterns are set by `.ic`. Until commit 191aafe they were nodesets, which the gmin stepping of the slice's operating point at -40 C dropped, so at every -40 C point all three columns came out in one state and printed the same power (0.967 pW a cell at sf -40 C for every pattern, against 0.156, 0.108 and 0.132 pW with the patterns set, in the clean-clone CI run at commit 191aafe). The figure at tt 27 C, the only one a row reads, was right. The bench now also counts the column cells that are out of their pattern when the power is taken (`column_errors`), and `standby_power.tcl` prints no `cell_pw_column` unless that count is 0. The word and bit lines reach the cells through 0 V sources, which is how the cells' share is kept apart from the drivers'. `benches/standby_power.tcl` sums a row (RWL and WWL driver), a column (WBL driver, precharge and sense inverter) and 16 of each with the write delay, and picks the column pattern that leaks most (`cell_pw_column`). What a supply sinks is not taken off, because it is burnt in the regulator and has already been drawn from VDD.

At tt 27 C (the stretch rows `driver_standby`, `column_standby`, `periphery_standby` and `cell_standby_column`, commit d367077):

| Cell | From VDD (pW) | From VCC (pW) | In the block | Block (nW) | Off devices with a voltage across them |
|---|---|---|---|---|---|
| `wwl_driver` | 939.7 | | 16 | 15.04 | the 16 um output PMOS (1.2 V) and MNI |
| `rwl_driver` | 239.6 | -43.7 (sunk) | 16 | 3.83 | the 4 um output PMOS (0.9 V, into VCC), MNI and the MNW-MNL stack |
| `sense_inverter` | 116.4 | | 16 | 1.86 | the 2 um PMOS (1.2 V) |
| `wbl_driver` | 48.7 | -2.2 (sunk) | 16 | 0.78 | MND and MNE of the input inverters, and both halves of the tri-state stack |
| `rbl_precharge` | 16.3 | | 16 | 0.26 | none, and the on PMOS has 1.2 V across its gate |
| `write_delay` | 51.0 | | 1 | 0.05 | MN1 and MP2 |
| A row | 1179.3 | | 16 | 18.87 | |
| A column | 181.4 | | 16 | 2.90 | |
| Periphery in all | | | | 21.82 | |

The cells of a column draw 16.18 pW per cell when all store "0", 4.21 pW when all store "1" and 10.19 pW alternating, with WBL held at 300.0 mV by its clamp and RBL precharged (`signoff run signoff/lcsram.toml` at commit 9727b60, with MN2 at 0.45 um; 15.77, 4.21 and 9.99 pW before the latch change). A column's cells add up, because the shared WBL and RBL do not move. The leak bench gives 16.2 and 4.21 pW for one cell on ideal sources ("Standby power" in `doc/cell_sizing.md`), and `standby-against-leak` in `tests/cell_benches.test` holds the two benches within 5 % of each other, and the bench's WWL driver within 1 % of `benches/wwl_leak.sp`. A block storing all "0" therefore draws 4.14 nW in its cells on top of the 21.8 nW of its periphery, against the 1.0 nW of the stretch row. The RWL drivers also push 146 pA each into VCC, so a VCC regulator must sink 2.3 nA for the 16 rows less what the cells draw from it.

The WWL drivers are 69 % of the periphery's standby power. What each cell would cost if it were made to leak less:

| Cell | Lever | Cost |
|---|---|---|
| `wwl_driver` | a header PMOS that cuts VDD from the 16 WWL drivers and the write delay while the block sleeps, turned on by the sequencer a cycle before a write | no time on the write arc, which starts at WWL. The first write after sleep waits for the header, and the header must carry one row's 1.6 mA at the level that `wwl_level` holds, so it is about as wide as one driver's output. Not drawn or simulated yet. A narrower output PMOS is no lever, because 16 um is the first width that holds the far cell at 90 % of VDD (write path study) |
| `rwl_driver` | a longer or stacked output PMOS, or a header inside the wake arc | the wake. The review's schematic runs gave 1.82 to 2.43 ns at ss -40 C for the low-leakage stages tried, against 1.685 ns now and 2.0 ns allowed, and only the slowest of them came near the cells' own power (finding 16) |
| `sense_inverter` | a narrower or longer PMOS | the wake. A weaker PMOS lowers the trip point, so RBL must fall further before DOUT rises. The RBL part is 1.40 ns of the 1.685 ns at ss -40 C, for a swing from VDD to the trip of about 0.5 V |
| `wbl_driver` | its data inverter and tri-state stack on the write header | nothing on the write arc. The WEN inverter must stay on the unswitched VDD, because its output ENB holds the clamp on, and a floating WBL loses a stored "1" at fs 125 C (finding 19) |
| `rbl_precharge` | none | RBL must stay precharged, because a floating RBL drives the sense inverters to microamps (finding 4) |
| `write_delay` | the write header | nothing, and it is 0.2 % of the total |

### The whole block in standby

The standby bench gives the whole extracted block's power at tt 27 C (`signoff run signoff/lcsram.toml` at commit 5a60a99):

| Pattern | From VDD (nW) | From VCC (nW) | Block (nW) | Sum of the parts (nW) | Block against the sum |
|---|---|---|---|---|---|
| all "0" | 22.00 | 3.23 | 25.23 (`block_nw`) | 25.96 | -2.8 % |
| all "1" | 22.91 | -0.74 (sunk) | 22.91 | 22.90 | +0.05 % |
| checkerboard | 22.46 | 1.24 | 23.70 | 24.43 | -3.0 % |

All "0" leaks most, so `block_nw` is 25.23 nW against the 1.0 nW of the stretch row `block_standby`. The cells alone draw 4.14 nW in that pattern. The sum of the parts is 256 cells at the power per cell of the standby power bench's column of that pattern, plus the 21.82 nW of 16 rows and 16 columns of periphery and the write delay, and `block-standby-against-parts` in `tests/cell_benches.test` holds each pattern within 5 % of it. The parts count the RWL and WBL drivers' power from VDD in full, though 0.73 nW of it (43.7 and 2.2 pW a driver) is pushed into VCC. In the block the cells draw that current again from VCC in place of the regulator. With all "0" and the checkerboard the block's VCC delivers, so the sum counts those 0.73 nW twice, which is the 0.73 nW by which the block comes out lower in both. With all "1" the block's VCC sinks on balance and nothing is counted twice.

By cell type, with the cells storing all "0", from the cells' own figures:

| Cell type | In the block | Each (pW) | Block (nW) | Share |
|---|---|---|---|---|
| `lcsram_bit` | 256 | 16.18 (all "1": 4.21) | 4.14 (all "1": 1.08) | 15.9 % |
| `wwl_driver` | 16 | 939.7 | 15.04 | 57.9 % |
| `rwl_driver` | 16 | 239.6, of which 43.7 pushed into VCC | 3.83 | 14.8 % |
| `sense_inverter` | 16 | 116.4 | 1.86 | 7.2 % |
| `rbl_precharge` | 16 | 16.3 | 0.26 | 1.0 % |
| `wbl_driver` | 16 | 48.7, of which 2.2 pushed into VCC | 0.78 | 3.0 % |
| `write_delay` | 1 | 51.0 | 0.05 | 0.2 % |
| Sum | | | 25.96 | |
| Less what the drivers push into VCC and the cells draw again | | | -0.73 | |
| The block (`block_nw`) | | | 25.23 | |

The WWL drivers alone are 58 % of the sum of the parts and the periphery 84 %. The write header and the read-path gating of the plan's "Standby" section are the levers, and the block figure is remeasured with them.

Before the uniform patterns were kept to 27 C, the same bench gave 2.18 nW at tt -40 C and 1.49 uW at tt 125 C, all "0" again the greatest (`signoff sim signoff/lcsram.toml standby --corner tt` on the tree of commit 5a60a99). At every point the bench still prints the checkerboard's power.

### Fault: RWL driver source on VSS

`tests/faults/rwl_source_vss.patch` moves the source of every RWL driver's output NMOS from VCC to VSS, in the generator and in the netlister, so that both the layout and the netlist of the fault's copy carry it. The VCC port and its Metal3 track stay in the cell. The entries `rwl_source_standby` and `rwl_source_isolation` simulate `standby_hold` and `isolation` on the copy.

`signoff run` at commit d367077 catches both. Under the fault every RWL sits within 0.04 mV of 0 in standby (`rwl_standby_mv`, against 300.0 mV in the design), so the cells keep their values only as charge on N1 and N2. At -40 C the leakage is too small to move that charge far in 2 us, so nothing is lost and the margin stays at 222 to 297 mV. At 125 C the charge leaks away and the cells wake at random. `standby_hold` then loses values at every corner but ss, and `isolation` counts errors at all five.

| Corner | `hold_errors`, -40 C | `hold_errors`, 125 C | `hold_margin_mv`, 125 C | Isolation `errors`, -40 C | Isolation `errors`, 125 C |
|---|---|---|---|---|---|
| ss | 0 | 0 | 129.3 | 0 | 15 |
| sf | 0 | 16 | -16.3 | 0 | 47 |
| tt | 0 | 11 | -51.5 | 0 | 39 |
| fs | 0 | 15 | -99.4 | 0 | 46 |
| ff | 0 | 16 | -83.4 | 0 | 47 |

The table is from the cross slice, where 31 values were watched. Since commit 5a60a99 the standby bench runs on the whole block and watches all 256, and the fault's copy loses values at four of the ten points, 128 at ff 125 C (the clean-clone CI runs at 6f64cd2).

The review expected the stored "1" to survive at -40 C because WBL at VCC feeds N1 through MW. On the extracted slice the stored "0" survives there too, which the charge alone would explain. We did not run the two causes apart.

## Isolation

`benches/isolation.sp` runs on the extracted cross slice in two cases, one for each start value. Row 15 and the other 15 cells of column 15 start from an operating point at the start value. Row 15 is written with the opposite word through the real WWL, WBL and RWL drivers and the write delay, left in standby for 2 us and read through the sense inverters. It is then written back to the start value one cycle after the read, left in standby for 2 us again and read with RWL15 high for 1 us, the longest read window of the sequencer (`doc/cell_sizing.md`, section "Read disturb"). Last, the other rows are woken together and the cells of column 15 are compared with the start value. `errors` counts the wrong DOUT bits of both reads and the cells of column 15 that changed, 47 values for each case.

The case that starts at "1" covers the three conditions of the plan. Its first write is a word of "0" over a row of "1" while the other 15 cells of the column hold "1", the opposite value, and the bench prints `wwl_far_v`, the lowest WWL at the far cell over the last nanosecond of that write, while RWL is high. Its long read holds RBL15 low under 16 cells of "1", and the bench prints `rbl_long_read_v`, the highest RBL15 from 10 ns into that read to its end. The case that starts at "0" writes a "1" over the other 15 cells holding "0".

`signoff run signoff/lcsram.toml` at commit d367077 gives no error at any corner point. Each corner runs at its own supply, so ff and fs are at 1.32 V.

| Corner | `errors`, -40 C | `errors`, 125 C | `wwl_far_v`, -40 C (V) | `wwl_far_v`, 125 C (V) |
|---|---|---|---|---|
| ss | 0 | 0 | 0.985 | 0.990 |
| sf | 0 | 0 | 1.004 | 1.002 |
| tt | 0 | 0 | 1.086 | 1.086 |
| fs | 0 | 0 | 1.157 | 1.169 |
| ff | 0 | 0 | 1.187 | 1.209 |

RBL15 stays within 2.4 mV of VCC over the long read at every corner (`rbl_long_read_v`, 0.300 to 0.302 V), so the unselected cells of column 15 see the full disturb that finding 6 of the review describes for the whole 1 us.

At ff -40 C 1.32 V WWL at the far cell stays at 1.187 V while the row's MN1 current flows, 89.9 % of VDD, against 1.192 V (90.3 %) in the write bench's run of the same word. The write bench takes its steps at 20 ps at most, and the isolation bench takes steps of up to 200 ns in its holds. We did not run the two apart. Neither level is a limit, and the cells write and keep their values in both.

## Wake study

`studies/wake_study.sh NAME READ_W/OUTPUT_W/FINGERS` sets the read device's width and the RWL output PMOS in a copy of the project, builds it and runs the wake bench on the extracted cross slice at ss -40 C 1.08 V and at tt, and the leak bench on the extracted cell at tt. The six lines below were run from commit 7c804b1. The power is that of a cell with RBL precharged, which is how the block sleeps.

| Read device W (um) | RWL output PMOS W (um), fingers | Wake, ss -40 C (ns) | Wake, tt (ns) | Row energy, tt (fJ) | Stored "0", RBL precharged (pW) | Stored "1", RBL precharged (pW) | Cell pitch (um) |
|---|---|---|---|---|---|---|---|
| 0.60 | 2.00, 2 | 1.937 | 0.755 | 250.5 | 15.77 | 4.21 | 4.03 x 3.78 |
| **0.60** | **4.00, 4** | 1.639 | 0.589 | 254.9 | 15.77 | 4.21 | 4.03 x 3.78 |
| 0.60 | 8.00, 8 | 1.521 | 0.521 | 266.5 | 15.77 | 4.21 | 4.03 x 3.78 |
| 0.90 | 4.00, 4 | 1.360 | 0.532 | 260.3 | 16.04 | 6.47 | 4.03 x 3.98 |
| 1.20 | 4.00, 4 | 1.239 | 0.509 | 268.6 | 16.32 | 8.99 | 4.03 x 4.28 |
| 1.20 | 8.00, 8 | 1.100 | 0.434 | 280.3 | 16.32 | 8.99 | 4.03 x 4.28 |

The read device is the stronger lever on the wake, because the RBL discharge is most of it. It is also the one that costs standby power, because a stored "1" leaks from the precharged RBL through MR into VCC. The 0.90 um device saves 0.28 ns at ss -40 C and costs 2.3 pW for every stored "1", which is 0.6 nW for a block of ones against the 1.0 nW of the block's stretch row, and 0.20 um of cell height. The output stage saves 0.12 ns from 4 to 8 um and loses 0.30 ns from 4 to 2 um. Its standby leakage grows with its width, and at 4 um the RWL driver draws 239.6 pW at tt 27 C (section "Standby power").

We kept the read device at 0.60 um and the output stage at 4.00 um in four fingers. The wake then meets 2.0 ns with 0.36 ns to spare at its worst corner, the cell keeps its size, and the standby power of the cells does not change. The standby ratio is 8.48x in every line, because it is taken with RBL floating.

The RBL-to-WBL spacing and a shield between the two Metal2 lines in the leaf were not tried in layout. In the extracted slice (commit f8748b0) RBL15 carries 18.6 fF of wiring, and 10.2 fF of it (0.64 fF per cell) is its coupling to WBL15, out of the 28.5 fF that `rbl_hand` measures on the line. WBL is held by its driver during a read, so that coupling acts as a capacitance to a quiet rail. A grounded shield would therefore move it to the shield and save nothing, and only a wider space between the two lines takes it away. Removing all of it would scale the 1.38 ns RBL part at ss -40 C by 18.3/28.5, to about 0.89 ns, which bounds what any spacing can give. Widening the 0.31 um space needs a wider leaf, and the wake meets its row without it.
