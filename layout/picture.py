#!/usr/bin/env python3
# =============================================================================
# picture.py
# Writes doc/BLOCK_layout.png from build/layout/BLOCK.gds
# =============================================================================

import argparse
import pathlib
import sys

import klayout.lay as lay

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kit import ROOT, kit  # noqa: E402

SIZE = 900

# Implants, wells and markers only cloud the picture
HIDDEN = {(64, 20), (93, 44), (94, 20), (95, 20), (125, 44), (65, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="name of a drawn block, such as int1")
    parser.add_argument("--size", type=int, default=SIZE, help="picture side in pixels")
    args = parser.parse_args()
    gds = ROOT / "build" / "layout" / f"{args.block}.gds"
    if not gds.is_file():
        sys.exit(f"{gds}: no such layout; draw it first")
    properties = kit() / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        sys.exit(f"{properties}: the kit's layer properties are missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / "doc" / f"{args.block}_layout.png"), args.size, args.size)


if __name__ == "__main__":
    main()
