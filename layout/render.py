# Runs inside KLayout: klayout -zz -r layout/render.py -rd gds=FILE -rd out=FILE.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 1600, 560)  # noqa: F821
