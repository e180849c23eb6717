import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom up: (layer, datatype), colour
LAYERS = [
    ((64, 20), "#d8ecd0"),   # nwell
    ((65, 20), "#40a040"),   # diff
    ((66, 20), "#d04040"),   # poly
    ((67, 20), "#8060c0"),   # li1
    ((68, 20), "#3070d0"),   # met1
    ((69, 20), "#d0a020"),   # met2
    ((70, 20), "#20a0a0"),   # met3
    ((71, 20), "#a04080"),   # met4
    ((89, 44), "#606060"),   # capm
]
WIDTH = 1400


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds IMAGE.png")
    source, image = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"{source}: empty layout")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    view.clear_layers()
    for (number, datatype), colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.03))

    height = max(200, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(image, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
