# Merged XOR of the top cells of two GDS files, layer by layer, with their labels.
# Usage: gds_xor.py A.gds B.gds

import sys

import klayout.db as db


def main(arguments):
    if len(arguments) != 2:
        print("usage: gds_xor.py A.gds B.gds", file=sys.stderr)
        return 2
    layouts = []
    for path in arguments[:2]:
        layout = db.Layout()
        layout.read(path)
        layouts.append(layout)
    first, second = layouts
    tops = [layout.top_cell() for layout in layouts]

    layers = set()
    for layout in layouts:
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            layers.add((info.layer, info.datatype))

    differing = 0
    for layer, datatype in sorted(layers):
        regions = []
        labels = []
        for layout, top in zip(layouts, tops):
            index = layout.find_layer(layer, datatype)
            if index is None:
                regions.append(db.Region())
                labels.append(set())
                continue
            regions.append(db.Region(top.begin_shapes_rec(index)).merged())
            texts = db.Texts(top.begin_shapes_rec(index))
            labels.append({(text.string, text.x, text.y) for text in texts.each()})
        xor = regions[0] ^ regions[1]
        if labels[0] != labels[1]:
            differing += 1
            print(f"{layer}/{datatype}: labels differ, {sorted(labels[0] ^ labels[1])}")
        scale = first.dbu * first.dbu
        area = xor.area() * scale
        print(f"{layer}/{datatype}: {regions[0].area() * scale:.4f} um2 against "
              f"{regions[1].area() * scale:.4f} um2, xor {area:.6f} um2 in {xor.count()} shapes, "
              f"{len(labels[0])} and {len(labels[1])} labels")
        if not xor.is_empty():
            differing += 1
            for polygon in xor.each():
                print(f"  {polygon.to_dtype(first.dbu)}")
    print(f"gds_xor: {len(layers)} layers, {differing} differ")
    return 1 if differing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
