# ==============================================================================
# plot.py : PNG view of a drawn GDS cell
# ==============================================================================

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, width)
