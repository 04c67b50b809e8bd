# ------------------------------------------------------------------------------
# picture.py    small PNG of the drawn core for the docs
# ------------------------------------------------------------------------------

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
SOURCE = os.path.join(ROOT, "build/gds/core.gds")
TARGET = os.path.join(ROOT, "doc/core_layout.png")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(KIT, "tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(TARGET, 1200, 420)
print(f"wrote {TARGET}")
