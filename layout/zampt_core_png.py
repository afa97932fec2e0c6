# Zampt core layout picture
# Generated file: doc/zampt_core_layout.png is written by this script from build/layout/zampt_core.gds.

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "zampt_core.gds")
png = os.path.join(root, "doc", "zampt_core_layout.png")
tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Draw the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.save_image(png, 900, 1350)
print("layout: wrote %s" % png)
