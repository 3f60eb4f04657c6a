"""Draw a built GDS as a small PNG with the kit's layer colours.

    python3 layout/picture.py GDS PNG
"""
import os
import sys

import klayout.lay as lay

SIZE = 640
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
         "TopMetal1", "MIM", "NWell", "PolyRes", "Cont"}


def draw(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    for layer in view.each_layer():
        name, _, purpose = layer.name.partition(".")
        layer.visible = name in SHOWN and purpose.startswith("drawing")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(SIZE * box.height() / box.width())
    view.save_image(png, SIZE, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: picture.py GDS PNG")
    draw(sys.argv[1], sys.argv[2])
