# generates doc/salquad_core.png and doc/salquad.png from build/gds/salquad_core.gds and build/gds/salquad.gds,
# the drawn core and the whole analog top; run by make layout-picture
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# cell, picture width and height in pixels, near the cell's aspect
PICTURES = [("salquad_core", 1100, 700), ("salquad", 1200, 600)]

for cell, width, height in PICTURES:
    view = pya.LayoutView()
    view.load_layout(os.path.join(root, "build", "gds", f"{cell}.gds"), True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(os.path.join(root, "doc", f"{cell}.png"), width, height)
