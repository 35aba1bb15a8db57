"""Add EXTBlock (111/0) over the rppd resistors, which Magic writes without it."""

import sys

import klayout.db as db

GROW_UM = 0.18  # EXTBlock enclosure of the resistor poly (Rppd.d)
CLOSE_UM = 0.16  # merges the blocks of neighbouring segments, which would stand closer than EXTB.b allows


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = [layout.layer(5, 0), layout.layer(128, 0)]
    extblock = layout.layer(111, 0)
    grow = round(GROW_UM / layout.dbu)
    close = round(CLOSE_UM / layout.dbu)

    added = 0
    for cell in layout.each_cell():
        region = db.Region()
        for instance in cell.each_inst():
            child = instance.cell
            if not child.name.startswith("rppd_"):
                continue
            body = db.Region()
            for layer in poly:
                body += db.Region(child.begin_shapes_rec(layer))
            region += body.transformed(instance.cplx_trans)
        if region.is_empty():
            continue
        block = region.merged().sized(grow).sized(close).sized(-close)
        cell.shapes(extblock).insert(block)
        added += 1

    if added == 0:
        sys.exit(f"{path}: no rppd resistor found")
    layout.write(path)
    print(f"{path}: EXTBlock added in {added} cells")


if __name__ == "__main__":
    main(sys.argv[1])
