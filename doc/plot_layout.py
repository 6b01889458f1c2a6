# Layout picture

import os
import sys

import pya

GDS = globals().get("gds", "build/gds/pixel.gds")
PNG = globals().get("png", "doc/pixel_layout.png")
WIDTH = int(globals().get("width", 900))
HEIGHT = int(globals().get("height", 1000))

# Layers shown
SHOWN = ["1/0", "5/0", "31/0", "128/0", "6/0", "8/0", "19/0", "10/0",
         "29/0", "30/0", "49/0", "50/0", "189/4"]

if not os.path.exists(GDS):
    sys.exit("%s is missing; run make layout first" % GDS)
if "PDK_ROOT" not in os.environ:
    sys.exit("PDK_ROOT must name the folder that holds ihp-sg13g2")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()

# hide the other layers
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = "%d/%d" % (node.source_layer, node.source_datatype) in SHOWN
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
print("drawing %s into %s" % (GDS, PNG))
view.save_image(PNG, WIDTH, HEIGHT)
