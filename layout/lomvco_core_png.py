# =============================================================================
#  lomvco_core_png.py  generates the picture of the core layout
# =============================================================================

import sys

import pya

# layers shown, so the picture stays readable at this size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0), (128, 0), (31, 0)}

source = globals().get("gds", "build/gds/lomvco_core.gds")
target = globals().get("png", "doc/img/lomvco_core_layout.png")

view = pya.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    layer.next()

box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(2.0, 2.0))
height = 900
width = int(height * box.width() / box.height()) + 1
if not view.save_image(target, width, height):
    sys.stderr.write(f"lomvco_core_png.py: could not write {target}\n")
    sys.exit(1)
print(f"wrote {target} ({width} x {height})")
