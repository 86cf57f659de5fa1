"""Generator of doc/layout_opamp.png and doc/layout_capbank.png: the drawn cells, from build/layout/ (make layout-plot)."""
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
PLOTS = [("agolf_opamp", "doc/layout_opamp.png", 900, 700),
         ("agolf_capbank", "doc/layout_capbank.png", 900, 460)]

for cell, png, width, height in PLOTS:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", False)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
