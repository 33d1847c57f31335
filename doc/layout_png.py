"""Generates doc/ldo_scnet_layout.png and doc/ldo_ota_layout.png, the layout plots of the drawn leaves, from build/layout/CELL.gds."""
# Run from the project root with a Python that has the klayout module: $PYTHON_EXE doc/layout_png.py [CELL ...]
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# 800 px across: the units, rows and channels stay legible in under 150 kB
SIZES = {"ldo_scnet": (800, 560), "ldo_ota": (800, 540)}


def plot(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing: run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *SIZES[cell])
    print(f"wrote {png}")


for cell in sys.argv[1:] or SIZES:
    plot(cell)
