"""Draw an NMOS-like gate whose poly is contacted up to a long Metal1 line.

usage: make_layout.py OUT.gds LENGTH_UM [--diode SIDE_UM] [--cell NAME]

The gate is 1.0 um wide and 0.5 um long (0.5 um2) and the line 0.5 um wide, so
the Metal1 ratio equals the line's length in um. --diode puts a square n+
antenna diode of that side under the far end of the line.
"""
import argparse

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
RECOG_DIODE = (99, 31)

GATE_AREA_UM2 = 0.5
LINE_WIDTH_UM = 0.5


def draw(path, length_um, diode_um=None, cell_name="gate"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    # channel
    box(ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(GATPOLY, 0.75, -0.3, 1.25, 1.5)

    # poly landing above the channel, its contact 0.46 um clear of Activ
    box(GATPOLY, 0.7, 1.3, 1.3, 1.9)
    box(CONT, 0.92, 1.52, 1.08, 1.68)

    # line, starting 0.05 um outside the contact
    left, bottom = 0.87, 1.35
    right = left + length_um
    box(METAL1, left, bottom, right, bottom + LINE_WIDTH_UM)

    # diode centred under the line's far end
    if diode_um is not None:
        x = right - 0.4
        y = bottom + LINE_WIDTH_UM / 2
        half = diode_um / 2
        box(ACTIV, x - half, y - half, x + half, y + half)
        box(RECOG_DIODE, x - half, y - half, x + half, y + half)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    layout.write(str(path))
    return length_um * LINE_WIDTH_UM / GATE_AREA_UM2


def main():
    parser = argparse.ArgumentParser(description="a gate on a long Metal1 line")
    parser.add_argument("out")
    parser.add_argument("length_um", type=float)
    parser.add_argument("--diode", type=float, metavar="SIDE_UM")
    parser.add_argument("--cell", default="gate")
    args = parser.parse_args()
    ratio = draw(args.out, args.length_um, args.diode, args.cell)
    print(f"Metal1 ratio {ratio:.2f}")


if __name__ == "__main__":
    main()
