#!/usr/bin/env python3
"""Draws a built GDS as a small PNG with the kit's layer colours (KLayout's module, no window)."""
import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers worth seeing at this scale: Activ, GatPoly, NWell, pSD, Metal1 to Metal5, MIM, TopMetal1
SHOWN = {(1, 0), (5, 0), (31, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0),
         (128, 0)}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv[1:])
    if not os.path.isfile(args.gds):
        raise SystemExit(f"plot_layout: no layout at {args.gds}")
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"plot_layout: no layer properties at {LAYER_PROPERTIES}")
    layout = kdb.Layout()
    layout.read(args.gds)
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = klay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        properties.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(1.0))
    view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
