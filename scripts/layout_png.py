# =============================================================================
# layout_png.py  -  layout picture for the datasheet, run by klayout -zz
# =============================================================================

# klayout -zz -rd gds=IN.gds -rd png=OUT.png [-rd width=PIXELS] -r layout_png.py

import pya

width = int(globals().get("width", "800"))

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

top = view.active_cellview().layout().top_cell()
box = top.dbbox().enlarged(1.0, 1.0)
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
