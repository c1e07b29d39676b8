"""Render the comparator's GDS to a small PNG for the documents."""

import os
import sys

import klayout.lay as lay

# Drawing layers worth seeing at this scale: wells, diffusion, poly, li and metals
LAYERS = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"]


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        source = node.source.split("@")[0]
        node.visible = source in LAYERS
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    if not os.path.isfile(sys.argv[1]):
        sys.exit(f"no layout at {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
