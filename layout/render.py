#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import pathlib

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # load the layout with the kit's layer properties
    layer_properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(args.gds)
    if layer_properties.exists():
        view.load_layer_props(str(layer_properties))
    view.max_hier()

    # write the picture of the top cell's extent, keeping its aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    print(f"render: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
