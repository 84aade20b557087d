"""Layout picture of a drawn cell, with its device groups named on the right."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# wells, diffusion, poly, local interconnect, the first three metals and the MIM outline
SHOWN = {"64/20", "92/44", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "64/18", "89/44"}
NOTES = (250, 0)
TEXT_UM = 4.0


def render(gds, png, notes, width=900):
    view = lay.LayoutView(True)
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell

    # The port labels would crowd the picture, so only the group names are drawn.
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(shape)
    bounds = top.dbbox()
    layer = layout.layer(*NOTES)
    widest = 0.0
    for text, x, y in notes:
        label = db.DText(text, bounds.right + 2 * TEXT_UM + x, y)
        label.size = TEXT_UM
        label.valign = db.VAlign.VAlignCenter
        top.shapes(layer).insert(label)
        widest = max(widest, x + TEXT_UM * len(text))

    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in SHOWN
        view.set_layer_properties(it, props)
        it.next()
    props = lay.LayerPropertiesNode()
    props.source = f"{NOTES[0]}/{NOTES[1]}@1"
    props.frame_color = 0x000000
    props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", str(TEXT_UM))
    view.set_config("apply-text-trans", "true")
    if notes:
        bounds.right += 3 * TEXT_UM + widest
    view.zoom_box(bounds.enlarged(2.0, 2.0))

    height = int(width * bounds.height() / max(bounds.width(), 1e-9))
    view.save_image(png, width, max(200, height))


def note(argument):
    text, place = argument.rsplit("@", 1)
    x, y = place.split(",")
    return text, float(x), float(y)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: render.py CELL.gds OUT.png [GROUP@X,Y ...]")
    render(sys.argv[1], sys.argv[2], [note(argument) for argument in sys.argv[3:]])
