#!/usr/bin/env python3
"""Picture of the routed logic from the flow's final GDS (run with $PYTHON_EXE, which has the klayout module)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metals M1 to M7 (the flow routes M2 to M7) in colours of their own, their vias, and the die's outline
COLOURS = {(19, 0): 0x9e9e9e, (20, 0): 0x1f77b4, (30, 0): 0x2ca02c, (40, 0): 0xd62728, (50, 0): 0xff7f0e,
           (60, 0): 0x9467bd, (70, 0): 0x17becf, (235, 5): 0x000000}
VIAS = {(21, 0), (25, 0), (35, 0), (45, 0), (55, 0), (65, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="6_final.gds of a finished flow")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--size", type=int, default=640, help="width and height in pixels")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
                                                         "platforms/asap7/KLayout/asap7.lyp"),
                        help="KLayout layer properties of the kit")
    options = parser.parse_args()
    for path in (options.gds, options.layers):
        if not Path(path).is_file():
            sys.exit(f"flow_png: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(options.gds, True)
    view.load_layer_props(options.layers)
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit(f"flow_png: {options.gds} has no top cell")
    view.max_hier()
    shown = 0
    for properties in view.each_layer():
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in COLOURS or key in VIAS
        if key in COLOURS:
            properties.fill_color = properties.frame_color = COLOURS[key]
            properties.dither_pattern = 1 if key == (235, 5) else 0
            shown += 1
        elif key in VIAS:
            properties.fill_color = properties.frame_color = 0x000000
    if not shown:
        sys.exit(f"flow_png: none of the routing layers is in {options.layers}")
    view.zoom_fit()
    view.save_image(options.png, options.size, options.size)
    print(f"{options.png}: {layout.top_cell().name}, {layout.top_cell().dbbox()}")


if __name__ == "__main__":
    main()
