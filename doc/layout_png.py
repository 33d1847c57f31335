"""Generates doc/ldo_scnet_layout.png, the layout plot of the SC feedback network, from build/layout/ldo_scnet.gds."""
# Run from the project root with a Python that has the klayout module: $PYTHON_EXE doc/layout_png.py
import os
import sys

import klayout.lay as lay

GDS = "build/layout/ldo_scnet.gds"
PNG = "doc/ldo_scnet_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run 'make layout' first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
# 800 px across: the array's units and the switch rows stay legible in under 150 kB
view.save_image(PNG, 800, 560)
print(f"wrote {PNG}")
