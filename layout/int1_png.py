#!/usr/bin/env python3
# =============================================================================
# int1_png.py
# Generates doc/int1_layout.png from the first integrator GDS
# =============================================================================

import os
import pathlib

import klayout.lay as lay

ROOT       = pathlib.Path(__file__).resolve().parent.parent
GDS        = ROOT / "build" / "layout" / "int1.gds"
PICTURE    = ROOT / "doc" / "int1_layout.png"
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SIZE       = 900

# Implants, wells and markers only cloud the picture
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (65, 44)}


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), SIZE, SIZE)


if __name__ == "__main__":
    main()
