#!/usr/bin/env python3
# Picture of the routed calibration logic, from the flow's 6_final.gds

import sys

import klayout.lay as lay

SOURCE, TARGET = sys.argv[1], sys.argv[2]
WIDTH = int(sys.argv[3]) if len(sys.argv) > 3 else 560

view = lay.LayoutView()
view.load_layout(SOURCE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Cells faint, routing metals strong. TopMetal1 and TopMetal2 carry only the supply ring and
# stripes, which would hide the routing, so they stay out.
colours = {
    (1, 0): 0xd0e8d0, (5, 0): 0xe8b0b0, (8, 0): 0x9ab8e8, (10, 0): 0x20a0a0,
    (30, 0): 0xa040c0, (50, 0): 0xe08020, (67, 0): 0xc0a000,
    (19, 0): 0x303030, (29, 0): 0x303030, (49, 0): 0x303030, (66, 0): 0x303030,
}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in colours
    if layer.visible:
        layer.fill_color = colours[source]
        layer.frame_color = colours[source]
        layer.dither_pattern = 0 if source in ((1, 0), (5, 0), (8, 0)) else 1

view.zoom_fit()
view.save_image(TARGET, WIDTH, WIDTH)
