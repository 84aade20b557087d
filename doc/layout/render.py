"""Render a drawn cell's GDS to a small PNG with the kit's layer colours.

Usage: $PYTHON_EXE doc/layout/render.py CELL.gds OUT.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, local interconnect and the first three metals
SHOWN = {"64/20", "92/44", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "64/18"}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))

    # Hide everything but the layers that show the device groups and wiring
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        source = f"{props.source_layer}/{props.source_datatype}"
        props.visible = source in SHOWN
        view.set_layer_properties(it, props)
        it.next()

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 1200))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
