#!/usr/bin/env python3
# Wide-metal spacing of SG13G2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), measured apart from the kit's deck

import klayout.db as db

from common import run

# Layer, rule, width, run and space in um. Width and run count only when exceeded, not met.
RULES = [
    ("Metal1", "M1.e", 0.30, 1.0, 0.22),
    ("Metal1", "M1.f", 10.0, 10.0, 0.60),
    ("Metal2", "M2.e", 0.39, 1.0, 0.24),
    ("Metal2", "M2.f", 10.0, 10.0, 0.60),
    ("Metal3", "M3.e", 0.39, 1.0, 0.24),
    ("Metal3", "M3.f", 10.0, 10.0, 0.60),
    ("Metal4", "M4.e", 0.39, 1.0, 0.24),
    ("Metal4", "M4.f", 10.0, 10.0, 0.60),
    ("Metal5", "M5.e", 0.39, 1.0, 0.24),
    ("Metal5", "M5.f", 10.0, 10.0, 0.60),
    ("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0),
]


def wide_part(metal, width):
    # Opening by half the width. A line of exactly the width shrinks to nothing and
    # drops out, so only lines strictly wider stay.
    half = width // 2
    return metal.sized(-half).sized(half)


def spaces_beside(metal, wide, window, parallel):
    # Only metal edges along a wide part face a space the rule governs. Edge checks keep
    # the inside of each edge, so the two sides of one line never pair up, while the two
    # sides of a notch do.
    wide_edges = metal.edges() & wide
    return wide_edges.separation_check(metal.edges(), window, False, db.Metrics.Euclidian,
                                       None, parallel + 1, None)


def judge(tile, options, report):
    checked = 0
    for layer, rule, width_um, run_um, space_um in RULES:
        metal = tile.region(layer)
        if metal.is_empty():
            continue
        checked += 1

        width = tile.to_dbu(width_um, f"{rule} width")
        parallel = tile.to_dbu(run_um, f"{rule} run")
        space = tile.to_dbu(space_um, f"{rule} space")
        # An odd width has no exact half on the grid, and rounding it would move the limit
        if width % 2:
            report.fault(f"{rule} width {width_um} um has no half on the database grid")
            continue
        heading = (f"{layer} {rule} space {tile.um(space)} um beside width > {tile.um(width)} um, "
                   f"run > {tile.um(parallel)} um:")

        wide = wide_part(metal, width)
        if wide.is_empty():
            report.figure(f"{heading} no wide line")
            continue

        pairs = spaces_beside(metal, wide, 2 * space, parallel)
        if pairs.is_empty():
            report.figure(f"{heading} violations 0, no space under {tile.um(2 * space)} um")
            continue

        closest = min(pairs.each(), key=lambda pair: pair.distance())
        smallest = closest.distance()
        violations = db.EdgePairs()
        for pair in pairs.each():
            if pair.distance() < space:
                violations.insert(pair)
        # A gap between two wide lines is found from both sides, so count merged markers
        markers = violations.polygons().merged()
        count = markers.count()
        report.figure(f"{heading} violations {count}, smallest space {tile.um(smallest)} um")
        if count:
            report.fault(f"{layer} {rule} space {tile.um(smallest)} um beside a wide line at "
                         f"{tile.where(closest)} is under {tile.um(space)} um, violations {count}")

    if checked == 0:
        report.figure("no metal on Metal1 to Metal5 or TopMetal2, so no wide-metal rule applies")


if __name__ == "__main__":
    run("wide_metal_check", lambda parser: None, judge)
