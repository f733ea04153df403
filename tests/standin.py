"""A row bench as it stands, run in ngspice with a stand-in cell in place of the LNA."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, name, cells, parameters):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    lines = []
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines():
        if line.startswith(".include cells/"):
            continue
        # a stand-in has no bias core for the live-bias guess to name
        if line.startswith(".include benches/live_bias.inc"):
            continue
        if line.startswith(".include benches/"):
            line = ".include " + str(ROOT / line.split()[1])
        lines.append(line)
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {cells}", *parameters, *lines[1:]]) + "\n")
    return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
