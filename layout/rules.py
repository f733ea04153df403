"""Measure the latch-up tie distance and the wide-metal spacing on a drawn cell.

usage: rules.py LAYOUT.gds CELL

Prints each rule's worst case with its place, and exits 1 when a rule is broken
and 2 when the layout can't be read.

LU.b: every part of an N+ area outside a well lies within 20 um of a substrate
tie. The kit's deck only asks that each N+ area touch the 20 um zone, so the
distance is measured here at every point of the area, on a 0.1 um grid.

Wide-metal spacing: the space beside a line wider than a width, over a parallel
run longer than a run, must be at least a limit.
"""
import dataclasses
import sys

import klayout.db as db
import numpy as np
from scipy import ndimage

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0
GRID_UM = 0.1


@dataclasses.dataclass
class Spacing:
    name: str
    layer: str
    wider_um: float
    run_um: float
    limit_um: float


SPACINGS = [Spacing("M1.wide", "Metal1", 0.3, 1.0, 0.22)]
SPACINGS += [Spacing(f"M{n}.wide", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACINGS += [Spacing(f"M{n}.wide10", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
SPACINGS += [Spacing("TM2.wide", "TopMetal2", 5.0, 50.0, 5.0)]


@dataclasses.dataclass
class Result:
    rule: str
    worst_um: float | None  # None: nothing to measure within reach
    place: tuple | None
    limit_um: float
    passed: bool
    about: str


class LayoutError(Exception):
    pass


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:  # klayout raises RuntimeError with the reader's text
        raise LayoutError(f"can't read {path}: {error}") from error
    if not layout.has_cell(cell_name):
        raise LayoutError(f"{path} has no cell {cell_name}")
    cell = layout.cell(cell_name)
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell_name} in {path} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell, reach_um=TIE_REACH_UM, grid_um=GRID_UM):
    """Worst distance from any point of N+ active outside a well to the nearest contacted p+ tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    if nplus.is_empty():
        return Result("LU.b", None, None, reach_um, True, "no N+ active outside a well")
    if ties.is_empty():
        box = nplus.bbox()
        return Result("LU.b", float("inf"), (box.left * layout.dbu, box.bottom * layout.dbu), reach_um, False,
                      "no substrate tie")
    dbu = layout.dbu
    step = int(round(grid_um / dbu))
    box = (nplus + ties).bbox()
    origin_x, origin_y = box.left - step, box.bottom - step
    columns = (box.width() + 2 * step) // step + 2
    rows = (box.height() + 2 * step) // step + 2

    def mask(shapes):
        grid = np.zeros((rows, columns), dtype=bool)
        for piece in shapes.decompose_trapezoids_to_region().each():
            bounds = piece.bbox()
            first_column = max(0, -(-(bounds.left - origin_x) // step))
            last_column = min(columns - 1, (bounds.right - origin_x) // step)
            first_row = max(0, -(-(bounds.bottom - origin_y) // step))
            last_row = min(rows - 1, (bounds.top - origin_y) // step)
            if first_column > last_column or first_row > last_row:
                continue
            if piece.is_box():
                grid[first_row:last_row + 1, first_column:last_column + 1] = True
                continue
            # slanted edges: test each grid point
            for row in range(first_row, last_row + 1):
                for column in range(first_column, last_column + 1):
                    point = db.Point(origin_x + step * column, origin_y + step * row)
                    grid[row, column] |= piece.inside(point)
        return grid

    tie_grid = mask(ties)
    nplus_grid = mask(nplus)
    if not nplus_grid.any() or not tie_grid.any():
        raise LayoutError(f"the {grid_um} um grid misses the N+ areas or the ties")
    distance = ndimage.distance_transform_edt(~tie_grid) * grid_um
    distance[~nplus_grid] = -1.0
    row, column = np.unravel_index(np.argmax(distance), distance.shape)
    worst = float(distance[row, column])
    place = ((origin_x + step * column) * dbu, (origin_y + step * row) * dbu)
    return Result("LU.b", worst, place, reach_um, worst <= reach_um, f"on a {grid_um} um grid")


def beside_wide(edge, other, sides):
    """Longest run, projected onto other, of the parts of edge that are the side of a wide line."""
    direction = db.DVector(other.d()) / other.length() if other.length() else None
    if direction is None:
        return 0
    longest = 0
    for part in (db.Edges([edge]) & sides).each():
        ends = sorted(db.DVector(point - other.p1).sprod(direction) for point in (part.p1, part.p2))
        overlap = min(ends[1], other.length()) - max(ends[0], 0)
        longest = max(longest, overlap)
    return longest


def wide_spacing(layout, cell, rule):
    """Least space beside a line wider than rule.wider_um, over a parallel run above rule.run_um."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[rule.layer])
    if metal.is_empty():
        return Result(rule.name, None, None, rule.limit_um, True, f"no {rule.layer}")
    half = int(round(rule.wider_um / dbu)) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, None, None, rule.limit_um, True, f"no {rule.layer} line wider than {rule.wider_um} um")
    sides = wide.edges() & metal.edges()
    reach = int(round((rule.limit_um + max(1.0, rule.limit_um)) / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    pairs = metal.space_check(reach, False, db.Metrics.Projection, None, run, None)
    worst = None
    for pair in pairs.each():
        if beside_wide(pair.first, pair.second, sides) <= run and beside_wide(pair.second, pair.first, sides) <= run:
            continue
        if worst is None or pair.distance() < worst.distance():
            worst = pair
    if worst is None:
        return Result(rule.name, None, None, rule.limit_um, True,
                      f"no space under {reach * dbu:.3g} um beside a wide line")
    center = worst.bbox().center()
    space = worst.distance() * dbu
    return Result(rule.name, space, (center.x * dbu, center.y * dbu), rule.limit_um, space >= rule.limit_um - 1e-9,
                  f"beside {rule.layer} wider than {rule.wider_um} um, run above {rule.run_um} um")


def measure(path, cell_name):
    layout, cell = load(path, cell_name)
    return [tie_distance(layout, cell)] + [wide_spacing(layout, cell, rule) for rule in SPACINGS]


def show(result):
    verdict = "pass" if result.passed else "FAIL"
    if result.worst_um is None:
        return f"{result.rule:10s} {verdict}  nothing to measure ({result.about})"
    bound = "at most" if result.rule == "LU.b" else "at least"
    place = f"({result.place[0]:.3f}, {result.place[1]:.3f})"
    return (f"{result.rule:10s} {verdict}  worst {result.worst_um:.3f} um at {place}, "
            f"{bound} {result.limit_um:g} um ({result.about})")


def main(argv):
    if len(argv) != 3:
        print("usage: rules.py LAYOUT.gds CELL", file=sys.stderr)
        return 2
    try:
        results = measure(argv[1], argv[2])
    except LayoutError as error:
        print(f"RULES ERROR: {error}")
        return 2
    for result in results:
        print(show(result))
    failed = [result.rule for result in results if not result.passed]
    print("RULES FAIL: " + " ".join(failed) if failed else "RULES PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
