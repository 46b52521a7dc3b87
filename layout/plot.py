# =============================================================================
# plot.py   PNG of a drawn block, run by KLayout
# =============================================================================

import os

import pya

SHOWN = {"1/0", "5/0", "8/0", "10/0", "30/0", "31/0", "50/0", "67/0", "36/0", "126/0"}
WIDTH, HEIGHT = 1000, 640

view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()

# kit colours and stipples
technology = pya.Technology.technology_by_name("sg13g2")
if technology is not None and technology.layer_properties_file:
    view.load_layer_props(os.path.join(technology.base_path(), technology.layer_properties_file))

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
