# Writes the layout pictures committed in doc/ (make pictures).
import os

import pya

# klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png [-rd window=x1,y1,x2,y2]
window = [float(value) for value in window.split(",")] if "window" in globals() else None
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
if window:
    view.zoom_box(pya.DBox(*window))
else:
    view.zoom_fit()
view.save_image(png, 1600, 260 if not window else 900)
