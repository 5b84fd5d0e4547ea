#!/usr/bin/env python3
# Pictures of a GDS for the documents: the drawn master, or the routed calibration logic
# usage: png.py SOURCE TARGET WIDTH master|routed

import sys

import klayout.lay as lay

SOURCE, TARGET, WIDTH, STYLE = sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4]

# master: wells and diffusion faint, poly and metals stronger, upper metals as outlines
# routed: cells faint, routing metals strong. TopMetal1 and TopMetal2 carry only the supply ring
# and stripes, which would hide the routing, so they stay out.
STYLES = {
    "master": ({
        (31, 0): 0xd8c8a8, (1, 0): 0x7fbf7f, (5, 0): 0xd04040, (8, 0): 0x4060d0,
        (10, 0): 0x40a0a0, (30, 0): 0xa060c0, (50, 0): 0xc0a040, (67, 0): 0x808080,
        (126, 0): 0x404040, (36, 0): 0xe08060,
    }, lambda source: 0 if source in ((31, 0), (1, 0)) else 2 if source[0] > 30 else 1, 1.2),
    "routed": ({
        (1, 0): 0xd0e8d0, (5, 0): 0xe8b0b0, (8, 0): 0x9ab8e8, (10, 0): 0x20a0a0,
        (30, 0): 0xa040c0, (50, 0): 0xe08020, (67, 0): 0xc0a000,
        (19, 0): 0x303030, (29, 0): 0x303030, (49, 0): 0x303030, (66, 0): 0x303030,
    }, lambda source: 0 if source in ((1, 0), (5, 0), (8, 0)) else 1, 1.0),
}
colours, dither, aspect = STYLES[STYLE]

view = lay.LayoutView()
view.load_layout(SOURCE)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in colours
    if layer.visible:
        layer.fill_color = colours[source]
        layer.frame_color = colours[source]
        layer.dither_pattern = dither(source)

view.zoom_fit()
view.save_image(TARGET, WIDTH, int(WIDTH * aspect))
