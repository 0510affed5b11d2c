import os
import sys

import klayout.lay as lay


def draw(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, width)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds IMAGE.png")
    draw(sys.argv[1], sys.argv[2])
