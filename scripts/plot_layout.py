#!/usr/bin/env python3
"""Render the drawn core's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", default="doc/img/layout.png")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"error: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = int(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} x {height})")


if __name__ == "__main__":
    main()
