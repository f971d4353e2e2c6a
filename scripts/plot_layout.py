#!/usr/bin/env python3
# Layout plotter

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Drawn layers to show, GDS layer and datatype; the MIM and TopMetal1 cover the cell
# and are drawn as outlines so that the transistors stay visible
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (30, 0), (50, 0),
         (67, 0), (36, 0), (125, 0), (126, 0)}
OUTLINED = {(36, 0), (126, 0), (67, 0)}


def plot(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(LAYER_PROPERTIES), True)
    view.max_hier()

    # Show the drawn layers only
    layout = view.active_cellview().layout()
    for properties in view.each_layer():
        info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info else None
        properties.visible = key in SHOWN
        if key in OUTLINED:
            properties.dither_pattern = 1
            properties.width = 2
    view.zoom_fit()

    cell = view.active_cellview().cell
    box = cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    print(f"plotting {gds} ({box.width():.2f} x {box.height():.2f} um) to {png}, {width} x {height} px")
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    plot(args.gds, args.png, args.width)
