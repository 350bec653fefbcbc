# PNG of a drawn block for the documents: make layout-png
import os

import pya

block = globals().get("block") or os.environ["BLOCK"]
tech = os.path.join(os.environ["KLAYOUT_PATH"], "tech")

view = pya.LayoutView()
view.load_layout(f"build/layout/{block}.gds", "sg13g2")
view.load_layer_props(os.path.join(tech, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
os.makedirs("doc/layout", exist_ok=True)
view.save_image(f"doc/layout/{block}.png", 1200, 700)
