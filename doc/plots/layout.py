"""Picture of the drawn vcocore for the datasheet, from the GDS that `make layout` writes.

Usage: $PYTHON_EXE doc/plots/layout.py [build/layout/vcocore.gds] [doc/plots/vcocore_layout.png]
"""
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vcocore.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/vcocore_layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200

if not os.path.isfile(GDS):
    sys.exit(f"layout plot: no GDS at {GDS}; run `make layout` first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().layout().top_cell().dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(PNG, WIDTH, height)
print(f"layout plot: {PNG} ({WIDTH} x {height} px) from {GDS}")
