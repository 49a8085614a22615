# =============================================================================
# layout_png.py  -  layout picture for the datasheet, run by klayout -zz
# =============================================================================

# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS] -r layout_png.py

import pya

width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.box()
height = max(1, round(width * box.height() / box.width()))
view.save_image(png, width, height)
