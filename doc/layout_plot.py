"""Generates doc/CELL_layout.png, a drawn cell, from build/layout/CELL.gds.

Run with the Python that has the klayout module: $PYTHON_EXE doc/layout_plot.py [CELL]
"""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
cell = sys.argv[1] if len(sys.argv) > 1 else "tw_core"
gds = os.path.join(root, "build", "layout", f"{cell}.gds")
png = os.path.join(root, "doc", f"{cell}_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# implants, markers and the thick-oxide layer hide the devices
hidden = {(1, 0), (14, 0), (44, 0), (28, 0), (52, 0), (128, 0), (111, 0), (189, 4), (36, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 900, 900)
print(f"wrote {png}")
