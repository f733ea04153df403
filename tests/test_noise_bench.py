import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PAD = ROOT / "tests" / "cases" / "pad" / "pad.spice"
FIGURE = re.compile(r"^nf_max_db\s*=\s*(\S+)\s*$", re.MULTILINE)


def pad_values(loss_db):
    k = 10 ** (loss_db / 20)
    return 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)


def run_noise_bench(tmp_path, loss_db, celsius, cells=PAD):
    """Run benches/noise.sp as it stands, with a resistive pad in place of the LNA."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    arm, shunt = pad_values(loss_db)
    bench = (ROOT / "benches" / "noise.sp").read_text()
    lines = []
    for line in bench.splitlines():
        if line.startswith(".include cells/"):
            continue
        # the pad has no bias core for the live-bias guess to name
        if line.startswith(".include benches/live_bias.inc"):
            continue
        if line.startswith(".include benches/"):
            line = ".include " + str(ROOT / line.split()[1])
        lines.append(line)
    title, body = lines[0], lines[1:]
    header = [title, f".include {cells}", f".param vdd=1.2 arm={arm} shunt={shunt}", f".temp {celsius}"]
    deck = tmp_path / "noise.sp"
    deck.write_text("\n".join(header + body) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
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
