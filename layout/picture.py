import os

import pya

# drawing layers only, in the kit's colours, filled solid to keep the file small
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current().dup()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in SHOWN
    properties.dither_pattern = 1 if key == (31, 0) else 0
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image_with_options(output, 800, 960, 0, 1, 0, pya.DBox(), False)
