import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plots

CASES = Path(__file__).resolve().parent / "cases" / "sweep"


def test_columns_by_vector():
    frequency, values = plots.read_wrdata(CASES / "ac.dat", plots.AC_COLUMNS)
    assert list(frequency) == [1e9, 2e9, 3e9]
    assert list(values["gain_db"]) == [10, 11, 12]
    assert list(values["s11_db"]) == [-20, -21, -22]
    assert list(values["imbalance_db"]) == [0.5, -0.5, 0.1]


@pytest.mark.parametrize("name", ["missing.dat", "ac_short.dat", "ac_garbled.dat", "ac_frequency_disagrees.dat"])
def test_bad_input_fails(name):
    with pytest.raises(plots.SweepError):
        plots.read_wrdata(CASES / name, plots.AC_COLUMNS)
