import os
import pya

# klayout -rd cell=NAME -rd width=W -rd height=H
name = globals().get("cell", "otp_column")
size = (int(globals().get("width", 260)), int(globals().get("height", 1100)))
gds = "build/gds/%s.gds" % name
if not os.path.isfile(gds):
    raise SystemExit("picture: %s is missing, run make layout first" % gds)

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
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
view.save_image_with_options("doc/%s.png" % name, size[0], size[1], 1, 2, 0, pya.DBox(), False)
