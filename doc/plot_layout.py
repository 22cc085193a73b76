"""PNG of a drawn cell: python3 doc/plot_layout.py GDS PNG [--cell NAME] [--width PX] [--routed]"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# implant, marker and text-only layers stay hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (67, 5), (68, 5), (69, 5), (70, 5), (68, 16), (69, 16), (70, 16),
         (70, 44), (71, 20), (71, 16), (89, 44)}

# a routed block shows its wiring over the cell rows
ROUTED = {(64, 20), (67, 20), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44),
          (72, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the GDS file's name, else its top cell)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--routed", action="store_true", help="wiring only, without text or stipples")
    parser.add_argument("--lyp", type=Path, default=Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    if args.routed:
        view.set_config("text-visible", "false")
        view.set_config("no-stipple", "true")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    name = args.cell or args.gds.stem
    if layout.has_cell(name):
        view.cellview(index).cell = layout.cell(name)
    elif args.cell:
        sys.exit(f"{args.gds} has no cell {args.cell}")
    if args.lyp.exists():
        view.load_layer_props(str(args.lyp))
    else:
        view.add_missing_layers()
    shown = ROUTED if args.routed else SHOWN
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(args.width * box.height() / box.width()))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB, {args.width} x {height} px)")


if __name__ == "__main__":
    main()
