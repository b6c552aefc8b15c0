# ----------------------------------------------------------------
# gain_dac_plot.py
# Generates the gain array layout picture
# ----------------------------------------------------------------
# Run by `make layout-plot`, which writes doc/plots/gain_dac_layout.png.
import os

import pya

GDS = globals().get("gds") or "build/layout/gain_dac.gds"
PNG = globals().get("png") or "doc/plots/gain_dac_layout.png"
WIDTH, HEIGHT = 1200, 640

# Implants, wells and the thermal marker are hidden, so that the
# diffusion, poly and metals stay readable.
HIDDEN = {(14, 0), (7, 0), (31, 0), (51, 0), (63, 0), (40, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"gain_dac_plot: wrote {PNG} ({os.path.getsize(PNG)} bytes)")
