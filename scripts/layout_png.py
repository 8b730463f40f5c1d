#!/usr/bin/env python3
import argparse
import os
import sys

import klayout.lay as lay

# wiring, diffusion, poly, contacts and labels; wells and implants would hide the rest
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (67, 5), (68, 5), (69, 5), (70, 5)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_png.py", description="draw the top cell of a GDS file to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"layout_png: no file {args.gds}", file=sys.stderr)
        return 1
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()

    layout = view.cellview(0).layout()
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        index = props.layer_index()
        info = layout.get_info(index) if index >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.save_image(args.png, args.width, args.height)
    if not os.path.isfile(args.png):
        print(f"layout_png: no image written to {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
