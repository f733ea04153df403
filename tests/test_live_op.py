import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "tests" / "cases" / "live_op" / "rc.spice"
ERROR = re.compile(r"^live_op_error_mv\s+(\S+)\s*$", re.MULTILINE)


def run_check(tmp_path, nets):
    """Run benches/live_op.inc as it stands on a known circuit, checking the given nets."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "live.sp"
    deck.write_text("\n".join([
        "live operating point check",
        f".include {CIRCUIT}",
        ".control",
        f"set live_nets = ( {' '.join(nets)} )",
        ".endc",
        f".include {ROOT / 'benches' / 'live_op.inc'}",
        ".control",
        "echo bench reached",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    return result, ERROR.findall(result.stdout)


def test_settled_net_passes(tmp_path):
    result, found = run_check(tmp_path, ["d"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert found and float(found[0]) < 0.01
    assert "bench reached" in result.stdout


@pytest.mark.parametrize("nets", [["d", "c"], ["c", "d"]])
def test_unsettled_net_fails_in_either_place(tmp_path, nets):
    result, found = run_check(tmp_path, nets)
    assert result.returncode != 0
    assert found and float(found[0]) == pytest.approx(1000, abs=1)
    assert "bench reached" not in result.stdout


def test_missing_net_fails(tmp_path):
    result, found = run_check(tmp_path, ["d", "nosuchnet"])
    assert result.returncode != 0
    assert "bench reached" not in result.stdout
