"""easbridge front-end layout picture"""

import sys

import pya

GDS = "build/gds/eb_frontend.gds"
PICTURE = "doc/eb_frontend_layout.png"
# layers shown, bottom first, with their colours
SHOWN = [
    ((1, 0), 0x20a020), ((5, 0), 0xd03030), ((8, 0), 0x3050d0), ((10, 0), 0xc0a020),
    ((30, 0), 0x30b0b0), ((50, 0), 0xb040b0), ((67, 0), 0x808080), ((36, 0), 0xe08020),
    ((126, 0), 0x3080ff), ((134, 0), 0xff5050),
]

view = pya.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else GDS, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in SHOWN:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.zoom_fit()

# size the picture to the block's shape
box = view.active_cellview().cell.dbbox()
height = 1200
width = round(height * box.width() / box.height()) + 80
view.save_image(sys.argv[2] if len(sys.argv) > 2 else PICTURE, width, height)
print(f"wrote {PICTURE}", file=sys.stderr)
