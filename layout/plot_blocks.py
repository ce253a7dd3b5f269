"""Picture of every drawn block side by side at one scale, from build/layout/*.gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["lna_core", "cap_bank", "q_dac", "input_pad", "env_det", "bias", "out_buffer", "kick"]
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/layout_blocks.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP = 15.0

# drawn layers only, so that the picture shows devices and wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (50, 0), (67, 0), (128, 0)}

# one row of blocks, bottoms aligned, in one layout
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("blocks")
x = 0.0
for name in BLOCKS:
    source = db.Layout()
    source.read(f"build/layout/{name}.gds")
    cell = sheet.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x - box.left, -box.bottom))))
    x += box.width() + GAP
path = "build/layout/blocks.gds"
sheet.write(path)

view = lay.LayoutView()
view.load_layout(path, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
width = 1400
height = max(200, int(width * top.dbbox().height() / top.dbbox().width()) + 40)
view.save_image(PNG, width, height)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB, {x - GAP:.0f} um across")
