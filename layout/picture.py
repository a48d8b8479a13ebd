"""A PNG of a built GDS with the kit's layer colours: python layout/picture.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], os.environ.get("PDK", "sky130A"), "libs.tech/klayout/tech/sky130A.lyp")


def main(arguments):
    source, target = arguments[:2]
    width = int(arguments[2]) if len(arguments) > 2 else 800
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv[1:])
