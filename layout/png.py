import os

import pya

view = pya.LayoutView()
view.load_layout(os.environ["GDS"], 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(os.environ["PNG"], 900, 900)
