"""Draws doc/img/cp_sampler_layout.png from build/layout/cp_sampler.gds with
the kit's layer colours (a generated file: rerun after make layout).

    $PYTHON_EXE layout/plot.py build/layout/cp_sampler.gds doc/img/cp_sampler_layout.png
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 860)
print(f"wrote {png}")
