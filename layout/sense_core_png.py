# sense_core layout picture

import os
import pya

GDS = os.environ.get("SENSE_CORE_GDS", "build/gds/sense_core.gds")
PNG = os.environ.get("SENSE_CORE_PNG", "doc/sense_core_layout.png")
if not os.environ.get("PDK_ROOT"):
    raise SystemExit("sense_core_png.py: PDK_ROOT is not set; run through make, whose Makefile sets it")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# show the drawn layers from active to the MIM's top plate, no text
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 620, 716)
print("sense_core_png.py: wrote %s from %s" % (PNG, GDS))
