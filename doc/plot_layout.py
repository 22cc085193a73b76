"""Write a PNG of a GDS layout: plot_layout.py LAYOUT.gds IMAGE.png [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # the kit's layer colors where the PDK is installed, KLayout's own otherwise
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                          "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(layers):
        view.load_layer_props(layers)

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
