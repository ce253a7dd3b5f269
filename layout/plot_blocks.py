"""Pictures of the drawn blocks side by side at one scale, and of the macro, from build/layout."""

import os

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["lna_core", "cap_bank", "q_dac", "input_pad", "env_det", "bias", "out_buffer", "kick"]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP = 15.0

# drawn layers only, so that the picture shows devices and wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (50, 0), (67, 0), (128, 0)}
MACRO_SHOWN = SHOWN - {(128, 0)} | {(126, 0), (134, 0)}


def picture(gds, shown, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    return os.path.getsize(png) // 1024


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
width = 1400
height = max(200, int(width * top.dbbox().height() / top.dbbox().width()) + 40)
size = picture(path, SHOWN, "doc/layout_blocks.png", width, height)
print(f"doc/layout_blocks.png: {size} kB, {x - GAP:.0f} um across")

# the macro, 900 pixels high
macro = db.Layout()
macro.read("build/layout/lna915_macro.gds")
box = macro.top_cell().dbbox()
height = 900
size = picture("build/layout/lna915_macro.gds", MACRO_SHOWN, "doc/macro_layout.png",
               max(200, int(height * box.width() / box.height())), height)
print(f"doc/macro_layout.png: {size} kB, macro {box.width():.1f} x {box.height():.1f} um")
