# ------------------------------------------------------------------------
# plot_core.py   PNG of the drawn core for the datasheet
# ------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot_core.py GDS PNG

import sys
import klayout.lay as lay

# drawn layers, bottom up
LAYERS = [
    ("64/20", "nwell",  0x9090c0),
    ("65/20", "diff",   0x40a040),
    ("66/20", "poly",   0xc04040),
    ("67/20", "li",     0xa0a0a0),
    ("68/20", "metal1", 0x4060ff),
    ("69/20", "metal2", 0xff60c0),
    ("70/20", "metal3", 0x40c0c0),
    ("89/44", "capm",   0xe0a000),
    ("71/20", "metal4", 0x8040ff),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
for spec, name, color in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = spec
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 900)
