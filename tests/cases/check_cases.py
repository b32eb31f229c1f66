#!/usr/bin/env python3
# Writes the case layouts of tests/checks.test into OUTDIR, one GDS per case, top cell named after it

import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Case:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


# Devices and ties

def nmos(case, x, y, width=1.0):
    case.box("Activ", x - 0.44, y, x + 0.57, y + width)
    case.box("GatPoly", x, y - 0.18, x + 0.13, y + width + 0.18)


def pmos(case, x, y, width=1.0):
    nmos(case, x, y, width)
    case.box("pSD", x - 0.54, y - 0.1, x + 0.67, y + width + 0.1)


def substrate_tie(case, x1, y1, x2, y2):
    case.box("Activ", x1, y1, x2, y2)
    case.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


def contact_row(case, x1, y1, x2, y2, skip=None):
    """Contacts 0.16 um square along the middle of a bar, at most 0.8 um apart."""
    horizontal = x2 - x1 > y2 - y1
    start, end = (x1, x2) if horizontal else (y1, y2)
    half = (y2 - y1 if horizontal else x2 - x1) / 2
    length = end - start - 2 * half
    count = max(1, math.ceil(length / 0.8))
    for step in range(count + 1):
        along = start + half + length * step / count
        x, y = (along, y1 + half) if horizontal else (x1 + half, along)
        if skip and skip[0] - 0.5 < x < skip[1] + 0.5:
            continue
        case.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def guard_ring(case, x1, y1, x2, y2, width=0.4, gap=None, metal_gap=None, rows=()):
    """A P+ ring with Metal1 and contacts, tie rows across it at the given heights, a gap
    in the active of the bottom side and a gap in the Metal1 of the top side."""
    bottom = (x1, y1, x2, y1 + width)
    top = (x1, y2 - width, x2, y2)
    sides = [(x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    sides += [(x1, row, x2, row + width) for row in rows]

    if gap:
        case.box("Activ", x1, y1, gap[0], y1 + width)
        case.box("Activ", gap[1], y1, x2, y1 + width)
    else:
        case.box("Activ", *bottom)
    for bar in [top] + sides:
        case.box("Activ", *bar)

    for left, lower, right, upper in [bottom, top] + sides:
        case.box("pSD", left - 0.1, lower - 0.1, right + 0.1, upper + 0.1)

    if metal_gap:
        case.box("Metal1", x1, y2 - width, metal_gap[0], y2)
        case.box("Metal1", metal_gap[1], y2 - width, x2, y2)
    else:
        case.box("Metal1", *top)
    for bar in [bottom] + sides:
        case.box("Metal1", *bar)

    contact_row(case, *bottom, skip=gap)
    for bar in [top] + sides:
        contact_row(case, *bar)


# Ring cases

def ring_tile(name, gap=None, metal_gap=None, well_tie=True, devices=True, ring=True):
    case = Case(name)
    if ring:
        guard_ring(case, 0, 0, 16, 12, gap=gap, metal_gap=metal_gap)
    else:
        substrate_tie(case, 1.0, 1.0, 2.0, 2.0)
    if devices:
        nmos(case, 3.0, 2.0)
        case.box("NWell", 8.0, 5.0, 13.0, 10.0)
        pmos(case, 9.5, 6.5)
        if well_tie:
            case.box("Activ", 11.5, 6.5, 12.0, 7.5)
    return case


def tap_tile(name, tie_right):
    case = Case(name)
    guard_ring(case, 0, 0, 24, 16)
    nmos(case, 12.0, 7.0, 2.0)
    substrate_tie(case, 6.5, 7.0, tie_right, 9.0)
    case.box("NWell", 14.0, 10.0, 20.0, 15.0)
    pmos(case, 16.0, 12.0)
    case.box("Activ", 18.0, 12.0, 18.5, 13.0)
    return case


def ring_cases():
    yield ring_tile("ring_closed")
    yield ring_tile("ring_gap_grid", gap=(8.0, 8.005))
    yield ring_tile("ring_gap_wide", gap=(8.0, 8.5))
    yield ring_tile("ring_none", ring=False)
    yield ring_tile("ring_metal_short", metal_gap=(7.0, 8.0))
    yield ring_tile("ring_well_no_tie", well_tie=False)
    yield ring_tile("ring_empty", devices=False)

    case = ring_tile("ring_outside")
    nmos(case, 20.0, 5.0)
    yield case

    case = Case("ring_rows")
    guard_ring(case, 0, 0, 16, 12, rows=(6.0,))
    nmos(case, 3.0, 2.0)
    nmos(case, 3.0, 8.0)
    yield case

    case = Case("ring_rows_gap")
    guard_ring(case, 0, 0, 16, 12, gap=(8.0, 8.005), rows=(6.0,))
    nmos(case, 3.0, 2.0)
    nmos(case, 3.0, 8.0)
    yield case

    yield tap_tile("ring_tap_at", 7.0)
    yield tap_tile("ring_tap_over", 6.995)


# Latch-up cases

def latchup_tile(name, nplus, ties, far_well=True):
    case = Case(name)
    for box in nplus:
        case.box("Activ", *box)
    for box in ties:
        substrate_tie(case, *box)
    if far_well:
        # N+ inside a well is an n-well tie, which LU.b leaves alone
        case.box("NWell", -40.0, -5.0, -30.0, 5.0)
        case.box("Activ", -38.0, -1.0, -37.0, 0.0)
    return case


def latchup_cases():
    yield latchup_tile("lu_at_limit", [(0, 0, 1, 1)], [(20.0, 0, 21.0, 1)])
    yield latchup_tile("lu_over", [(0, 0, 1, 1)], [(20.01, 0, 21.01, 1)])
    yield latchup_tile("lu_diagonal", [(0, 0, 1, 1)], [(15.5, 15.5, 16.5, 16.5)])
    yield latchup_tile("lu_diagonal_inside", [(0, 0, 1, 1)], [(14.13, 14.13, 15.13, 15.13)])
    yield latchup_tile("lu_two_near_first", [(0, 0, 1, 1), (25.0, 0, 26.0, 1)], [(10.0, 0, 11.0, 1)])
    yield latchup_tile("lu_two_far_first", [(25.0, 0, 26.0, 1), (0, 0, 1, 1)], [(15.0, 0, 16.0, 1)])
    yield latchup_tile("lu_no_tie", [(0, 0, 1, 1)], [])
    yield latchup_tile("lu_no_nplus", [], [(0, 0, 1, 1)])


# Wide-metal cases

def metal_pair(name, layer, width, run, space, neighbour=0.2, length=None):
    """A line WIDTH wide and LENGTH long, and a neighbour beside it over RUN."""
    case = Case(name)
    case.box(layer, 0, 0, width, length or run)
    case.box(layer, width + space, 0, width + space + neighbour, run)
    return case


def wide_metal_cases():
    yield metal_pair("wm_m1e_at", "Metal1", 0.305, 1.005, 0.22)
    yield metal_pair("wm_m1e_under", "Metal1", 0.305, 1.005, 0.215)
    yield metal_pair("wm_m1e_narrow", "Metal1", 0.300, 1.005, 0.215)
    yield metal_pair("wm_m1e_short", "Metal1", 0.305, 1.000, 0.215, length=2.0)

    for number in (2, 3, 4, 5):
        layer = f"Metal{number}"
        yield metal_pair(f"wm_m{number}e_at", layer, 0.395, 1.005, 0.24)
        yield metal_pair(f"wm_m{number}e_under", layer, 0.395, 1.005, 0.235)
        yield metal_pair(f"wm_m{number}f_at", layer, 10.005, 10.005, 0.6)
        yield metal_pair(f"wm_m{number}f_under", layer, 10.005, 10.005, 0.595)
    for number in (2, 5):
        layer = f"Metal{number}"
        yield metal_pair(f"wm_m{number}e_narrow", layer, 0.390, 1.005, 0.235)
        yield metal_pair(f"wm_m{number}e_short", layer, 0.395, 1.000, 0.235, length=2.0)

    yield metal_pair("wm_m1f_at", "Metal1", 10.005, 10.005, 0.6)
    yield metal_pair("wm_m1f_under", "Metal1", 10.005, 10.005, 0.595)
    yield metal_pair("wm_m1f_narrow", "Metal1", 10.000, 10.005, 0.595)
    yield metal_pair("wm_m1f_short", "Metal1", 10.005, 10.000, 0.595, length=12.0)

    yield metal_pair("wm_tm2_at", "TopMetal2", 5.005, 50.005, 5.0, 2.0)
    yield metal_pair("wm_tm2_under", "TopMetal2", 5.005, 50.005, 4.995, 2.0)
    yield metal_pair("wm_tm2_narrow", "TopMetal2", 5.000, 50.005, 4.995, 2.0)
    yield metal_pair("wm_tm2_short", "TopMetal2", 5.005, 50.000, 4.995, 2.0, length=52.0)

    for name, left, right in (("wm_two_small_left", 0.20, 0.21), ("wm_two_small_right", 0.21, 0.20)):
        case = Case(name)
        case.box("Metal1", 0, 0, 0.5, 2.0)
        case.box("Metal1", 0.5 + right, 0, 0.7 + right, 2.0)
        case.box("Metal1", -0.2 - left, 0, -left, 2.0)
        yield case

    for name, notch in (("wm_notch_at", 0.24), ("wm_notch_under", 0.235)):
        case = Case(name)
        case.box("Metal2", 0, 0, 0.5, 3.0)
        case.box("Metal2", 0.5 + notch, 0, 1.0 + notch, 3.0)
        case.box("Metal2", 0, 0, 1.0 + notch, 0.5)
        yield case


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check_cases.py OUTDIR")
    folder = sys.argv[1]
    os.makedirs(folder, exist_ok=True)

    count = 0
    for cases in (ring_cases, latchup_cases, wide_metal_cases):
        for case in cases():
            case.write(folder)
            count += 1

    Case("empty_cell").write(folder)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(b"this is no stream file\n\x7f\x01\x02")
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02\xff\xff")
    print(f"check_cases: {count + 3} files in {folder}")


if __name__ == "__main__":
    main()
