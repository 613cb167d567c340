import os
import pya

view = pya.LayoutView()
view.load_layout("build/gds/otp_column.gds", "sg13g2")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the fill, pin, text and marker layers so the devices and wires stay readable
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    iterator.next()

view.zoom_fit()
view.save_image_with_options("doc/otp_column.png", 260, 1100, 1, 2, 0, pya.DBox(), False)
