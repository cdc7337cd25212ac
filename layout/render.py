import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern (0 is solid)
LAYERS = [
    ((65, 20), "#7fc97f", 0),
    ((65, 44), "#1b7837", 0),
    ((86, 20), "#fee8c8", 0),
    ((66, 20), "#e41a1c", 2),
    ((66, 13), "#fb9a99", 0),
    ((67, 20), "#984ea3", 5),
    ((68, 20), "#377eb8", 9),
    ((69, 20), "#ff7f00", 5),
    ((70, 20), "#4daf4a", 9),
    ((71, 20), "#984ea3", 9),
    ((66, 44), "#000000", 0),
    ((67, 44), "#404040", 0),
    ((68, 44), "#08306b", 0),
    ((69, 44), "#7f2704", 0),
    ((70, 44), "#00441b", 0),
    ((72, 20), "#a6761d", 13),
    ((71, 44), "#3f2a00", 0),
]


def render(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.select_cell(top.cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in ((68, 5), (69, 5), (70, 5), (71, 5)):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(0.5, 0.5))
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    return os.path.getsize(png)


if __name__ == "__main__":
    size = render(sys.argv[1], sys.argv[2])
    print(f"{sys.argv[2]}: {size} bytes")
