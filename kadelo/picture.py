"""Draws a cell's GDS as a PNG with KLayout and the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS_PER_UM = 200


def draw(gds, cell, out):
    if not Path(gds).is_file():
        raise SystemExit(f"error: no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("default-text-size", "0.25")):
        view.set_config(key, value)
    top = view.active_cellview().layout().cell(cell)
    if top is None:
        raise SystemExit(f"error: {gds} holds no cell {cell}")
    frame = top.dbbox().enlarged(0.2, 0.2)
    view.zoom_box(frame)
    view.save_image(str(out), int(frame.width() * PIXELS_PER_UM), int(frame.height() * PIXELS_PER_UM))


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a cell's layout as a PNG")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    draw(args.gds, args.cell, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
