"""Reading, reporting and distance code shared by the own layout checks."""

import argparse
import math
import os
import sys
import traceback

try:
    import klayout.db as db
except ImportError as error:
    name = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    print(f"{name}: FAIL: the klayout module cannot be imported ({error})", flush=True)
    sys.exit(2)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """The input cannot be judged, so the check fails."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


class Report:
    def __init__(self, check, cell):
        self.check = check
        self.cell = cell
        self.faults = []

    def figure(self, text):
        print(f"{self.check}: {self.cell} {text}", flush=True)

    def fault(self, text):
        self.faults.append(text)
        self.figure(text)

    def finish(self):
        if self.faults:
            more = f" (and {len(self.faults) - 1} more)" if len(self.faults) > 1 else ""
            self.figure(f"FAIL: {self.faults[0]}{more}")
            return 1
        self.figure("PASS")
        return 0


class Tile:
    """The flattened top cell of a GDS file, with the grid conversions."""

    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise CheckError(f"{path} does not exist")
        try:
            with open(path, "rb") as stream:
                start = stream.read(len(GDS_HEADER))
        except OSError as error:
            raise CheckError(f"{path} cannot be opened: {error.strerror}")
        if start != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            reason = (str(error).splitlines() or ["no reason given"])[0]
            raise CheckError(f"{path} cannot be read: {reason}")
        if self.layout.dbu <= 0:
            raise CheckError(f"{path} has no valid database unit")

        if not self.layout.has_cell(name):
            tops = " ".join(sorted(cell.name for cell in self.layout.top_cells())) or "none"
            raise CheckError(f"top cell {name} is not in {path} (top cells: {tops})")
        self.top = self.layout.cell(name)
        if self.top.bbox().empty():
            raise CheckError(f"top cell {name} in {path} has no shapes")
        self.dbu = self.layout.dbu

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, microns, what):
        steps = microns / self.dbu
        if abs(steps - round(steps)) > 1e-6:
            raise CheckError(f"{what} of {microns} um is not on the {self.dbu} um database grid")
        return int(round(steps))

    def um(self, steps):
        return f"{steps * self.dbu:.3f}"

    def where(self, shapes):
        center = shapes.bbox().center()
        return f"({self.um(center.x)}, {self.um(center.y)})"


def run(check, add_options, judge):
    """Parses GDS TOPCELL and the options, runs judge, prints the last line and exits."""
    parser = Parser(prog=check, add_help=False)
    parser.add_argument("gds")
    parser.add_argument("topcell")
    add_options(parser)
    try:
        options = parser.parse_args()
    except CheckError as error:
        print(f"{check}: FAIL: {error}", flush=True)
        sys.exit(2)

    report = Report(check, options.topcell)
    try:
        tile = Tile(options.gds, options.topcell)
        judge(tile, options, report)
    except CheckError as error:
        report.figure(f"FAIL: {error}")
        sys.exit(2)
    except Exception as error:
        traceback.print_exc()
        report.figure(f"FAIL: the check stopped on {type(error).__name__}: {error}")
        sys.exit(2)
    sys.exit(report.finish())


def inscribed_polygon(radius):
    """A polygon with its vertices on grid points inside the circle, and one on each axis."""
    count = 8
    while count < 1024 and radius * (1 - math.cos(math.pi / count)) > 0.5:
        count *= 2

    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        x = radius * math.cos(angle)
        y = radius * math.sin(angle)
        best = None
        for px in (math.floor(x), math.ceil(x)):
            for py in (math.floor(y), math.ceil(y)):
                square = px * px + py * py
                if square <= radius * radius and (best is None or square > best[0]):
                    best = (square, px, py)
        point = db.Point(best[1], best[2])
        if not points or point != points[-1]:
            points.append(point)
    return db.Polygon(points)


def worst_distance(targets, sources, whole_area, guess):
    """Largest distance in database units from the targets to the nearest source.

    With whole_area every point of the targets counts, otherwise each target polygon
    counts by its nearest point. Also returns the targets out of reach just below it.
    """
    # Bisection on d, with the sources grown by a polygon inscribed in the circle of
    # radius d. The growth never reaches past d, but the boolean snaps slivers thinner
    # than the grid away, so the figure can fall below the Euclidean distance by about
    # one database unit. Below 100 um it is never above it by three units or more.

    # Region.minkowski_sum merges its input and is slow on a ring with holes, so the
    # sources go in as convex pieces. A box grown by the symmetric polygon is that
    # polygon at each corner plus the box stretched along each axis.
    pieces = [db.Polygon(piece) for polygon in sources.each() for piece in polygon.decompose_convex()]

    def unreached(distance):
        if distance == 0:
            grown = sources
        else:
            disk = inscribed_polygon(distance)
            grown = db.Region()
            for piece in pieces:
                if piece.is_box():
                    box = piece.bbox()
                    for corner in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)):
                        grown.insert(disk.moved(corner.x, corner.y))
                    grown.insert(box.enlarged(distance, 0))
                    grown.insert(box.enlarged(0, distance))
                else:
                    grown.insert(piece.minkowski_sum(disk, False))
        if whole_area:
            return targets - grown
        return targets.not_interacting(grown)

    rest = unreached(0)
    if rest.is_empty():
        return 0, None

    box = targets.bbox() + sources.bbox()
    bound = 2 * int(math.hypot(box.width(), box.height())) + 2
    low = 0
    high = bound
    if 0 < guess < bound:
        guess_rest = unreached(guess)
        if guess_rest.is_empty():
            high = guess
        else:
            low = guess
            rest = guess_rest
    if high == bound and not unreached(bound).is_empty():
        raise CheckError("the distance search found no bound")

    while high - low > 1:
        middle = (low + high) // 2
        middle_rest = unreached(middle)
        if middle_rest.is_empty():
            high = middle
        else:
            low = middle
            rest = middle_rest
    return high, rest
