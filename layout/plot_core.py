"""Picture of the drawn core for doc/, from build/layout/lna_core.gds."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/lna_core.gds"
PNG = sys.argv[1] if len(sys.argv) > 1 else "doc/lna_core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers only, so that the picture shows devices and wiring
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (128, 0)}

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
view.save_image(PNG, 560, 940)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
