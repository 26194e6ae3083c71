# Picture of a GDS with the kit's layer colours
#
# Run as: klayout -zz -rd gds=FILE.gds -rd png=FILE.png [-rd width=1600] -r layout_png.py
# with KLAYOUT_PATH set to the kit's klayout folder. The kit's layer
# properties give the colours; every level of the hierarchy is drawn.

import os
import sys

import pya

width = int(globals().get("width", "1600"))
for name in ("gds", "png"):
    if name not in globals():
        sys.exit(f"layout_png: -rd {name}=FILE is required")
if not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout at {gds}")
lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if not os.path.isfile(lyp):
    sys.exit(f"layout_png: no layer properties at {lyp} (is KLAYOUT_PATH the kit's klayout folder?)")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height} px) of {box.width():.1f} x {box.height():.1f} um")
