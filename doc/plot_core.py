#!/usr/bin/env python3
"""Render the drawn core (build/gds/core.gds) to doc/core.png with the kit's layer colours.

Run with the Python that has the klayout module: $PYTHON_EXE doc/plot_core.py [GDS] [PNG]
"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = pathlib.Path(PDK_ROOT) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# layers shown: wells, diffusion, poly, the resistor marker, metals and the MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (71, 5), (70, 5)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 1400)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "core.png"
    main(gds, png)
