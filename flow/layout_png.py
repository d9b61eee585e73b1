#!/usr/bin/env python3
# =============================================================================
# layout_png.py
# Picture of the routed decimator from the flow's GDS
# =============================================================================

import pathlib
import sys

import klayout.lay as lay

ROOT    = pathlib.Path(__file__).resolve().parent.parent
GDS     = ROOT / "build/flow/results/sky130hd/jasrez_decimator/base/6_final.gds"
PICTURE = ROOT / "doc" / "decimator_layout.png"
SIZE    = 640

# Poly and metals only: at this scale wells, implants and cell interiors hide the routing.
# Source layer, colour, KLayout dither pattern (0 solid, 1 hollow, 5 sparse stipple)
LAYERS = [
    ("235/4", 0xa0a0a0, 1),   # boundary
    ("66/20", 0xd8d0c8, 0),   # poly
    ("68/20", 0x8fb3e8, 0),   # met1
    ("69/20", 0xd9534f, 0),   # met2
    ("70/20", 0x3c9a5f, 0),   # met3
    ("71/20", 0xe8a33d, 5),   # met4
    ("72/20", 0x7e57c2, 5),   # met5
]


def main():
    if not GDS.exists():
        sys.exit(f"layout_png.py: missing {GDS}; run make flow first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), SIZE, SIZE)
    print(f"{PICTURE.relative_to(ROOT)}: {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
