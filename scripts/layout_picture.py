#!/usr/bin/env python3
"""Writes doc/layout_readout.png, the picture of the drawn read-out core, from build/gds/bx_readout.gds.

Run it with a Python that has the klayout module ($PYTHON_EXE) after `make layout`.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 520
# Metal3 and Metal4 text, where the ports are labelled
PORT_TEXT = {(30, 25), (50, 25)}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", default=ROOT / "build/gds/bx_readout.gds", type=Path)
    parser.add_argument("png", nargs="?", default=ROOT / "doc/layout_readout.png", type=Path)
    args = parser.parse_args(argv[1:])
    if not args.gds.exists():
        print(f"layout_picture: no {args.gds}; run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if LAYER_COLOURS.exists():
        view.load_layer_props(str(LAYER_COLOURS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    # port labels only: the PCells' device names would cover the drawing
    layout = view.active_cellview().layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in PORT_TEXT:
            for cell in layout.each_cell():
                cell.shapes(index).clear(db.Shapes.STexts)
    view.zoom_fit()

    # the core is tall and narrow, so the picture keeps its aspect at a fixed width
    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(str(args.png), WIDTH, height, 0, 1, 0.0, box, False)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
