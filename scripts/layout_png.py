"""Draw the core's layout as a small PNG, in the kit's layer colours.

usage: layout_png.py LAYOUT.gds CELL OUT.png
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 460


def main(argv):
    if len(argv) != 4:
        print("usage: layout_png.py LAYOUT.gds CELL OUT.png", file=sys.stderr)
        return 2
    layout_path, cell, out = argv[1:]
    colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(layout_path, True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        print(f"{layout_path} has no cell {cell}", file=sys.stderr)
        return 2
    view.cellview(0).cell = layout.cell(cell)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
