#!/usr/bin/env python3
"""Layout plot"""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS file as a PNG, in the kit's layer colours "
                                     "(run with $PYTHON_EXE, which has the klayout module).")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # Load the layout and the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, 0)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    # Keep the cell's aspect ratio, with a small margin
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
