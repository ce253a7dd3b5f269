"""Picture of the lna915 macro from build/layout/lna915.gds."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/lna915_macro.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/macro_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# wiring layers and the devices' outlines
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

layout = db.Layout()
layout.read(GDS)
size = layout.top_cell().dbbox()

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
height = 900
width = max(200, int(height * size.width() / size.height()))
view.save_image(PNG, width, height)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB, macro {size.width():.1f} x {size.height():.1f} um")
