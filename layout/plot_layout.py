import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "ravik_refcore.gds")
PNG = os.environ.get("PNG", os.path.join(ROOT, "doc", "ravik_refcore_layout.png"))
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = int(os.environ.get("WIDTH", "800"))

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
bbox = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * bbox.height() / bbox.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.resize(WIDTH, height)
view.zoom_box(bbox)
view.save_image(PNG, WIDTH, height)
print("wrote", PNG)
