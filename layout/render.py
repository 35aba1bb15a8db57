"""Picture of the drawn core, for the documentation: klayout -zz -r layout/render.py -rd gds=... -rd png=..."""

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
width = int(globals().get("width", "1200"))
height = int(globals().get("height", "1200"))
view.save_image(png, width, height)
