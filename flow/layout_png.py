# PNG of the routed kakri_seq: klayout -zz -r flow/layout_png.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hd", "sky130hd.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 480, 480)
