# -----------------------------------------------------------------------------
# render_png.py  generates the ream_core layout PNG for doc/
# -----------------------------------------------------------------------------
# Run in KLayout batch mode:
#   klayout -zz -r layout/render_png.py -rd gds=build/gds/ream_core.gds -rd png=doc/ream_core_layout.png
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 900, 800

# layers shown, so that the devices stay visible under the metal
SHOWN = {(65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
