# Core layout picture

import os
import pya

SOURCE = os.environ.get("CORE_GDS", "build/gds/lna_core.gds")
TARGET = os.environ.get("CORE_PNG", "doc/layout.png")
WIDTH = int(os.environ.get("CORE_PNG_WIDTH", "900"))
HEIGHT = int(os.environ.get("CORE_PNG_HEIGHT", "620"))

# load the core with the kit's layer colours
print(f"picture: reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small picture for the datasheet
view.save_image(TARGET, WIDTH, HEIGHT)
print(f"picture: wrote {TARGET}")
