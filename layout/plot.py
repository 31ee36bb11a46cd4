"""Write a PNG of the drawn core with KLayout's layout view.

Usage: python3 layout/plot.py GDS PNG
"""

import sys

import klayout.db as kdb
import klayout.lay as klay

COLOURS = {
    (1, 0): 0x20a020, (5, 0): 0xd02020, (31, 0): 0x909090, (8, 0): 0x2050e0,
    (10, 0): 0xe0a000, (30, 0): 0xa040c0, (50, 0): 0x30b0b0, (67, 0): 0xe06080, (126, 0): 0x806040,
}


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        if layout.find_layer(kdb.LayerInfo(layer, datatype)) is None:
            continue
        node = klay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if layer != 31 else 3
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 900)


if __name__ == "__main__":
    main()
