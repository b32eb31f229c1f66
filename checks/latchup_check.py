#!/usr/bin/env python3
# LU.b: every part of an N+ area outside a well lies within the limit of a substrate tie

from common import CheckError, run, worst_distance


def add_options(parser):
    parser.add_argument("--limit", type=float, default=20.0)


def judge(tile, options, report):
    if options.limit <= 0:
        raise CheckError(f"the limit {options.limit} um is not a distance")
    limit = tile.to_dbu(options.limit, "the limit")

    activ = tile.region("Activ")
    psd = tile.region("pSD")
    nwell = tile.region("NWell")
    ties = (activ & psd) - nwell
    nplus = (activ - psd) - nwell

    if nplus.is_empty():
        report.figure("no N+ area outside a well, so LU.b has nothing to judge")
        return
    report.figure(f"N+ areas outside a well {nplus.count()}, substrate ties {ties.count()}")
    if ties.is_empty():
        report.fault(f"N+ area outside a well at {tile.where(nplus)} and no substrate tie in the layout")
        return

    worst, farthest = worst_distance(nplus, ties, True, limit)
    report.figure(f"worst N+ to substrate tie {tile.um(worst)} um, limit {tile.um(limit)} um")
    if worst > limit:
        report.fault(f"N+ area at {tile.where(farthest)} lies {tile.um(worst)} um from the nearest "
                     f"substrate tie, over the {tile.um(limit)} um limit")


if __name__ == "__main__":
    run("latchup_check", add_options, judge)
