#!/usr/bin/env python3
# Floorplan picture of a block, drawn from its GDS with KLayout

import argparse
import os
import sys
import tempfile

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError as error:
    print(f"floorplan: the klayout module cannot be imported ({error})", file=sys.stderr)
    sys.exit(1)

# name, layer, datatype, fill, frame, dither; drawn bottom to top
LAYERS = [
    ("NWell", 31, 0, 0xf0e0b0, 0xc0a060, 0),
    ("Activ", 1, 0, 0x40b040, 0x208020, 0),
    ("GatPoly", 5, 0, 0xe03020, 0xb02010, 0),
    ("Cont", 6, 0, 0x202020, 0x202020, 0),
    ("Metal1", 8, 0, 0x4060e0, 0x2040c0, 5),
    ("Via1", 19, 0, 0x203090, 0x203090, 0),
    ("Metal2", 10, 0, 0xc040c0, 0xa020a0, 9),
    ("Via2", 29, 0, 0x802080, 0x802080, 0),
    ("Metal3", 30, 0, 0xe09000, 0xc07000, 4),
]

# text purpose of the routing layers, where the top cell names its pins
PIN_TEXTS = [(8, 25), (10, 25), (30, 25)]

REGIONS = {
    "lcsram_bit": "bit array 16 x 16",
    "wwl_driver": "WWL drivers",
    "rwl_driver": "RWL drivers",
    "rbl_precharge": "RBL precharge",
    "sense_inverter": "sense inverters",
    "wbl_driver": "WBL drivers",
    "write_delay": "write delay",
}
TAP_CELL = "lcsram_tap"

# sizes in um
PIN_TEXT = 1.0
NOTE_TEXT = 1.3
LINE = 0.08
LEAD = 3.0
SCALE = 10.0

# The view's stick font has no metrics to ask for, so the text extents that
# size the picture are guessed from the widest glyphs.
GLYPH_WIDTH = 0.97
GLYPH_HEIGHT = 1.1


class FloorplanError(Exception):
    pass


def read_block(path, name):
    if not os.path.isfile(path):
        raise FloorplanError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = (str(error).splitlines() or ["no reason given"])[0]
        raise FloorplanError(f"{path} cannot be read: {reason}")
    if not layout.has_cell(name):
        tops = " ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise FloorplanError(f"top cell {name} is not in {path} (top cells: {tops})")
    return layout, layout.cell(name)


def drawn_layers(layout, top):
    found = []
    for name, layer, datatype, *style in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            found.append((name, index, *style))
    return found


def pin_labels(layout, top):
    labels = []
    for layer, datatype in PIN_TEXTS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.text_string, shape.dtext.x, shape.dtext.y))
    return labels


def drop_texts(layout, layers):
    """Removes the labels of every cell on the drawn layers, which would bury the pin names."""
    for cell in layout.each_cell():
        for layer in layers:
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def spread(positions, pitch):
    """Moves sorted positions apart to at least the pitch, each crowded group centred on its own place."""
    groups = []
    for position in positions:
        groups.append([position])
        while len(groups) > 1 and start(groups[-2], pitch) + len(groups[-2]) * pitch > start(groups[-1], pitch):
            groups[-2:] = [groups[-2] + groups[-1]]
    return [start(group, pitch) + step * pitch for group in groups for step in range(len(group))]


def start(group, pitch):
    return sum(position - step * pitch for step, position in enumerate(group)) / len(group)


class Notes:
    """Texts, leaders and bars on a layer of their own in the top cell, and the box they take."""

    def __init__(self, layout, top):
        self.layer = layout.layer(db.LayerInfo("floorplan_notes"))
        self.text_layer = layout.layer(db.LayerInfo("floorplan_texts"))
        self.shapes = top.shapes(self.layer)
        self.texts = top.shapes(self.text_layer)
        self.extent = db.DBox()

    def text(self, string, x, y, size, halign, valign, rotated=False):
        length = len(string) * size * GLYPH_WIDTH
        height = size * GLYPH_HEIGHT
        left = {db.HAlign.HAlignLeft: 0, db.HAlign.HAlignCenter: -length / 2, db.HAlign.HAlignRight: -length}[halign]
        bottom = {db.VAlign.VAlignBottom: 0, db.VAlign.VAlignCenter: -height / 2, db.VAlign.VAlignTop: -height}[valign]
        rotation = db.DTrans.R90 if rotated else db.DTrans.R0
        trans = db.DTrans(rotation, db.DVector(x, y))
        self.extent += trans * db.DBox(left, bottom, left + length, bottom + height)

        text = db.DText(string, trans, size, -1)
        text.halign = halign
        text.valign = valign
        self.texts.insert(text)

    def line(self, *points):
        path = db.DPath([db.DPoint(x, y) for x, y in points], LINE)
        self.extent += path.bbox()
        self.shapes.insert(path)

    def bar(self, box):
        self.extent += box
        self.shapes.insert(box)


def label_pins(notes, labels, box):
    """Sets each pin name outside the nearest edge of the block, with a leader to the pin."""
    sides = {"left": [], "right": [], "bottom": [], "top": []}
    for name, x, y in labels:
        distances = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
        sides[min(distances, key=distances.get)].append((name, x, y))

    for side, pins in sides.items():
        across = side in ("left", "right")
        pins.sort(key=lambda pin: pin[2] if across else pin[1])
        places = spread([pin[2] if across else pin[1] for pin in pins], PIN_TEXT * 1.3)
        outward = -1 if side in ("left", "bottom") else 1
        edge = {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}[side]
        bend = edge + outward * LEAD * 0.3
        end = edge + outward * LEAD
        align = db.HAlign.HAlignRight if outward < 0 else db.HAlign.HAlignLeft

        for (name, x, y), place in zip(pins, places):
            if across:
                notes.line((x, y), (bend, y), (end - outward * 0.5, place), (end, place))
                notes.text(name, end + outward * 0.3, place, PIN_TEXT, align, db.VAlign.VAlignCenter)
            else:
                notes.line((x, y), (x, bend), (place, end - outward * 0.5), (place, end))
                notes.text(name, place, end + outward * 0.3, PIN_TEXT, align, db.VAlign.VAlignCenter, True)


def region_boxes(top):
    boxes = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in REGIONS:
            boxes[name] = boxes.get(name, db.DBox()) + instance.dbbox()
    return boxes


def spans(ranges):
    """Trims sorted (low, high) ranges that overlap to meet halfway, so the brackets stay apart."""
    trimmed = [list(pair) for pair in ranges]
    for first, second in zip(trimmed, trimmed[1:]):
        if first[1] > second[0]:
            first[1] = second[0] = (first[1] + second[0]) / 2
    return [(low + 0.2, high - 0.2) for low, high in trimmed]


def mark_regions(notes, regions, box):
    """Notes the columns that reach the top above the block, the rows that reach the right
    edge beside it, and anything else below it."""
    columns = sorted((region.left, name) for name, region in regions.items() if region.top > box.top - LEAD)
    rows = sorted((region.bottom, name) for name, region in regions.items()
        if region.top <= box.top - LEAD and region.right > box.right - LEAD)
    placed = {name for _, name in columns + rows}
    others = [name for name in regions if name not in placed]

    taken = []
    ranges = spans([(regions[name].left, regions[name].right) for _, name in columns])
    for (low, high), (_, name) in zip(ranges, columns):
        y = box.top + 0.8
        notes.line((low, y), (low, y + 0.5), (high, y + 0.5), (high, y))
        middle = (low + high) / 2
        half = len(REGIONS[name]) * NOTE_TEXT * GLYPH_WIDTH / 2 + 0.5
        level = 0
        while any(other == level and abs(middle - place) < half + width for other, place, width in taken):
            level += 1
        taken.append((level, middle, half))
        base = y + 1.0 + level * NOTE_TEXT * 1.6
        if level:
            notes.line((middle, y + 0.5), (middle, base - 0.2))
        notes.text(REGIONS[name], middle, base, NOTE_TEXT, db.HAlign.HAlignCenter, db.VAlign.VAlignBottom)

    ranges = spans([(regions[name].bottom, regions[name].top) for _, name in rows])
    places = spread([(low + high) / 2 for low, high in ranges], NOTE_TEXT * 1.5)
    for (low, high), place, (_, name) in zip(ranges, places, rows):
        x = box.right + 0.8
        notes.line((x, low), (x + 0.5, low), (x + 0.5, high), (x, high))
        notes.line((x + 0.5, (low + high) / 2), (x + 1.2, place))
        notes.text(REGIONS[name], x + 1.5, place, NOTE_TEXT, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)

    for name in others:
        region = regions[name]
        x = region.center().x
        y = box.bottom - LEAD
        notes.line((x, region.bottom), (x, y), (x - 1.0, y))
        notes.text(REGIONS[name], x - 1.3, y, NOTE_TEXT, db.HAlign.HAlignRight, db.VAlign.VAlignCenter)


def guard_ring(layout, top):
    """The box of the top cell's own Activ, which is the guard ring."""
    activ = layout.find_layer(1, 0)
    if activ is None:
        return db.DBox()
    return db.Region(top.shapes(activ)).bbox().to_dtype(layout.dbu)


def mark_ring_and_taps(notes, top, ring, box, y):
    """Points at the rightmost tap strip and at the guard ring from the right margin."""
    taps = [instance.dbbox() for instance in top.each_inst() if instance.cell.name == TAP_CELL]
    if taps:
        strip = max(taps, key=lambda tap: tap.right)
        notes.line((strip.center().x, y), (box.right + 1.3, y))
        notes.text("tap strip", box.right + 1.6, y, NOTE_TEXT, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)
        y -= NOTE_TEXT * 2

    if not ring.empty():
        notes.line((ring.right - 0.15, y), (box.right + 1.3, y))
        notes.text("guard ring", box.right + 1.6, y, NOTE_TEXT, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)


def add_legend(top, notes, layers, box):
    """Puts a swatch of every drawn layer, painted on that layer, to the right of the block,
    and returns the height below it."""
    x = box.right + 2.0
    y = box.top - 2.0
    for name, index, *_ in reversed(layers):
        top.shapes(index).insert(db.DBox(x, y - 1.6, x + 3.0, y))
        notes.extent += db.DBox(x, y - 1.6, x + 3.0, y)
        notes.text(name, x + 3.8, y - 0.8, NOTE_TEXT, db.HAlign.HAlignLeft, db.VAlign.VAlignCenter)
        y -= 2.4
    return y


def annotate(layout, top, layers, box):
    """Draws the notes into the top cell and returns them with the frame of the picture."""
    labels = pin_labels(layout, top)
    drop_texts(layout, [index for _, index, *_ in layers])
    ring = guard_ring(layout, top)

    notes = Notes(layout, top)
    label_pins(notes, labels, box)
    mark_regions(notes, region_boxes(top), box)
    below = add_legend(top, notes, layers, box)
    mark_ring_and_taps(notes, top, ring, box, below - 3.0)

    # scale and title
    scale = db.DBox(box.right + 2.0, box.bottom - LEAD - 3.0, box.right + 2.0 + SCALE, box.bottom - LEAD - 2.6)
    notes.bar(scale)
    notes.text(f"{SCALE:g} um", scale.center().x, scale.top + 0.4, NOTE_TEXT, db.HAlign.HAlignCenter,
        db.VAlign.VAlignBottom)
    notes.text(f"{top.name}, {box.width():.2f} x {box.height():.2f} um", box.left,
        max(notes.extent.top, box.top) + 1.5, NOTE_TEXT * 1.3, db.HAlign.HAlignLeft, db.VAlign.VAlignBottom)
    return notes, (box + notes.extent).enlarged(1.0)


def draw(layout, top, layers, notes, frame, out, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    cellview = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()

    # Loading the layout made a default entry for every layer in it
    view.clear_layers()
    styles = [(index, name, fill, frame_color, dither) for name, index, fill, frame_color, dither in layers]
    # The view marks a text's origin with a dot in the frame colour, which we
    # hide by giving the texts a white frame; their glyphs take text-color.
    styles.append((notes.layer, "notes", 0x000000, 0x000000, 0))
    styles.append((notes.text_layer, "texts", 0xffffff, 0xffffff, 1))
    for index, name, fill, frame_color, dither in styles:
        node = lay.LayerProperties()
        node.source_layer_index = index
        node.source_cellview = cellview
        node.name = name
        node.fill_color = fill
        node.frame_color = frame_color
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)

    height = int(round(width * frame.height() / frame.width()))
    view.save_image_with_options(out, width, height, 0, 1, 0, frame, False)
    return height


def main():
    parser = argparse.ArgumentParser(prog="floorplan")
    parser.add_argument("gds")
    parser.add_argument("topcell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600, help="picture width in pixels")
    options = parser.parse_args()

    try:
        if options.width < 100:
            raise FloorplanError(f"a width of {options.width} pixels is too small")
        layout, top = read_block(options.gds, options.topcell)
        layers = drawn_layers(layout, top)
        if not layers:
            names = " ".join(name for name, *_ in LAYERS)
            raise FloorplanError(f"top cell {options.topcell} in {options.gds} has no shapes on {names}")
        notes, frame = annotate(layout, top, layers, top.dbbox())

        # The picture goes to a temporary file beside the target and is renamed
        # when whole, so a failed run never leaves a partial PNG behind.
        folder = os.path.dirname(os.path.abspath(options.png))
        partial = None
        try:
            os.makedirs(folder, exist_ok=True)
            handle, partial = tempfile.mkstemp(prefix=".floorplan", suffix=".png", dir=folder)
            os.close(handle)
            height = draw(layout, top, layers, notes, frame, partial, options.width)
            if os.path.getsize(partial) == 0:
                raise FloorplanError(f"KLayout wrote no picture for {options.png}")
            os.replace(partial, options.png)
        except (OSError, RuntimeError) as error:
            raise FloorplanError(f"{options.png} cannot be written: {error}")
        finally:
            if partial is not None and os.path.exists(partial):
                os.remove(partial)
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    print(f"floorplan: {options.png}, {options.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
