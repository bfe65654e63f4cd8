"""Draw a picture of the CDAC layout: met2, met3, capm and met4, with the net labels.

Usage: $PYTHON_EXE layout/plot.py build/gds/binas_cdac.gds doc/cdac_layout.png
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, fill colour, dither pattern): bottom layers first
LAYERS = [
    (69, 20, 0xD0A000, 5),   # met2: combiner lines
    (70, 20, 0x2060E0, 9),   # met3: bottom plates and tracks
    (89, 44, 0x40C040, 1),   # capm
    (71, 20, 0xE03030, 9),   # met4: top plates
    (70, 5, 0x000000, 1),    # met3 labels
    (71, 5, 0x000000, 1),    # met4 labels
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("default-text-size", "0.8")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, dither in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 560)


if __name__ == "__main__":
    main(*sys.argv[1:3])
