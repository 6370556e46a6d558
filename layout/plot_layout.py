# ----------------------------------------------------------------------------
# plot_layout.py: PNG of a drawn block (KLayout view)
# ----------------------------------------------------------------------------
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) > 4 else (700, 1100)
lv = lay.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
lv.load_layout(gds, True)
lv.load_layer_props("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")
lv.max_hier()
lv.zoom_fit()
lv.save_image(png, width, height)
