# Core layout picture

import os
import pya

SOURCE = os.environ.get("LNA_CORE_GDS", "build/gds/lna_core.gds")
TARGET = os.environ.get("LNA_CORE_PNG", "doc/layout.png")

# load the core with the kit's layer colours
print(f"picture: reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# write a small picture for the datasheet
view.save_image(TARGET, 900, 620)
print(f"picture: wrote {TARGET}")
