# Layout plot of a drawn block
#
# usage: $PYTHON_EXE scripts/layout_png.py GDS PNG
# Renders the top cell with the kit's layer colours, hiding the marker layers that only clutter the view.

import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"no GDS at {gds}")

# Load the block with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(lyp):
    sys.exit(f"no layer properties at {lyp}")
view.load_layer_props(lyp)

# Show only the drawing layers of the block
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (75, 20), (89, 44), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44),
         (64, 5), (68, 5), (69, 5), (70, 5), (67, 5), (66, 13)}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

# Write the picture
view.max_hier()
view.zoom_fit()
top = layout.top_cell()
box = top.dbbox()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")
