# Generates doc/layout_buffer.png and doc/layout_tac.png from build/layout/*.gds.
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# fill layers hide the devices at this size
HIDDEN = {(81, 4), (235, 4)}


def render(cell, width=900):
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(f"doc/layout_{cell}.png", width, height, 0, 1, 0, box, False)


if __name__ == "__main__":
    for cell in sys.argv[1:] or ["buffer", "tac"]:
        if not os.path.exists(f"build/layout/{cell}.gds"):
            sys.exit(f"build/layout/{cell}.gds is missing: run make layout")
        render(cell)
