# ==============================================================================
# picture.py    PNG views of the drawn blocks for the documents
# ==============================================================================

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for cell, width in (("multiplier", 1200), ("integrator", 1200)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build", "gds", cell + ".gds"), "sg13g2")
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(os.path.join(ROOT, "doc", cell + ".png"), width, height)
