# ----------------------------------------------------------------------------
# plot.py
# PNG picture of a drawn cell, with the kit's layer colours
# ----------------------------------------------------------------------------
# $PYTHON_EXE tools/plot.py LAYOUT.gds LAYERS.lyp OUTPUT.png WIDTH HEIGHT
# KLayout draws it, as Magic's own plot needs a display for its colours.

import sys

import klayout.lay as lay

if len(sys.argv) != 6:
    sys.exit("usage: plot.py LAYOUT.gds LAYERS.lyp OUTPUT.png WIDTH HEIGHT")
layout, layers, output, width, height = sys.argv[1:]

view = lay.LayoutView()
view.load_layout(layout, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(output, int(width), int(height))
