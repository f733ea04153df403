"""Add the layers that Magic leaves out of its rppd and rhigh cells.

Magic writes the kit's poly resistors without EXTBlock (111/0), and rhigh
without nSD (7/0). Both go over each resistor's poly, its body (128/0) and heads (5/0), grown as the kit's
own cells grow them. Usage: resistor_layers.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18
EXTBLOCK_SPACE_UM = 0.31


def mend(layout):
    """Draw the missing layers in every resistor cell; return how many cells were mended."""
    layers = [index for index in (layout.find_layer(*GATPOLY), layout.find_layer(*POLYRES)) if index is not None]
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(EXTBLOCK_SPACE_UM / 2 / layout.dbu))
    mended = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region()
        for index in layers:
            body += db.Region(cell.shapes(index))
        if body.is_empty():
            raise ValueError(f"resistor cell {cell.name} has no poly")
        # gaps under the EXTBlock space rule are closed, as between the bars of one generator call
        body = body.merged().sized(grow).sized(close).sized(-close)
        cell.shapes(extblock).insert(body)
        if kind == "rhigh":
            cell.shapes(nsd).insert(body)
        mended += 1
    return mended


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: resistor_layers.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    count = mend(layout)
    layout.write(argv[2])
    print(f"resistor layers added in {count} cells")


if __name__ == "__main__":
    main(sys.argv)
