# Own layout checks

The three scripts in `checks/` hold every generated cell and tile to rules that the kit's deck checks only in part or not at all. They run on KLayout's Python module (`$(PYTHON_EXE)`, by default `/opt/eda/bin/python3`), flatten the given top cell and work on merged layers.

| Script | Runs on | Rule |
|---|---|---|
| `latchup_check.py GDS TOPCELL [--limit 20.0]` | every cell | LU.b: every point of N+ active outside NWell lies within the limit of a substrate tie |
| `wide_metal_check.py GDS TOPCELL` | every cell | M1.e, M1.f, Mn.e and Mn.f on Metal1 to Metal5, TM2.bR on TopMetal2 |
| `ring_check.py GDS TOPCELL --tap-pitch P` | every tile | a closed substrate guard ring with Metal1 and contacts, and every gate within P/2 of its taps |

`make check` runs the first two on each cell of `CHECK_CELLS` (by default every drawn cell, `LAYOUTS`) and the ring check on each entry of `TILES`, written NAME:PITCH with the tap pitch in um. Today those are `lcsram_array16x16`, `lcsram16x16_cross`, `lcsram16x16_cross_full` and the whole block `lcsram16x16`, each at 33.44 um, eight columns of 4.03 um and one 1.20 um strip. `make check-rings` runs the ring check on the tiles alone, which is what the guard-ring gap fault runs. That fault (`tests/faults/guard_ring_gap.patch`) cuts a 0.5 um gap across the bottom side of the block's ring, and the check reports `guard ring is open: gap 0.500 um at (26.615, -9.740)` on `lcsram16x16` (a trial at commit 5a60a99). Until then it cut every ring that `guard_ring_draw` drew. Both print every line of every run and fail when any run fails or when there is nothing to run.

## Output and exit codes

Each line starts with the script's name and the top cell. The last line ends in PASS or in FAIL with the first reason. The exit code is 0 on a pass, 1 when the layout breaks a rule, and 2 when the check cannot judge the input. A missing file, a file that is not GDS, a GDS that KLayout cannot read, a top cell that is not in the file, a top cell with no shapes, a bad option or a crash all give 2.

## Distances

The latch-up and ring checks measure edge to edge in the Euclidean metric. The ties (or contacts) are grown by a polygon whose vertices lie on grid points inside the circle of radius d, with one vertex on each axis, and d is found by bisection on the database grid. The growth never reaches farther than d, but a boolean result snaps slivers thinner than the grid away, so a printed distance can fall below the true one by about one database unit (0.001 um) at most. Below 100 um it is less than three units above it, and a distance along an axis comes out exact. The latch-up figure is the largest distance of any N+ point to its nearest tie. The tap figures take each gate by its nearest point.

## Empty and partial layouts

A layout with no N+ active outside a well passes the latch-up check and says so, because LU.b has nothing to judge. N+ outside a well with no substrate tie anywhere fails. A layout with no metal on the checked layers passes the wide-metal check in the same way.

The ring check has no such case. A tile with no gate fails, since a ring around nothing shows nothing about the generator. The guard ring is the tie polygon with holes that holds every gate and every other Activ shape inside its holes, so tie rows that touch the ring and split its inside stay part of a closed ring. Its Metal1 and contact rules then apply to those rows as well.

When no tie polygon encloses everything, the check looks at the box around all Activ. Ties along at least three of its sides, each over more than half its length, are an open ring. The check then reports `guard ring is open` with each gap it finds on the box. Otherwise it reports `no guard ring`. A closed ring with Activ beyond its box reports the shapes outside the ring.

## Wide lines

A line is wide when it survives an opening by half the rule's width (shrink, then grow by the same amount). A line of exactly the width shrinks to nothing, so 0.30 um of Metal1 is not wide and 0.305 um is. The spacing is measured from the metal edges along the wide part to every metal edge that faces them, over a projected run of more than the rule's run. A space at the limit passes. A notch inside one shape counts like a gap between two shapes.

The kit's deck writes these rules as `metal.sep(opened, space, projection_limits(run + 0.001, nil))`. On our cases that form agrees with this check everywhere except a notch inside a shape that is wide all over, which it does not report. The kit's `run_drc.py --no_density` on the case `wm_notch_under` (two 0.50 um Metal2 arms 0.235 um apart over a 2.5 um run) reports no violation either, so signoff's drc would pass it. That stands in `signoff/pending` as a `tool:` row, and `make check` covers it on every drawn cell.

## Results on the drawn cells

`make check` on the cells of this release:

| Cell | Figure |
|---|---|
| `lcsram_bit`, `lcsram_bit_alt` | worst N+ to substrate tie 0.930 um, no wide metal |
| `lcsram_array16x16` | worst N+ to substrate tie 0.930 um, no wide metal; ring closed with 742 contacts, worst ring active to contact 0.172 um, worst gate to substrate tie 1.550 um and to n-well tie 0.330 um against 16.84 um |
| `lcsram_tap`, `lcsram_bit_wire` | no N+ outside a well, no wide metal |

The LU.b figure on the array is the leaf's, because every leaf has its own tie row: 0.15 um half tie, 0.33 um tie to FET and the 0.60 um read device reach 1.08 um, and the tie's top edge is at 0.15 um. `tests/array.test` holds the check to that hand figure. With the guard-ring gap fault applied, the ring check reports `guard ring is open: gap 0.500 um at (34.280, -1.100)`.

## Tests

`tests/checks.test` writes every case with `tests/cases/check_cases.py` in one KLayout run and checks pass, fail and the printed figure one grid step either side of each limit, along with the unreadable inputs above.
