"""Draws a layout into a PNG with the kit's layer colours: klayout -zz -r layout/picture.py -rd gds=IN -rd png=OUT"""
import pya

LONGEST = 1200
LAYERS = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by klayout's -rd)
view.load_layer_props(LAYERS)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
scale = LONGEST / max(box.width(), box.height())
width, height = max(200, int(scale * box.width())), max(200, int(scale * box.height()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)  # noqa: F821
