#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_layout.py    picture of the drawn ring
# ----------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/ring_layout.py [build/layout/ring.gds] [doc/plots/ring_layout.png]
# Needs the klayout module. The PNG in this folder was written by this
# script from the GDS that `make layout` writes.

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]

# SKY130 layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse)
LAYERS = [
    ("nwell",  64, 20, 0x9a9a9a, 5),
    ("diff",   65, 20, 0x2e9e2e, 0),
    ("tap",    65, 44, 0x6fcf6f, 0),
    ("poly",   66, 20, 0xd02020, 0),
    ("li1",    67, 20, 0x8a5ac8, 5),
    ("met1",   68, 20, 0x2060e0, 5),
    ("met2",   69, 20, 0xe0a000, 5),
    ("met3",   70, 20, 0x00a0a0, 5),
    ("capm",   89, 44, 0xe040e0, 0),
    ("met4",   71, 20, 0x606060, 1),
]


def main(gds=ROOT / "build/layout/ring.gds", output=ROOT / "doc/plots/ring_layout.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(output), 900, 900)


if __name__ == "__main__":
    main(*sys.argv[1:])
