"""Generates doc/plots/trap_layout.png from build/layout/trap.gds (make layout first).

Run: $PYTHON_EXE layout/plot.py [GDS] [PNG]
"""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trap.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/trap_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 900)
print(f"{png}: {os.path.getsize(png)} bytes")
