# ----------------------------------------------------------------------
# plot: the drawn core as a PNG
# ----------------------------------------------------------------------
# $PYTHON_EXE layout/plot.py GDS PNG: make layout-png. Generated the
# committed docs/layout.png from build/layout/vco_core.gds with the kit's
# KLayout layer colours; diffusion to met5, no labels.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1000)
print(f"plot: wrote {png}")
