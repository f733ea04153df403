import math
import re
from pathlib import Path

import pytest

from standin import run_bench

ROOT = Path(__file__).resolve().parents[1]
PAD = ROOT / "tests" / "cases" / "pad" / "pad.spice"
FIGURE = re.compile(r"^nf_max_db\s*=\s*(\S+)\s*$", re.MULTILINE)


def pad_values(loss_db):
    k = 10 ** (loss_db / 20)
    return 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)


def run_noise_bench(tmp_path, loss_db, celsius, cells=PAD):
    """Run benches/noise.sp as it stands, with a resistive pad in place of the LNA."""
    arm, shunt = pad_values(loss_db)
    result = run_bench(tmp_path, "noise", cells, [f".param vdd=1.2 arm={arm} shunt={shunt}", f".temp {celsius}"])
    return result, FIGURE.findall(result.stdout)


@pytest.mark.parametrize("celsius", [-40.0, 125.0])
@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_pad_noise_figure(tmp_path, loss_db, celsius):
    result, found = run_noise_bench(tmp_path, loss_db, celsius)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(found) == 1, result.stdout
    loss = 10 ** (loss_db / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    assert float(found[0]) == pytest.approx(expected, abs=0.01)


def test_missing_cells_fail(tmp_path):
    result, found = run_noise_bench(tmp_path, 3.0, 27.0, cells=tmp_path / "missing.spice")
    assert found == []
