# -----------------------------------------------------------------------------
# png.py    Picture of a drawn cell for the datasheet
# -----------------------------------------------------------------------------
# $PYTHON_EXE layout/png.py CELL WIDTH HEIGHT
# reads build/gds/CELL.gds, writes doc/layout_CELL.png
import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
width, height = int(sys.argv[2]), int(sys.argv[3])
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(f"build/gds/{cell}.gds", True)
view.load_layer_props(lyp)
view.max_hier()

# drawing layers only: fill, markers and text would hide the devices
keep = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0),
        (67, 0), (126, 0), (128, 0), (129, 0)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in keep

view.zoom_fit()
view.save_image(f"doc/layout_{cell}.png", width, height)
