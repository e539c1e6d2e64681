import os
import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sar_slice.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/sar_slice.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
if os.path.exists(properties):
    view.load_layer_props(properties)

# implants and cut layers hide the devices at this scale
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

view.max_hier()
view.zoom_fit()
view.save_image(target, 560, 1200)
print(f"{target}: {os.path.getsize(target)} bytes")
