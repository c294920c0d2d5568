# ----------------------------------------------------------------
# png.py: picture of the drawn core, for doc/
# ----------------------------------------------------------------
import os
import sys

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 760)
