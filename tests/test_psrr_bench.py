import math
import re
from pathlib import Path

import pytest

from standin import run_bench

ROOT = Path(__file__).resolve().parents[1]
BANDPASS = ROOT / "tests" / "cases" / "psrr" / "bandpass.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_psrr_bench(tmp_path, pole_p, pole_n, cells=BANDPASS):
    """Run benches/psrr.sp as it stands, with two known supply poles in place of the LNA."""
    result = run_bench(tmp_path, "psrr", cells, [f".param vdd=1.2 pole_p={pole_p} pole_n={pole_n}"])
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result, figures


def supply_gain(frequency, pole):
    return 0.1 / complex(1, frequency / pole)


@pytest.mark.parametrize("pole_p, pole_n", [(100e6, 1e6), (1e6, 100e6), (10e6, 0.1e6)])
def test_known_dip(tmp_path, pole_p, pole_n):
    result, figures = run_psrr_bench(tmp_path, pole_p, pole_n)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("psrr_db", "psrr_min_db", "psrr_min_mhz",
                 "outp_supply_gain_at_min", "outn_supply_gain_at_min"):
        assert len(figures.get(name, [])) == 1, result.stdout

    # the difference of two single poles peaks at their geometric mean, a point of the grid
    dip = math.sqrt(pole_p * pole_n)
    outp, outn = supply_gain(dip, pole_p), supply_gain(dip, pole_n)
    assert figures["psrr_min_mhz"][0] == pytest.approx(dip / 1e6, rel=1e-3)
    assert figures["psrr_min_db"][0] == pytest.approx(-20 * math.log10(abs(outp - outn)), abs=0.01)
    assert figures["outp_supply_gain_at_min"][0] == pytest.approx(abs(outp), rel=1e-3)
    assert figures["outn_supply_gain_at_min"][0] == pytest.approx(abs(outn), rel=1e-3)

    ripple = abs(supply_gain(100e6, pole_p) - supply_gain(100e6, pole_n))
    assert figures["psrr_db"][0] == pytest.approx(-20 * math.log10(ripple), abs=0.01)
    assert figures["psrr_min_db"][0] <= figures["psrr_db"][0]


def test_missing_cells_fail(tmp_path):
    result, figures = run_psrr_bench(tmp_path, 100e6, 1e6, cells=tmp_path / "missing.spice")
    assert result.returncode != 0
    assert "psrr_min_db" not in figures


def test_floating_output_fails(tmp_path):
    garbled = tmp_path / "floating.spice"
    text = BANDPASS.read_text()
    garbled.write_text("\n".join(line for line in text.splitlines() if "_n " not in line) + "\n")
    result, figures = run_psrr_bench(tmp_path, 100e6, 1e6, cells=garbled)
    assert result.returncode != 0
    assert "psrr_min_db" not in figures
