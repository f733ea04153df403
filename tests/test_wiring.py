"""The wiring capacitance of nets in an extracted netlist."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import wiring  # noqa: E402

SMALL = ROOT / "tests" / "cases" / "wiring" / "small.spice"


def test_known_totals():
    totals = wiring.capacitance(SMALL.read_text().splitlines(), ["a", "b", "c"])
    assert totals["a"] == pytest.approx(17e-15)
    assert totals["b"] == pytest.approx(11e-15)  # a cap with both ends on b counts once
    assert totals["c"] == pytest.approx(2e-15)


def test_script_prints_femtofarads():
    found = subprocess.run([sys.executable, str(ROOT / "scripts" / "wiring.py"), str(SMALL), "a", "c"],
                           capture_output=True, text=True)
    assert found.returncode == 0
    assert found.stdout.split("\n")[:2] == ["a_ff = 17.00", "c_ff = 2.00"]


def test_unknown_net_fails():
    with pytest.raises(wiring.NetlistError):
        wiring.capacitance(SMALL.read_text().splitlines(), ["outp"])


def test_garbled_value_fails():
    with pytest.raises(wiring.NetlistError):
        wiring.capacitance(["C0 a b ten"], ["a"])


def test_short_line_fails():
    with pytest.raises(wiring.NetlistError):
        wiring.capacitance(["C0 a b"], ["a"])


def test_no_capacitor_fails():
    with pytest.raises(wiring.NetlistError):
        wiring.capacitance(["X0 a b vss vss sg13_lv_nmos"], ["a"])


def test_missing_file_fails(tmp_path):
    found = subprocess.run([sys.executable, str(ROOT / "scripts" / "wiring.py"), str(tmp_path / "none.spice"), "a"],
                           capture_output=True, text=True)
    assert found.returncode == 2 and "WIRING ERROR" in found.stdout
