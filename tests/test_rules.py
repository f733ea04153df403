"""The project's own rule measurements, on small layouts that each test writes."""
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rules.py"
GRID = rules.GRID_UM


def write(tmp_path, boxes, name="top"):
    """boxes: (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return path


def result(path, rule):
    return next(found for found in rules.measure(path, "top") if found.rule == rule)


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (rules.CONT, x + 0.4, y + 0.4, x + 0.6, y + 0.6)]


def nplus(x, y, size=1.0):
    return [(rules.ACTIV, x, y, x + size, y + size)]


# an N+ square one gap away from a tie, on each side of it; its far edge lies gap + 1 um away
SIDES = {"right": lambda gap: (1 + gap, 0), "left": lambda gap: (-1 - gap, 0),
         "up": lambda gap: (0, 1 + gap), "down": lambda gap: (0, -1 - gap)}


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("gap, holds", [(18.0, True), (20.0, False)])
def test_tie_distance_each_side(tmp_path, side, gap, holds):
    x, y = SIDES[side](gap)
    found = result(write(tmp_path, tie(0, 0) + nplus(x, y)), "LU.b")
    assert found.worst_um == pytest.approx(gap + 1, abs=1.5 * GRID)
    assert found.passed is holds
    # the worst point is on the far edge of the N+ square
    assert abs(found.place[0] - (x + 0.5)) <= 0.5 + GRID and abs(found.place[1] - (y + 0.5)) <= 0.5 + GRID


@pytest.mark.parametrize("right, left", [(11.0, 20.0), (20.0, 11.0)])
def test_tie_distance_takes_the_farther_area(tmp_path, right, left):
    boxes = tie(0, 0) + nplus(*SIDES["right"](right)) + nplus(*SIDES["left"](left))
    found = result(write(tmp_path, boxes), "LU.b")
    assert found.worst_um == pytest.approx(max(right, left) + 1, abs=1.5 * GRID)
    assert not found.passed
    assert (found.place[0] > 0) == (right > left)


def test_tie_needs_a_contact(tmp_path):
    boxes = [box for box in tie(0, 0) if box[0] != rules.CONT] + nplus(3, 0)
    found = result(write(tmp_path, boxes), "LU.b")
    assert not found.passed


def test_nplus_in_a_well_is_not_measured(tmp_path):
    boxes = tie(0, 0) + nplus(30, 0) + [(rules.NWELL, 29, -1, 32, 2)]
    found = result(write(tmp_path, boxes), "LU.b")
    assert found.passed and found.worst_um is None


def line(layer, x, y, width, length, vertical=True):
    return (layer, x, y, x + width, y + length) if vertical else (layer, y, x, y + length, x + width)


def neighbours(layer, wide, gap, side, length=5.0, narrow=0.2, run=None):
    """A wide line at the origin and a narrow one beside it, gap away, on one side."""
    run = length if run is None else run
    vertical = side in ("left", "right")
    boxes = [line(layer, 0, 0, wide, length, vertical)]
    offset = wide + gap if side in ("right", "up") else -gap - narrow
    boxes.append(line(layer, offset, 0, narrow, run, vertical))
    return boxes


METAL1 = rules.METALS["Metal1"]


@pytest.mark.parametrize("side", ["left", "right", "up", "down"])
@pytest.mark.parametrize("gap, holds", [(0.23, True), (0.20, False)])
def test_wide_metal1_each_side(tmp_path, side, gap, holds):
    found = result(write(tmp_path, neighbours(METAL1, 1.0, gap, side)), "M1.wide")
    assert found.worst_um == pytest.approx(gap, abs=0.002)
    assert found.passed is holds


def test_short_run_is_not_measured(tmp_path):
    found = result(write(tmp_path, neighbours(METAL1, 1.0, 0.19, "right", run=0.8)), "M1.wide")
    assert found.passed and found.worst_um is None


@pytest.mark.parametrize("pad, measured", [(0.6, False), (2.0, True)])
def test_run_counts_only_beside_the_wide_part(tmp_path, pad, measured):
    # a narrow line with a wide pad on it, and a long line beside both at 0.19 um
    boxes = [(METAL1, 0, 0, 5, 0.16), (METAL1, 2, 0, 2 + pad, 0.6), (METAL1, 0, -0.35, 5, -0.19)]
    found = result(write(tmp_path, boxes), "M1.wide")
    if measured:
        assert found.worst_um == pytest.approx(0.19, abs=0.002) and not found.passed
    else:
        assert found.passed and found.worst_um is None


def test_narrow_line_is_not_measured(tmp_path):
    found = result(write(tmp_path, neighbours(METAL1, 0.3, 0.19, "right")), "M1.wide")
    assert found.passed and found.worst_um is None


@pytest.mark.parametrize("left, right", [(0.25, 0.20), (0.20, 0.25)])
def test_wide_metal_takes_the_smaller_space(tmp_path, left, right):
    metal2 = rules.METALS["Metal2"]
    boxes = neighbours(metal2, 1.0, left, "left") + neighbours(metal2, 1.0, right, "right")[1:]
    found = result(write(tmp_path, boxes), "M2.wide")
    assert found.worst_um == pytest.approx(min(left, right), abs=0.002)
    assert not found.passed
    assert (found.place[0] > 0.5) == (right < left)


def test_wide10_metal2(tmp_path):
    metal2 = rules.METALS["Metal2"]
    path = write(tmp_path, neighbours(metal2, 12.0, 0.5, "right", length=20.0))
    assert result(path, "M2.wide").passed
    found = result(path, "M2.wide10")
    assert found.worst_um == pytest.approx(0.5, abs=0.002) and not found.passed


# the kit's width and run to exceed and its least space (layout rules 5.16 and 5.17)
KIT = {"M3.wide": ("Metal3", 0.39, 1.0, 0.24), "M4.wide": ("Metal4", 0.39, 1.0, 0.24),
       "M5.wide": ("Metal5", 0.39, 1.0, 0.24)}
KIT.update({f"M{n}.wide10": (f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)})
STEP = 0.005


def failed(path):
    return [found.rule for found in rules.measure(path, "top") if not found.passed]


def kit_case(rule, gap, side="right", width=None, run=None):
    layer, wider, longer, _ = KIT[rule]
    width = wider + 1.0 if width is None else width
    run = longer + 2.0 if run is None else run
    return neighbours(rules.METALS[layer], width, gap, side, length=run + 4.0, run=run)


@pytest.mark.parametrize("side", ["right", "down"])
@pytest.mark.parametrize("rule", KIT)
def test_kit_space_just_under_fails(tmp_path, rule, side):
    gap = KIT[rule][3] - STEP
    path = write(tmp_path, kit_case(rule, gap, side))
    found = result(path, rule)
    assert found.worst_um == pytest.approx(gap, abs=0.001)
    assert failed(path) == [rule]


@pytest.mark.parametrize("side", ["right", "down"])
@pytest.mark.parametrize("rule", KIT)
def test_kit_space_just_over_passes(tmp_path, rule, side):
    gap = KIT[rule][3] + STEP
    path = write(tmp_path, kit_case(rule, gap, side))
    found = result(path, rule)
    assert found.worst_um == pytest.approx(gap, abs=0.001)
    assert failed(path) == []


@pytest.mark.parametrize("rule", KIT)
def test_kit_width_and_run_just_over_apply(tmp_path, rule):
    _, wider, longer, limit = KIT[rule]
    path = write(tmp_path, kit_case(rule, limit - STEP, width=wider + 0.01, run=longer + 0.01))
    assert result(path, rule).worst_um == pytest.approx(limit - STEP, abs=0.001)
    assert failed(path) == [rule]


@pytest.mark.parametrize("rule", KIT)
def test_kit_line_at_width_is_not_measured(tmp_path, rule):
    _, wider, _, limit = KIT[rule]
    path = write(tmp_path, kit_case(rule, limit - STEP, width=wider))
    found = result(path, rule)
    assert found.passed and found.worst_um is None
    assert failed(path) == []


@pytest.mark.parametrize("rule", KIT)
def test_kit_run_at_length_is_not_measured(tmp_path, rule):
    _, _, longer, limit = KIT[rule]
    path = write(tmp_path, kit_case(rule, limit - STEP, run=longer))
    found = result(path, rule)
    assert found.passed and found.worst_um is None
    assert failed(path) == []


@pytest.mark.parametrize("rule", KIT)
def test_kit_script_names_the_rule(tmp_path, rule):
    found = run_script(write(tmp_path, kit_case(rule, KIT[rule][3] - STEP)), "top")
    assert found.returncode == 1
    assert found.stdout.strip().splitlines()[-1] == f"RULES FAIL: {rule}"


@pytest.mark.parametrize("left, right", [(0.55, 0.58), (0.58, 0.55)])
def test_wide10_takes_the_smaller_space(tmp_path, left, right):
    metal4 = rules.METALS["Metal4"]
    boxes = neighbours(metal4, 12.0, left, "left", length=20.0) + neighbours(metal4, 12.0, right, "right",
                                                                              length=20.0)[1:]
    found = result(write(tmp_path, boxes), "M4.wide10")
    assert found.worst_um == pytest.approx(min(left, right), abs=0.002)
    assert not found.passed
    assert (found.place[0] > 6.0) == (right < left)


@pytest.mark.parametrize("gap, holds", [(5.5, True), (4.0, False)])
def test_topmetal2(tmp_path, gap, holds):
    found = result(write(tmp_path, neighbours(rules.METALS["TopMetal2"], 6.0, gap, "up", length=60.0, narrow=2.0)),
                   "TM2.wide")
    assert found.worst_um == pytest.approx(gap, abs=0.002)
    assert found.passed is holds


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_script_passes_and_fails(tmp_path):
    good = run_script(write(tmp_path, tie(0, 0) + nplus(5, 0)), "top")
    assert good.returncode == 0 and good.stdout.strip().endswith("RULES PASS")
    bad = run_script(write(tmp_path, tie(0, 0) + nplus(25, 0)), "top")
    assert bad.returncode == 1 and "RULES FAIL: LU.b" in bad.stdout


def test_missing_layout_fails(tmp_path):
    found = run_script(tmp_path / "absent.gds", "top")
    assert found.returncode == 2 and "RULES ERROR" in found.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout" * 20)
    found = run_script(path, "top")
    assert found.returncode == 2 and "RULES ERROR" in found.stdout


def test_missing_cell_fails(tmp_path):
    found = run_script(write(tmp_path, tie(0, 0)), "lna_core")
    assert found.returncode == 2 and "no cell" in found.stdout
