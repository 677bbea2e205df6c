"""Render the drawn sc_array, build/layout/sc_array.gds, into doc/sc_array_layout.png.

$PYTHON_EXE layout/plot_layout.py [GDS [PNG]] needs the klayout module and no display.
Only diffusion, poly, the metals and the MIM plates are drawn.
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
WIDTH = 1200

# name, (layer, datatype), colour, dither pattern
LAYERS = [
    ("diff", (65, 20), 0x00CC66, 5),
    ("tap", (65, 44), 0x009944, 5),
    ("poly", (66, 20), 0xFF0000, 9),
    ("li1", (67, 20), 0xAA66FF, 13),
    ("met1", (68, 20), 0x3366FF, 9),
    ("met2", (69, 20), 0xFF33CC, 13),
    ("met3", (70, 20), 0x00BBBB, 9),
    ("capm", (89, 44), 0xFF9900, 5),
    ("met4", (71, 20), 0x996600, 13),
    ("cap2m", (97, 44), 0xFFDD00, 5),
    ("met5", (72, 20), 0x666666, 13),
]


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for name, (layer, datatype), colour, pattern in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = view.cellview(index).cell.dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = max(200, min(2 * WIDTH, round(WIDTH * box.height() / box.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "sc_array.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "sc_array_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    render(gds, png)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
