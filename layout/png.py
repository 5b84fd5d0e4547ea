#!/usr/bin/env python3
# Picture of the drawn master for the documents

import sys

import klayout.lay as lay

SOURCE, TARGET = sys.argv[1], sys.argv[2]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(SOURCE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells and diffusion faint, poly and metals stronger, upper metals as outlines
colours = {
    (31, 0): 0xd8c8a8, (1, 0): 0x7fbf7f, (5, 0): 0xd04040, (8, 0): 0x4060d0,
    (10, 0): 0x40a0a0, (30, 0): 0xa060c0, (50, 0): 0xc0a040, (67, 0): 0x808080,
    (126, 0): 0x404040, (36, 0): 0xe08060,
}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in colours
    if layer.visible:
        layer.fill_color = colours[source]
        layer.frame_color = colours[source]
        layer.dither_pattern = 0 if source in ((31, 0), (1, 0)) else 2 if source[0] > 30 else 1

view.zoom_fit()
view.save_image(TARGET, WIDTH, int(WIDTH * 1.2))
