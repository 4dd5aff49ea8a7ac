#!/usr/bin/env python3
"""Generates doc/CELL_layout.png, a picture of a drawn block's layout, from its GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1000
# Layers left out, so the picture shows devices, metals and MIM
HIDDEN = {(81, 4), (235, 4), (93, 44), (94, 20), (95, 20)}


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layer_properties.exists():
        view.load_layer_props(str(layer_properties))
    view.add_missing_layers()
    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            node.visible = False
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.save_image(str(png), WIDTH_PX, height_px)


def main():
    root = Path(__file__).resolve().parents[1]
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", help="drawn block, such as integrator1")
    parser.add_argument("--gds", type=Path, help="default build/layout/CELL.gds")
    parser.add_argument("--png", type=Path, help="default doc/CELL_layout.png")
    args = parser.parse_args()
    args.gds = args.gds or root / f"build/layout/{args.cell}.gds"
    args.png = args.png or root / f"doc/{args.cell}_layout.png"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not args.gds.exists():
        print(f"missing {args.gds}: run make layout first", file=sys.stderr)
        return 1
    render(args.gds, args.png, pdk / "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
