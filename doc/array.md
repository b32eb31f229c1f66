# lcsram_array16x16: the bit array

`lcsram_array16x16` is the 16x16 array of `lcsram_bit` that the LCSRAM block is built around, without its periphery. It is drawn by `blocks/lcsram_array16x16.tcl` from the rows and columns of `blocks/lcsram16x16.tcl`, with the `tiler` primitive, and its schematic (`netlist/lcsram_array16x16.spice`) is typed out by the netlister from the same dict.

## Floorplan

The tiler places the bit cell on its abutment box (4.03 x 3.83 um). The array always tiles `lcsram_bit`, which is drawn with the source of MN1 that the block dict's `mn1_source` selects, today WWL. Every other row is mirrored about X, so a row pair shares the VDD rail, the n-well and its tie row, and neighbouring pairs share the VSS rail and its substrate tie row. Every other column is mirrored about Y. Columns 0 and 1 then meet on the edge that carries MR's VCC source, and columns 1 and 2 on the edge beside N2.

A tap strip `lcsram_tap` (1.20 um wide) stands before column 0, between columns 7 and 8, and after column 15, which is a tap pitch of 8 x 4.03 + 1.20 = 33.44 um. The strips always meet the N2 edges of their neighbours, because the tiler refuses an odd strip spacing or column count with mirrored columns. A strip continues the leaf's substrate and n-well tie rows, adds a substrate tie column and an n-well tie column, and carries three Metal2 straps through the array:

| Strap | Joined to | Leaves the array |
|---|---|---|
| VSS | every VSS rail (Via1) | no, VSS leaves through the guard ring |
| VDD | every VDD rail (Via1) | at the bottom, through the ring |
| VCC | every row's VCC track on Metal3 (Via2) | at the bottom, through the ring |

The word lines RWL and WWL and the VCC tracks pass over the strips on Metal3. The n-well of every row pair is therefore tied to VDD in the strips as well as in every leaf.

A closed guard ring (P+ diffusion with contacts and Metal1, 0.30 um wide) runs 0.80 um outside the tiled core. The VSS rails run out on Metal1 to the ring on both sides, so the ring is the VSS pin. The VDD rails stop inside it. The gap is set by the strip's n-well, which reaches 0.55 um past an outer strip and must stay 0.24 um from the ring's P+ (NW.f).

| Port | Layer | Where |
|---|---|---|
| WBL0 to WBL15, RBL0 to RBL15 | Metal2 | bottom edge, below the ring |
| WWL0 to WWL15, RWL0 to RWL15 | Metal3 | left edge, outside the ring |
| VCC, VDD | Metal2 | bottom edge, on the straps of the first strip |
| VSS | Metal1 | the left side of the ring |

| Figure | Value | Run |
|---|---|---|
| Tiled core | 68.08 x 61.28 um, 16.30 um2 per bit | `make layout` |
| Whole tile with ring and pin stubs | 70.88 x 64.08 um, 17.74 um2 per bit | `make layout` |
| Area that signoff reports | 4546.0 um2 | `signoff run signoff/lcsram.toml` at commit 9727b60 |

## The whole block

`lcsram16x16` is the block that the customer integrates. It is drawn by the cross slice's tiler call with `lcsram_bit` in every site and every WWL driver whole, so its pins lie on the same layers and edges as those of `lcsram16x16_cross` (the port table in `doc/periphery.md`) and every bench of the slice runs on it unchanged. The bit array sits in the middle with its three tap strips, the WWL and RWL drivers stand on the left at the row pitch, the precharge, sense and WBL driver cells stand below at the column pitch, and the write delay sits in the corner under the driver columns. One guard ring surrounds it all. Because `blocks/lcsram16x16.tcl` is the block's dict, the top cell's generator is `blocks/lcsram16x16_top.tcl`, and `tools/make_layout.tcl` takes a cell named like the dict from there. The netlister types its schematic from the same dict. The extracted netlist holds 2292 devices and 1565 fF of wiring, and LVS matches 2228 devices, with parallel fingers merged, and all 69 ports.

![Floorplan of lcsram16x16](lcsram16x16.png)

The picture is drawn from the built GDS by `tools/floorplan.py` (`make floorplan`).

The block carries no fill, like the kit's own SRAM macros, whose GDS holds no filler shapes. A chip integrates it and fills after routing, and the density rules of the kit's deck apply to that finished tile, so the block's DRC runs without them (`density` is not set for it in `signoff/lcsram.toml`). In a trial of the kit's deck with density on the cross slice, only M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g were flagged, which is what an unfilled macro gives.

| Figure | Value | Run |
|---|---|---|
| Block with ring and pin stubs | 85.13 x 72.72 um | `make layout` |
| Area that signoff reports | 6195.4 um2, 24.20 um2 per bit | `signoff run signoff/lcsram.toml` at commit 5a60a99 |
| Bit cells at their pitch (256 x 15.43 um2) | 3951 um2, 63.8 % of the block | |
| Tiled core with the tap strips (256 x 16.30 um2) | 4173 um2, 67.4 % of the block | |

| Check | Result |
|---|---|
| Magic's rule check (`make layout`) | 0 errors |
| Kit's DRC without density, LVS with pins and sizes, and extraction (`signoff run signoff/lcsram.toml` at commit 5a60a99) | pass |
| Kit's KLayout LVS (`make klayout-lvs`) | PASS |
| Own checks (`make check`) | LU.b, wide metal and the guard ring with taps at 33.44 um pass |
| Guard-ring gap fault (`tests/faults/guard_ring_gap.patch`, a 0.5 um cut in the block's ring) | caught by `make check-rings` ("guard ring is open") |

## Magic's pSD between facing n-ties

Magic derives the pSD implant when it writes GDS. It grows pSD from the P+ diffusions, closes gaps under 0.37 um, and cuts it back 0.03 um around every n-tie. Where two n-tie rows face each other across a gap, the pSD left between them can be narrower than the 0.31 um of pSD.a. The first tiling showed this twice. Two leaves that meet on their N2 edges had n-ties 0.21 um apart, which left a 0.15 um pSD sliver (48 errors in the kit's deck), and a strip beside a leaf left a 0.035 um sliver (32 errors). The leaf's n-tie now stops 0.24 um short of both of its edges, as it already did on the VCC edge, and the strip's n-tie row runs 0.31 um past both of its edges, 0.07 um into the leaves' tie rows, so the strip and its neighbours form one continuous tie. The strip's n-well goes with it, over the span that the leaves' wells cover anyway. These errors were seen only in the kit's deck, because Magic's own rule check runs on its layers before that derivation.

## Wire-only sites

The tiler can put `lcsram_bit_wire` at chosen {row column} sites in place of the bit cell. The trimmed block for the wake, write and isolation benches will use it, so that its bit lines and word lines carry the full wiring while only one row and one column hold devices. `tests/array.test` tiles 2x2 with one wire site, and Magic finds no rule error there and extracts 18 devices, the 6 of each of the three real leaves.
