#!/usr/bin/env python3
# ==============================================================================
# cap_array_plot.py: PNG of the capacitor array layout
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------------------
# Layers drawn, bottom to top (layer, datatype, colour, stipple)
# ------------------------------------------------------------------------------

# Stipple 0 is solid, 1 hollow; the others hatch so that lower layers show.
LAYERS = [
    (68, 20, 0x3060ff, 0,  "met1"),
    (69, 20, 0xd040d0, 0,  "met2"),
    (70, 20, 0x40b040, 0,  "met3"),
    (89, 44, 0xff9020, 5,  "capm"),
    (71, 20, 0x8050e0, 9,  "met4"),
    (70, 44, 0x000000, 0,  "via3"),
    (72, 20, 0x606060, 13, "met5"),
    (71, 44, 0x000000, 0,  "via4"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    index = view.load_layout(gds, True)
    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, 900, 820, 1, 2, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_array.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/plots/cap_array.png")
