"""The layers added to Magic's resistor cells."""
import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import resistor_layers  # noqa: E402


def resistor(layout, name, bars):
    """A resistor cell with poly bars (x1, y1, x2, y2 in um) on the body layer."""
    cell = layout.create_cell(name)
    for box in bars:
        cell.shapes(layout.layer(*resistor_layers.POLYRES)).insert(db.DBox(*box))
    return cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region(cell.shapes(index)) if index is not None else db.Region()


def test_rhigh_gets_extblock_and_nsd_rppd_extblock_only():
    layout = db.Layout()
    layout.dbu = 0.001
    rhigh = resistor(layout, "rhigh_ABC", [(0, 0, 0.5, 5)])
    rppd = resistor(layout, "rppd_ABC", [(0, 0, 2, 3.75)])
    other = resistor(layout, "sg13_lv_nmos_ABC", [(0, 0, 1, 1)])
    assert resistor_layers.mend(layout) == 2
    grown = db.DBox(-0.18, -0.18, 0.68, 5.18)
    assert region(layout, rhigh, resistor_layers.EXTBLOCK).bbox().to_dtype(layout.dbu) == grown
    assert region(layout, rhigh, resistor_layers.NSD).bbox().to_dtype(layout.dbu) == grown
    assert not region(layout, rppd, resistor_layers.EXTBLOCK).is_empty()
    assert region(layout, rppd, resistor_layers.NSD).is_empty()
    assert region(layout, other, resistor_layers.EXTBLOCK).is_empty()


@pytest.mark.parametrize("gap, pieces", [(0.6, 1), (0.7, 2)])
def test_gaps_under_the_space_rule_close(gap, pieces):
    # bars 0.6 um apart leave 0.24 um between their grown edges, under 0.31 um
    layout = db.Layout()
    layout.dbu = 0.001
    cell = resistor(layout, "rppd_BARS", [(0, 0, 0.5, 4), (0.5 + gap, 0, 1.0 + gap, 4)])
    resistor_layers.mend(layout)
    assert region(layout, cell, resistor_layers.EXTBLOCK).merged().count() == pieces


def test_resistor_cell_without_poly_fails():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("rhigh_EMPTY")
    with pytest.raises(ValueError):
        resistor_layers.mend(layout)
