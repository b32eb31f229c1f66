# Periphery and the cross slice

The read path of the block is three cells around the bit array. An `rwl_driver` at the left of every row raises the row's RWL from VCC to VDD, an `rbl_precharge` under every column holds RBL at VDD while PCHN is low, and a `sense_inverter` under it turns the falling RBL of a read "1" into a rising DOUT. Each cell has its generator in `blocks/`, its sizes in the `periphery` group of the block dict (`blocks/lcsram16x16.tcl`) and its netlist from `netlist/netlister.tcl`. The write path (WWL drivers, `write_delay`, WBL drivers) is not built yet.

| Cell | Device | Model | Drain | Gate | Source | Bulk | W/L (um) | Drawn as |
|---|---|---|---|---|---|---|---|---|
| `rwl_driver` | MPI | sg13_lv_pmos | X | RWL_IN | VDD | VDD | 1.00/0.13 | one gate |
| | MNI | sg13_lv_nmos | X | RWL_IN | VSS | VSS | 0.50/0.13 | one gate |
| | MPO | sg13_lv_pmos | RWL | X | VDD | VDD | 4.00/0.13 | four fingers of 1.00 um |
| | MNO | sg13_lv_nmos | RWL | X | VCC | VSS | 1.00/0.13 | two fingers of 0.50 um |
| `rbl_precharge` | MPC | sg13_lv_pmos | RBL | PCHN | VDD | VDD | 1.00/0.13 | one gate |
| `sense_inverter` | MPS | sg13_lv_pmos | DOUT | RBL | VDD | VDD | 2.00/0.13 | two fingers of 1.00 um |
| | MNS | sg13_lv_nmos | DOUT | RBL | VSS | VSS | 0.30/0.13 | one gate |

The output NMOS of the RWL driver has its source on VCC, so an idle row sits at the 0.3 V standby rail and the driver sinks the row's charge into VCC when a read ends. A device of several fingers is netlisted as that many instances of one finger each (`fingers` in the dict), and both LVS tools add parallel fingers back together, which is how MNO's two layout fingers match its single netlist device.

## Ports

| Cell | Port | Layer | Place in the cell's frame (um) |
|---|---|---|---|
| `rwl_driver` (3.06 x 3.78) | RWL_IN | Metal3 | x 0 to 0.915 on the leaf's RWL track, y 2.55 to 2.75 |
| | RWL | Metal3 | x 1.125 to 3.06 on the same track |
| | VCC | Metal3 | the leaf's VCC track, full width |
| | VDD, VSS | Metal1 | top and bottom edges, as in the leaf |
| `rbl_precharge` (4.03 x 2.18) | RBL | Metal2 | the leaf's RBL track, full height |
| | PCHN | Metal3 | y 1.60 to 1.80, full width |
| | VDD, VSS | Metal1 | bottom and top edges |
| `sense_inverter` (4.03 x 2.88) | RBL | Metal2 | the leaf's RBL track, from the top edge |
| | DOUT | Metal2 | x 0.665 to 0.865, to the bottom edge |
| | VDD, VSS | Metal1 | top and bottom edges |

Every generator reads its height or width, its rails, tie rows, n-well and tracks from the drawn `lcsram_bit` through `cell_frame`, so the periphery follows the leaf when it changes size. The driver has the leaf's height and is mirrored with its row. The column cells have the leaf's width and are mirrored with their column. The precharge repeats the leaf's VSS rail and substrate tie row on its top edge, so it meets the array on the same shapes, and it shares its VDD rail and n-well tie row with the sense cell below. The driver keeps the WWL track free of Metal3 and the column cells keep the WBL track free of Metal2, because the tile paints those lines through them.

The RWL driver's two output fingers of the NMOS are forced by the height. The room under the leaf's n-well holds at most 0.70 um of NMOS, so the 1.00 um device is folded. The primitive `folded_device` draws such a device as parallel gates on one strip with a contact between every two.

## lcsram16x16_cross

`lcsram16x16_cross` is the trimmed block that the block benches run on. The tiler draws the 16x16 array with its three tap strips as in `lcsram_array16x16`, with `lcsram_bit` in row 15 and in column 15 and `lcsram_bit_wire` everywhere else, so every word line and bit line carries its full wiring while only 31 cells hold devices. The 16 RWL drivers stand left of the first strip, and the precharge and sense cells under every column. Under each strip the periphery rails, PCHN and the strip's VSS, VDD and VCC straps are painted through the 1.20 um gap, and Via1 joins each strap to its periphery rail. One guard ring surrounds the whole tile. The cross is row 15 and column 15, the far ends of RWL from its driver and of RBL from its sense.

| Port | Layer | Where |
|---|---|---|
| RWL_IN0 to RWL_IN15, WWL0 to WWL15 | Metal3 | left edge, outside the ring |
| WBL0 to WBL15, DOUT0 to DOUT15 | Metal2 | bottom edge, below the ring |
| PCHN | Metal3 | left edge, outside the ring |
| VCC, VDD | Metal2 | bottom edge, on the straps of the first strip |
| VSS | Metal1 | the left side of the ring |

Until the write path exists, WWL and WBL are pins that the benches hold at 0 and at VCC. The tile is 73.94 x 68.34 um with its pins (5057.3 um2 in `signoff`), and the extracted netlist holds 362 devices and 1214 fF of wiring.

| Check | Result |
|---|---|
| Magic's rule check (`make layout`) | 0 errors |
| Kit's DRC, LVS and extraction (`signoff run signoff/lcsram.toml` at commit f8748b0) | pass for the three cells and the cross slice |
| Kit's KLayout LVS (`make klayout-lvs`) | PASS for the three cells and the cross slice |
| Own checks (`make check`) | LU.b, wide metal and the guard ring with taps at 33.44 um pass on every cell and on both tiles |

## Wake

`benches/wake.sp` runs on the extracted cross slice. Row 15 holds "1" in every column, which is the heaviest RWL load, and the other 15 cells of column 15 hold "0". RBL is precharged with PCHN low from the operating point, PCHN rises at 1 ns, and RWL_IN15 rises at 1.5 ns with a 50 ps edge. VCC is a 0.3 V source behind 10 ohm, and the idle RWL_IN, WWL and WBL pins are held at 0, 0 and VCC. The bench prints `wake_to_read_ns` from RWL_IN15 at 50 % to DOUT15 at 50 %, or the window end (4.975 ns) where DOUT never rises. It prints `rbl_ns` from N1 of the read cell at the middle of its swing to DOUT15 at 50 %, and `row_energy_fj`, the energy drawn from VDD and VCC from the read edge over the 3 ns read and the return of RWL. VCC mostly sinks the charge of RWL and RBL, and what it sinks (`vcc_sunk_fj`) is burnt in the regulator, so only what it delivers counts.

The deck uses ngspice's KLU solver. The extracted slice couples about 600 nodes to each of VDD, VSS and VCC, and SPARSE spent 64 of the 72 s of a run factoring those rows, against 2 s with KLU and the same figures to the last printed digit.

`signoff run signoff/lcsram.toml` at commit f8748b0 gives these figures at 1.08 V. The sense trip comes from `benches/sense_trip.sp` on the extracted `sense_inverter`.

| Corner | Temperature (C) | `wake_to_read_ns` | `rbl_ns` | Row energy (fJ) | Sense trip (V) |
|---|---|---|---|---|---|
| ss | -40 | 1.639 | 1.380 | 173.6 | 0.575 |
| ss | 125 | 1.113 | 0.867 | 196.6 | 0.611 |
| sf | -40 | 1.119 | 0.936 | 185.4 | 0.624 |
| sf | 125 | 0.790 | 0.613 | 223.2 | 0.663 |
| tt | -40 | 1.044 | 0.849 | 188.7 | 0.592 |
| tt | 125 | 0.770 | 0.582 | 226.6 | 0.628 |
| fs | -40 | 0.976 | 0.765 | 189.4 | 0.558 |
| fs | 125 | 0.758 | 0.554 | 235.6 | 0.592 |
| ff | -40 | 0.687 | 0.538 | 201.5 | 0.606 |
| ff | 125 | 0.549 | 0.402 | 285.2 | 0.643 |

The row `wake_to_read` is met, with 1.64 ns at ss -40 C against 2.0 ns. The stretch row `row_energy` is 254.9 fJ at tt 1.2 V 27 C, and 185 to 375 fJ over the corners at their own supplies. Most of the delay is the RBL discharge, 84 % of it at ss -40 C, as the plan expected.

### RBL against a hand figure

`benches/rbl_hand.sp` takes three figures from the extracted slice at one corner. It finds the sense trip on the empty column 0, the read current of the awake row with RBL15 held at the middle of its swing to the trip (an operating point), and the RBL15 capacitance from the time a 10 uA sink takes to pull it from VDD to the trip with the row asleep. It then releases RBL15 from VDD with the row already awake and times its fall to the trip. The hand figure is C times the swing over the read current. `rbl-hand` in `tests/cell_benches.test` requires the two to agree within a third at tt 27 C.

| Figure, tt 27 C, extracted slice | Value |
|---|---|
| Sense trip | 0.677 V |
| Read current at RBL = 0.94 V | 67.4 uA |
| RBL15 capacitance, VDD to the trip | 28.5 fF |
| Hand figure, 28.5 fF x 0.52 V / 67.4 uA | 0.221 ns |
| Simulated fall with the row awake | 0.219 ns |

The wake bench's own `rbl_ns` is longer (0.43 ns at tt), because the read device's current only reaches its full value as N1 finishes rising, and it includes the sense inverter.

### Fault: quarter-width read device

`tests/faults/quarter_width_read.patch` cuts the read device of the cell at row 15, column 15 from 0.60 to 0.15 um, in layout and netlist. The narrow cell keeps its contacts where the full device has them and necks the channel between them, which breaks Gat.d beside the read gate, so only the fault's copy carries it. `signoff run` applies it to a copy and simulates `wake_to_read`, which then misses at ss -40 C with 3.00 ns against 1.64 ns for the design (commit f8748b0). The other nine corner points stay under 2.0 ns.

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

The read device is the stronger lever on the wake, because the RBL discharge is most of it. It is also the one that costs standby power, because a stored "1" leaks from the precharged RBL through MR into VCC. The 0.90 um device saves 0.28 ns at ss -40 C and costs 2.3 pW for every stored "1", which is 0.6 nW for a block of ones against the 1.0 nW of the block's stretch row, and 0.20 um of cell height. The output stage saves 0.12 ns from 4 to 8 um and loses 0.30 ns from 4 to 2 um. Its standby leakage grows with its width, and the standby bench will put a figure on it.

We kept the read device at 0.60 um and the output stage at 4.00 um in four fingers. The wake then meets 2.0 ns with 0.36 ns to spare at its worst corner, the cell keeps its size, and the standby power of the cells does not change. The standby ratio is 8.48x in every line, because it is taken with RBL floating.

The RBL-to-WBL spacing and a shield between the two Metal2 lines in the leaf were not tried in layout. In the extracted slice (commit f8748b0) RBL15 carries 18.6 fF of wiring, and 10.2 fF of it (0.64 fF per cell) is its coupling to WBL15, out of the 28.5 fF that `rbl_hand` measures on the line. WBL is held by its driver during a read, so that coupling acts as a capacitance to a quiet rail. A grounded shield would therefore move it to the shield and save nothing, and only a wider space between the two lines takes it away. Removing all of it would scale the 1.38 ns RBL part at ss -40 C by 18.3/28.5, to about 0.89 ns, which bounds what any spacing can give. Widening the 0.31 um space needs a wider leaf, and the wake meets its row without it.
