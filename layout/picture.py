"""Render a GDS file to a small PNG with KLayout's layout view."""

import argparse

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers and their colours
LAYERS = [
    ((64, 18), 0x9966cc, "nwell dnwell"),
    ((64, 20), 0x7777ff, "nwell"),
    ((65, 20), 0x33aa33, "diff"),
    ((65, 44), 0x88cc88, "tap"),
    ((66, 20), 0xdd3333, "poly"),
    ((67, 20), 0x8888aa, "li"),
    ((68, 20), 0x3377ff, "met1"),
    ((69, 20), 0xff66cc, "met2"),
    ((70, 20), 0x33cccc, "met3"),
    ((71, 20), 0xcccc33, "met4"),
    ((89, 44), 0xff9933, "capm"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    box = view.cellview(index).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
