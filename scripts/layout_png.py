# Layout plot of a drawn block
#
# usage: $PYTHON_EXE scripts/layout_png.py [--pins] GDS PNG
# Renders the top cell with the kit's layer colours, hiding the marker layers that only clutter the view.
# With --pins, only the top cell's labels are named, in large type in a margin beside the edge they sit on.

import os
import sys

import klayout.db as db
import klayout.lay as lay

arguments = sys.argv[1:]
pins = "--pins" in arguments
if pins:
    arguments.remove("--pins")
if len(arguments) != 2:
    sys.exit("usage: layout_png.py [--pins] GDS PNG")
gds, png = arguments
if not os.path.isfile(gds):
    sys.exit(f"no GDS at {gds}")

# Load the block with the kit's colours
# Editing is on only to move the pin names, and nothing is written back to the GDS.
view = lay.LayoutView(pins)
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
         (64, 5), (68, 5), (69, 5), (70, 5), (71, 5), (67, 5), (66, 13)}
layout = view.cellview(0).layout()
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

top = layout.top_cell()
box = top.dbbox()


# Move the top cell's labels into margins beside the edge they sit on, spread so that none overlap
def name_pins():
    size = max(box.width(), box.height()) / 50
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                shapes = cell.shapes(index)
                for shape in [shape for shape in shapes.each() if shape.is_text()]:
                    shapes.erase(shape)
    sides = {"west": [], "east": []}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                x = shape.text.x * layout.dbu
                sides["west" if x < box.center().x else "east"].append(shape)
    for side, shapes in sides.items():
        shapes.sort(key=lambda shape: shape.text.y)
        heights = [shape.text.y * layout.dbu for shape in shapes]
        for k in range(1, len(heights)):
            heights[k] = max(heights[k], heights[k - 1] + 1.3 * size)
        ceiling = box.top
        for k in reversed(range(len(heights))):
            heights[k] = min(heights[k], ceiling)
            ceiling = heights[k] - 1.3 * size
        for shape, y in zip(shapes, heights):
            text = shape.text
            x = box.left - size / 2 if side == "west" else box.right + size / 2
            text.trans = db.Trans(int(round(x / layout.dbu)), int(round(y / layout.dbu)))
            text.size = int(round(size / layout.dbu))
            text.halign = db.HAlign.HAlignRight if side == "west" else db.HAlign.HAlignLeft
            text.valign = db.VAlign.VAlignCenter
            shape.text = text
    longest = max(len(shape.text.string) for shapes in sides.values() for shape in shapes)
    margin = (0.8 * longest + 1) * size
    view.set_config("text-font", "3")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    return box.enlarged(margin, size)


# Write the picture
view.max_hier()
frame = box
if pins:
    print("naming the pins")
    frame = name_pins()
    view.zoom_box(frame)
else:
    view.zoom_fit()
width = 900
height = max(200, int(width * frame.height() / frame.width()))
view.save_image(png, width, height)
print(f"{png}: {top.name}, {box.width():.1f} x {box.height():.1f} um")
