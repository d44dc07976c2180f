# Run as: klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os

import pya

pixels = int(globals().get("width", "900"))
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()

# device names and thermal markers of the kit's cells would hide the drawing
hidden = {(63, 0), (51, 0), (52, 0)}

# the combiner sheet on TopMetal1 drawn solid enough to read over the ground plane
shaded = {(126, 0): 0xd08020}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    key = (node.source_layer, node.source_datatype)
    if key in hidden:
        node.visible = False
    if key in shaded:
        node.fill_color = shaded[key]
        node.frame_color = shaded[key]
        node.dither_pattern = 5
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
view.save_image(png, pixels, max(1, round(pixels * box.height() / box.width())))
