"""Layout picture."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom to top, with their colours
LAYERS = [
    ((64, 20), "nwell", 0xb0b0b0),
    ((65, 20), "diff", 0x30a030),
    ((65, 44), "tap", 0x208020),
    ((66, 20), "poly", 0xd03030),
    ((67, 20), "li1", 0x8060c0),
    ((68, 20), "met1", 0x3070e0),
    ((69, 20), "met2", 0xe08030),
    ((70, 20), "met3", 0x40b0b0),
    ((89, 44), "capm", 0xe0e040),
    ((71, 20), "met4", 0xc040c0),
]


def parse_arguments():
    parser = argparse.ArgumentParser(description="Write a PNG picture of a GDS cell.")
    parser.add_argument("gds", help="GDS file to draw")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", help="cell to draw (default: the top cell)")
    parser.add_argument("--width", type=int, default=1000, help="picture width in pixels")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"layout_picture: no such GDS file: {arguments.gds}")

    # read the layout
    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except RuntimeError as error:
        sys.exit(f"layout_picture: cannot read {arguments.gds}: {error}")
    if arguments.cell:
        cell = layout.cell(arguments.cell)
        if cell is None:
            sys.exit(f"layout_picture: no cell {arguments.cell} in {arguments.gds}")
    else:
        tops = layout.top_cells()
        if not tops:
            sys.exit(f"layout_picture: {arguments.gds} holds no cell")
        cell = tops[0]
    print(f"layout_picture: drawing {cell.name} from {arguments.gds}")

    # set up the view
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    for (layer, datatype), name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    # write the picture
    box = cell.dbbox()
    height = max(1, int(arguments.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(arguments.png, arguments.width, height)
    if not os.path.isfile(arguments.png):
        sys.exit(f"layout_picture: no picture written to {arguments.png}")
    print(f"layout_picture: wrote {arguments.png} ({arguments.width} x {height})")


if __name__ == "__main__":
    main()
