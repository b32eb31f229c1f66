#!/usr/bin/env python3
# Closed substrate guard ring and taps at the fixed pitch of a tile

import math

import klayout.db as db

from common import CheckError, run, worst_distance

CONTACT_REACH = 1.0


def add_options(parser):
    parser.add_argument("--tap-pitch", type=float, required=True)


def holes_of(polygon):
    region = db.Region()
    for hole in range(polygon.holes()):
        region.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return region


def strays(polygon, activ, gates):
    ring = db.Region(polygon)
    holes = holes_of(polygon)
    return (((activ - ring) - holes) + (gates - holes)).merged()


def side_cover(box, ptap):
    """Length of each side of the box that lies on a substrate tie edge, and the gaps."""
    outline = db.Edges(box)
    covered = outline & ptap.edges()
    lengths = {"bottom": 0, "top": 0, "left": 0, "right": 0}
    for edge in covered.each():
        if edge.dy() == 0:
            lengths["bottom" if edge.y1 == box.bottom else "top"] += edge.length()
        else:
            lengths["left" if edge.x1 == box.left else "right"] += edge.length()
    full = {"bottom": box.width(), "top": box.width(), "left": box.height(), "right": box.height()}
    gaps = (outline - ptap.edges()).merged()
    return sum(2 * lengths[side] > full[side] for side in lengths), gaps


def find_ring(tile, ptap, activ, gates, report):
    if activ.is_empty():
        report.fault("no guard ring: the tile has no Activ")
        return None

    holed = [polygon for polygon in ptap.each() if polygon.holes() > 0]
    holed.sort(key=lambda polygon: polygon.bbox().area(), reverse=True)
    for polygon in holed:
        if strays(polygon, activ, gates).is_empty():
            return polygon

    # The ring is the outermost active of a tile, so an open one still runs along most
    # of the box around all the Activ. A holed tie with everything beyond its box is a
    # closed ring with devices outside it.
    box = activ.bbox()
    if holed:
        left_out = strays(holed[0], activ, gates)
        if (left_out & db.Region(holed[0].bbox())).is_empty():
            report.fault(f"{left_out.count()} Activ shapes lie outside the guard ring, "
                         f"near {tile.where(left_out)}")
            return None

    sides, gaps = side_cover(box, ptap)
    if sides >= 3 or (holed and holed[0].bbox() == box):
        if gaps.is_empty():
            report.fault("guard ring is open: Activ inside it is not enclosed")
        for gap in gaps.each():
            report.fault(f"guard ring is open: gap {tile.um(gap.length())} um at {tile.where(gap)}")
        return None

    report.fault("no guard ring: no substrate tie encloses the devices of the tile")
    return None


def judge_ring(tile, polygon, report):
    ring = db.Region(polygon)
    holes = holes_of(polygon)
    contacts = (tile.region("Cont") & ring).merged()
    report.figure(f"guard ring closed, holes {holes.count()}, contacts {contacts.count()}")

    bare = ring - tile.region("Metal1")
    if not bare.is_empty():
        report.fault(f"guard ring active not covered by Metal1 near {tile.where(bare)}, "
                     f"{bare.area() * tile.dbu * tile.dbu:.4f} um2 bare")

    if contacts.is_empty():
        report.fault("guard ring carries no contact")
        return holes

    reach = tile.to_dbu(CONTACT_REACH, "the contact reach")
    worst, farthest = worst_distance(ring, contacts, True, reach)
    report.figure(f"worst ring active to contact {tile.um(worst)} um, limit {tile.um(reach)} um")
    if worst > reach:
        report.fault(f"guard ring active near {tile.where(farthest)} lies {tile.um(worst)} um "
                     f"from a contact, over {tile.um(reach)} um")
    return holes


def judge_taps(tile, half, gates, ptap, ntap, nwell, holes, report):
    worst, farthest = worst_distance(gates, ptap, False, half)
    report.figure(f"worst gate to substrate tie {tile.um(worst)} um, limit {tile.um(half)} um")
    if worst > half:
        report.fault(f"gate near {tile.where(farthest)} lies {tile.um(worst)} um from a substrate tie, "
                     f"over {tile.um(half)} um")

    wells = 0
    worst_well = None
    for polygon in nwell.each():
        well = db.Region(polygon)
        inside = holes is None or not well.interacting(holes).is_empty()
        well_gates = gates & well
        well_ties = ntap & well
        if not inside and well_gates.is_empty():
            continue
        wells += 1

        if well_ties.is_empty():
            report.fault(f"n-well near {tile.where(well)} holds no n-well tie")
            continue
        if well_gates.is_empty():
            continue
        distance, farthest = worst_distance(well_gates, well_ties, False, half)
        if distance > half:
            report.fault(f"gate near {tile.where(farthest)} lies {tile.um(distance)} um from an "
                         f"n-well tie in its well, over {tile.um(half)} um")
        worst_well = distance if worst_well is None else max(worst_well, distance)

    if worst_well is None:
        report.figure(f"n-wells {wells}, no gate measured to an n-well tie")
    else:
        report.figure(f"n-wells {wells}, worst gate to n-well tie {tile.um(worst_well)} um, "
                      f"limit {tile.um(half)} um")


def judge(tile, options, report):
    if options.tap_pitch <= 0:
        raise CheckError(f"the tap pitch {options.tap_pitch} um is not a distance")
    # Half a pitch off the grid is rounded down, which only tightens the check
    half = math.floor(options.tap_pitch / 2 / tile.dbu + 1e-6)

    activ = tile.region("Activ")
    psd = tile.region("pSD")
    nwell = tile.region("NWell")
    gates = activ & tile.region("GatPoly")
    ptap = (activ & psd) - nwell
    ntap = (activ - psd) & nwell

    polygon = find_ring(tile, ptap, activ, gates, report)
    holes = None if polygon is None else judge_ring(tile, polygon, report)

    if gates.is_empty():
        report.fault("the tile holds no gate, so there is no device for the ring and taps to serve")
        return
    if ptap.is_empty():
        report.fault("the tile has no substrate tie")
        return
    judge_taps(tile, half, gates, ptap, ntap, nwell, holes, report)


if __name__ == "__main__":
    run("ring_check", add_options, judge)
