"""Render a GDS layout to a PNG: python3 doc/plot_layout.py LAYOUT.gds OUT.png [width_px]"""

import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom to top, with fill colour and dither pattern
LAYERS = [
    ((64, 20), "nwell", 0xF2EBC8, 0),
    ((65, 20), "diff", 0x33AA33, 5),
    ((65, 44), "tap", 0x2E8B57, 5),
    ((66, 20), "poly", 0xCC3333, 9),
    ((67, 20), "li", 0x8844CC, 2),
    ((68, 20), "met1", 0x3366FF, 2),
    ((69, 20), "met2", 0xFF66CC, 10),
    ((70, 20), "met3", 0x33CCCC, 11),
    ((89, 44), "capm", 0xFFAA00, 3),
    ((71, 20), "met4", 0xAA7733, 12),
]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1.0")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()

    layout = view.cellview(0).layout()
    for (layer, datatype), name, colour, dither in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    # pin labels on every metal
    for layer in (68, 69, 70, 71):
        for datatype in (5, 16):
            if layout.find_layer(layer, datatype) is not None:
                props = lay.LayerPropertiesNode()
                props.source = f"{layer}/{datatype}@1"
                props.name = "label"
                props.frame_color = 0x000000
                view.insert_layer(view.end_layers(), props)

    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
