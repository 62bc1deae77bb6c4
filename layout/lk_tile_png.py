# Lilkeep tile figure

import sys

import pya

SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)}
WIDTH = 1100

for name in ("input", "output", "layers"):
    if name not in globals():
        sys.exit(f"lk_tile_png: give -rd {name}=PATH")

# Load the layout with the PDK colours
print(f"lk_tile_png: reading {input}")  # noqa: F821
view = pya.LayoutView()
view.load_layout(input, True)  # noqa: F821
view.load_layer_props(layers)  # noqa: F821
view.max_hier()

# Keep the device and routing layers
for layer in view.each_layer():
    source = layer.source_layer, layer.source_datatype
    layer.visible = source in SHOWN
view.zoom_fit()

# Save at a width that keeps the PNG small
box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(output, WIDTH, height)  # noqa: F821
print(f"lk_tile_png: wrote {output}, {WIDTH} x {height} pixels")  # noqa: F821
