import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "tests" / "cases" / "loop_gain" / "loops.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
OUTPUTS = {"one": "onea", "two": "twoa", "low": "lowa", "wrong": "wronga"}


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def loop_one(f):
    s = 2j * math.pi * f
    return 1e-3 * parallel(100e3, 100e3, 1 / (s * 318.31e-12))


def loop_two(f):
    s = 2j * math.pi * f
    first = 1e-3 * parallel(100e3, 1 / (s * 159.155e-12))
    second = 2e-3 * parallel(1e3, 1e3, 1 / (s * 318.31e-12))
    return first * second


def crossing(gain, low=1e3, high=1e9):
    """Unity crossing of |gain| by bisection on log frequency, and its phase margin."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(gain(low)))


def run_loops(tmp_path, names, outputs=None):
    """Run benches/loop_gain.inc as it stands on the known loops, and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    outputs = OUTPUTS if outputs is None else outputs
    deck = tmp_path / "loops.sp"
    deck.write_text("\n".join([
        "loop gain check",
        f".include {CIRCUIT}",
        ".control",
        "set num_threads=1",
        f"set loop_names = ( {' '.join(names)} )",
        "op",
        *(f"let out_{name} = v({node})" for name, node in outputs.items()),
        ".endc",
        f".include {ROOT / 'benches' / 'loop_gain.inc'}",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return result.stdout, figures


def test_single_pole_loop(tmp_path):
    _, figures = run_loops(tmp_path, ["one"])
    frequency, margin = crossing(loop_one)
    assert figures["gain_one_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert figures["ugf_one_mhz"] == pytest.approx(frequency / 1e6, rel=0.005)
    assert figures["pm_one_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["rail_one_mv"] == pytest.approx(400, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(figures["pm_one_deg"], abs=1e-3)


def test_two_pole_loop(tmp_path):
    _, figures = run_loops(tmp_path, ["two"])
    frequency, margin = crossing(loop_two)
    assert figures["gain_two_db"] == pytest.approx(40, abs=0.01)
    assert figures["ugf_two_mhz"] == pytest.approx(frequency / 1e6, rel=0.005)
    assert figures["pm_two_deg"] == pytest.approx(margin, abs=0.2)
    assert 45 < margin < 60
    assert figures["rail_two_mv"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("names", [["one", "two"], ["two", "one"]])
def test_worst_of_both_orders(tmp_path, names):
    _, figures = run_loops(tmp_path, names)
    assert figures["pm_deg"] == pytest.approx(figures["pm_two_deg"], abs=1e-3)
    assert figures["pm_deg"] < figures["pm_one_deg"] - 30
    assert figures["gain_min_db"] == pytest.approx(figures["gain_one_db"], abs=1e-3)
    assert figures["rail_min_mv"] == pytest.approx(figures["rail_two_mv"], abs=1e-3)


@pytest.mark.parametrize("names", [["one", "low"], ["low", "one"]])
def test_gain_below_one_gives_no_margin(tmp_path, names):
    output, figures = run_loops(tmp_path, names)
    assert "error: low loop: low-frequency gain is not above one" in output
    assert "pm_low_deg" not in figures and "ugf_low_mhz" not in figures
    assert "pm_deg" not in figures
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["gain_min_db"] == pytest.approx(figures["gain_low_db"], abs=1e-3)
    assert figures["rail_low_mv"] == pytest.approx(600, abs=0.1)
    assert figures["rail_min_mv"] == pytest.approx(400, abs=0.1)
    assert "pm_one_deg" in figures


def test_positive_feedback_gives_no_gain(tmp_path):
    output, figures = run_loops(tmp_path, ["wrong", "one"])
    assert "error: wrong loop: the feedback is not negative" in output
    assert not {"gain_wrong_db", "pm_wrong_deg", "gain_min_db", "pm_deg"} & set(figures)
    assert figures["rail_wrong_mv"] == pytest.approx(600, abs=0.1)


def test_missing_probe_fails(tmp_path):
    output, figures = run_loops(tmp_path, ["one", "none"], {**OUTPUTS, "none": "onea"})
    assert "error: none loop" in output
    assert not {"gain_none_db", "pm_none_deg", "gain_min_db", "pm_deg"} & set(figures)


def test_missing_output_fails(tmp_path):
    outputs = {name: node for name, node in OUTPUTS.items() if name != "two"}
    output, figures = run_loops(tmp_path, ["one", "two"], outputs)
    assert "error: two loop: no out_two" in output
    assert "rail_two_mv" not in figures and "rail_min_mv" not in figures
