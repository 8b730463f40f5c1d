#!/usr/bin/env python3
"""Draw a GDS top cell to a PNG with the kit's layer colours.

usage: $PYTHON_EXE scripts/layout_png.py LAYOUT.gds PICTURE.png [--width 1200] [--height 800]
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=800)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.exists(args.layers):
        view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()

    # wells and implants cover everything, so only wiring, devices and the mim plate stay visible
    keep = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
            (89, 44), (67, 44), (68, 44), (69, 44), (70, 44), (66, 44), (64, 5), (68, 5), (69, 5), (70, 5)}
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        props.visible = info is not None and (info.layer, info.datatype) in keep
        view.set_layer_properties(iterator, props)
        iterator.next()

    view.save_image(args.png, args.width, args.height)
    if not os.path.exists(args.png):
        print(f"layout_png: no image written to {args.png}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
