# Renders a built GDS to a PNG with the kit's layer colours:
# $PYTHON_EXE layout/render.py build/layout/CELL.gds doc/layout_CELL.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

source, picture = sys.argv[1], sys.argv[2]
width = 800

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(width * box.height() / box.width()) + 40
view.save_image(picture, width, height)
