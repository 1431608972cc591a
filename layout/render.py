# Picture of one drawn cell, run in KLayout: klayout -zz -r layout/render.py -rd gds=IN -rd png=OUT
import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "69/44",
         "70/20"}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(TECH)
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    layer = f"{properties.source_layer}/{properties.source_datatype}"
    properties.visible = properties.source_layer >= 0 and layer in SHOWN
    iterator.next()
view.max_hier()
view.zoom_fit()
box = view.box()
scale = 700 / max(box.width(), box.height())
view.save_image(png, max(1, int(box.width() * scale)), max(1, int(box.height() * scale)))
