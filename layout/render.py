# =============================================================================
# render.py  picture of a GDS with the kit's layer colours
# =============================================================================
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width()) + 60
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
