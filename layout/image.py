#!/usr/bin/env python3
# Layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 1200, 420

# Drawn layers, bottom first: source, fill colour
SHOWN = [("64/20", 0xd8e8d0), ("65/20", 0x2e9e3e), ("65/44", 0x7a5230), ("66/20", 0xd03030),
         ("68/20", 0x3050d0), ("69/20", 0xc080e0), ("70/20", 0x40b0b0), ("89/44", 0xe0a030), ("71/20", 0x707070)]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()

    # Give each shown layer a plain stipple so that the layers below stay visible
    for source, colour in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2 if source in ("71/20", "70/20") else 0
        node.transparent = source == "71/20"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"image: {png}, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
