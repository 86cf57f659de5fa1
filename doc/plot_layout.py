"""Generator of doc/layout_opamp.png: the drawn agolf_opamp, from build/layout/agolf_opamp.gds (make layout-plot)."""
import os

import pya

GDS = "build/layout/agolf_opamp.gds"
PNG = "doc/layout_opamp.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 700)
print(f"wrote {PNG}")
