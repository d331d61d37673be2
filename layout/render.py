import os

import pya

# Called as: klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE
gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise RuntimeError("give -rd gds=FILE -rd png=FILE")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 760)
