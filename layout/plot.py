import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 800

# Implants, markers and the boundary cover the whole cell and hide the drawing.
HIDDEN = {"nsdm", "psdm", "hvi", "hvtp", "lvtn", "npc", "areaid", "prBoundary", "urpm", "rpm"}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()

    for layer in view.each_layer():
        if layer.name.split(".")[0] in HIDDEN:
            layer.visible = False

    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.exists(png) or os.path.getsize(png) == 0:
        sys.exit(f"plot: no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
