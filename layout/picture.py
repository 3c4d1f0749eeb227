"""Draws the built core layout to a small PNG with the kit's layer colours.

    picture.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
if not os.path.isfile(gds):
    sys.exit(f"picture.py: no layout {gds}")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 520)
