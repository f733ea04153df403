import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_values_by_row_and_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["nf"] == {"tt": [6.2367038872], "ss_hot": [6.9745653974]}
    assert values["psrr"]["tt"] == [30.5, 29.0, 25.0]


@pytest.mark.parametrize("name", ["missing.csv", "values_garbled.csv", "values_no_corner.csv"])
def test_bad_values_fail(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name)


def test_band_figures():
    band = datasheet.read_band(CASES / "band.csv")
    assert band["nf_max"] == 6.5
    assert band["gain_min"] == 14.0
    assert band["s11_max"] == -10.0
    assert band["imbalance"] == pytest.approx(0.5 - 1.0 * 0.5)
    assert band["phase"] == pytest.approx(183.0)


@pytest.mark.parametrize("name", ["missing.csv", "band_short.csv", "band_garbled.csv"])
def test_bad_band_fails(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_band(CASES / name)


@pytest.mark.parametrize("found", [[1.5, -0.25], [-0.25, 1.5]])
def test_sampled_cell_is_a_range_in_either_order(found):
    assert datasheet.cell({"row": {"tt": found}}, "row", "tt", "{:+.2f}") == "-0.25 to +1.50"


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_statistics_in_either_order(order):
    samples = [30.5, 29.0, 25.0][::order]
    extracted = {row: {corner: samples for corner in datasheet.CORNERS} for row in datasheet.SAMPLED}
    limits = {"psrr": {"min": 26}, "imbalance_mismatch": {"min": -1, "max": 1}, "phase_mismatch": {"min": 170, "max": 190}}
    lines = datasheet.mismatch_table(limits, extracted)
    first = lines.index("   * - psrr")
    assert lines[first + 2:first + 7] == ["     - 28.17", "     - 2.84", "     - 25.00", "     - 30.50", "     - 1 of 3"]


def test_missing_mismatch_set_fails():
    limits = {row: {"min": 0} for row in datasheet.SAMPLED}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_table(limits, {"psrr": {"tt": [30.0, 31.0]}})
