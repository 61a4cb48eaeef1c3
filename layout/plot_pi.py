import os

import pya

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "pi.gds"), False)
view.load_layer_props(os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# keep the drawing layers that show the floorplan, hide implants, blocks and markers
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "pi_layout.png"), 1100, 420)
