import argparse
import os

import klayout.lay as lay

# layers left out of the pictures: marks, text and the implants that cover the devices
HIDDEN = {(63, 0), (51, 0), (14, 0), (32, 0), (40, 0), (5, 2), (8, 2), (10, 2), (30, 2), (126, 2),
          (67, 2), (31, 2), (8, 25), (10, 25), (30, 25), (126, 25)}


def picture(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = max(120, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--width", type=int, default=640)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args()
    for name in arguments.cells:
        png = os.path.join(arguments.out, f"layout_{name}.png")
        picture(os.path.join(arguments.gds, name + ".gds"), png, arguments.width)
        print(f"{png}: {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
