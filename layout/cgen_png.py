# ==========================================================================
# cgen_png.py: picture of the drawn current generator
# ==========================================================================
import os
import sys

import klayout.lay as lay

GDS, PNG = sys.argv[1], sys.argv[2]
WIDTH = 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Height follows the drawing's aspect, so nothing is wasted.
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = max(100, int(WIDTH * box.height() / box.width()))
view.save_image_with_options(PNG, WIDTH, height, 0, 0, 0, box, False)
