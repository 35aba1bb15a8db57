"""Draws the layout picture of the datasheet from the GDS that `make layout` writes."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG picture of a drawn cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=640)
    options = parser.parse_args(argv)

    if not options.gds.is_file():
        print(f"layout_picture: {options.gds} is missing: run 'make layout' first", file=sys.stderr)
        return 1
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.is_file():
        print(f"layout_picture: the kit's layer colours {colours} are missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = round(options.width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(options.png), options.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
