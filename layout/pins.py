#!/usr/bin/env python3
"""Port labels of a drawn cell, with a point on each port's metal where a via stack can rise to Metal5."""

import argparse
import sys

import klayout.db as db

# Magic's name of each metal by GDS layer (labels on datatype 25), and the cut under each metal
METALS = {8: "m1", 10: "m2", 30: "m3", 50: "m4", 67: "m5"}
ORDER = [8, 10, 30, 50, 67]
CUTS = {10: 19, 30: 29, 50: 49, 67: 66}

# in um
CLEARANCE = 0.25  # pad edge to foreign metal, above the 0.21 um minimum
PAD = 0.15  # half length of a via pad on the port's own metal
STACK_PAD = 0.2  # pads between the cuts are 0.4 um squares, for the minimum area
STEP = 0.05
SEARCH = 6.0


def region(layout, cell, layer):
    index = layout.find_layer(layer, 0)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rise_point(layout, cell, layer, x, y):
    """Nearest point to (x, y) on the port's own metal where every pad of the stack is clear."""
    dbu = layout.dbu
    own = region(layout, cell, layer)
    above = [region(layout, cell, metal) for metal in ORDER[ORDER.index(layer) + 1:]]
    cuts = [region(layout, cell, CUTS[metal]) for metal in ORDER[ORDER.index(layer) + 1:]]
    candidates = []
    steps = int(SEARCH / STEP)
    for i in range(-steps, steps + 1):
        for j in range(-steps, steps + 1):
            candidates.append((x + i * STEP, y + j * STEP))
    candidates.sort(key=lambda point: (point[0] - x) ** 2 + (point[1] - y) ** 2)
    for px, py in candidates:
        pad = db.DBox(px - STACK_PAD, py - STACK_PAD, px + STACK_PAD, py + STACK_PAD).to_itype(dbu)
        # the own metal must hold a pad lying either way
        lying = db.DBox(px - PAD, py - 0.1, px + PAD, py + 0.1).to_itype(dbu)
        standing = db.DBox(px - 0.1, py - PAD, px + 0.1, py + PAD).to_itype(dbu)
        if not ((db.Region(lying) - own).is_empty() or (db.Region(standing) - own).is_empty()):
            continue
        keep_out = db.Region(pad.enlarged(round(CLEARANCE / dbu)))
        if all((keep_out & shapes).is_empty() for shapes in above + cuts):
            return px, py
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("ports", nargs="+")
    options = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(options.gds)
    cell = layout.cell(options.cell)
    if cell is None:
        sys.exit(f"pins: {options.gds} has no cell {options.cell}")
    dbu = layout.dbu
    box = cell.bbox().to_dtype(dbu)
    print(f"set bbox({options.cell}) {{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}}")

    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in options.ports:
                found[shape.text.string] = (info.layer, shape.text.x * dbu, shape.text.y * dbu)

    for port in options.ports:
        if port not in found:
            sys.exit(f"pins: {options.cell} has no label {port}")
        layer, x, y = found[port]
        point = rise_point(layout, cell, layer, x, y)
        if point is None:
            sys.exit(f"pins: no clear point for a via stack on {port} within {SEARCH} um")
        print(f"set pin({options.cell},{port}) {{{METALS[layer]} {x:.3f} {y:.3f} {point[0]:.3f} {point[1]:.3f}}}")


if __name__ == "__main__":
    main()
