import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wurx_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/wurx_core_layout.png"

# drawn layers, bottom up
layers = [
    ((65, 20), 0x40a060, 0, "diff"),
    ((65, 44), 0x90c090, 0, "tap"),
    ((66, 20), 0xe05050, 5, "poly"),
    ((67, 20), 0xa080c0, 9, "li1"),
    ((68, 20), 0x4070e0, 9, "met1"),
    ((69, 20), 0xe09020, 9, "met2"),
    ((70, 20), 0x20a0a0, 0, "met3"),
]

if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")

view = lay.LayoutView()
index = view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (number, datatype), colour, pattern, name in layers:
    node = lay.LayerProperties()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.name = name
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = pattern
    node.transparent = True
    view.insert_layer(view.end_layers(), node)

layout = view.cellview(index).layout()
box = layout.top_cell().dbbox().enlarged(2, 2)
width = 1400
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
print(f"{png}: {os.path.getsize(png)} bytes, {width}x{height}")
