import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench
from wrdata import WrdataError, read_wrdata

CASES = ROOT / "tests" / "cases" / "model"


def test_scalars_by_name():
    values = model_bench.read_scalars(CASES / "scalars.log", ["idd_core", "v_rfin", "v_outp"])
    assert values == {"idd_core": 1.041926e-02, "v_rfin": 2.208294e-01, "v_outp": -9.828991e-01}


@pytest.mark.parametrize("log, names", [
    ("scalars.log", ["idd_core", "v_outn"]),
    ("scalars_garbled.log", ["idd_core", "v_rfin"]),
    ("missing.log", ["idd_core"]),
])
def test_missing_or_garbled_scalar_fails(log, names):
    with pytest.raises((model_bench.BenchError, OSError)):
        model_bench.read_scalars(CASES / log, names)


def test_complex_columns():
    frequency, values = model_bench.complex_columns(CASES / "outp.dat", ("z",))
    assert list(frequency) == [5e8, 6e8, 7e8]
    assert values["z"][1] == pytest.approx(234.92640965 - 35.832233604j)


def test_garbled_columns_fail():
    with pytest.raises(WrdataError):
        model_bench.complex_columns(CASES / "outp_garbled.dat", ("z",))


def run_deck(tmp_path, name, osdi=None):
    shutil.copy(CASES / name, tmp_path / name)
    lines = ["set num_threads=1"] + ([f"osdi {osdi}"] if osdi else [])
    (tmp_path / ".spiceinit").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_simulation_values(tmp_path):
    run = run_deck(tmp_path, "passing.sp")
    assert model_bench.simulate(run, "passing.sp", ["current"]) == {"current": pytest.approx(1e-3)}


@pytest.mark.parametrize("deck", ["failing.sp", "quitting.sp"])
def test_simulation_error_fails(tmp_path, deck):
    run = run_deck(tmp_path, deck)
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(run, deck, ["current"])


@pytest.fixture(scope="module")
def equations(tmp_path_factory):
    """The compiled model, run on a card of round values."""
    run = tmp_path_factory.mktemp("equations")
    osdi = run / "maglessbalun.osdi"
    subprocess.run(["openvaf", str(model_bench.MODEL), "-o", str(osdi)], check=True, capture_output=True)
    run_deck(run, "equations.sp", osdi)
    names = ["outp_dc", "outn_dc", "idd", "iin", "gain_p", "gain_n", "pole_p", "pole_p_deg",
             "zero_n", "zero_n_deg", "input_noise"]
    return run, model_bench.simulate(run, "equations.sp", names)


def test_model_operating_point(equations):
    _, values = equations
    assert values["outp_dc"] == pytest.approx(1.2 - 0.25, abs=1e-6)
    assert values["outn_dc"] == pytest.approx(1.2 - 0.3, abs=1e-6)
    assert values["idd"] == pytest.approx(5e-3)
    assert values["iin"] == pytest.approx(0, abs=1e-12)


def test_model_gains_poles_and_zeros(equations):
    _, values = equations
    assert values["gain_p"] == pytest.approx(0.02 * 200)
    assert values["gain_n"] == pytest.approx(-0.03 * 120)
    assert values["pole_p"] == pytest.approx(4 / np.sqrt(2), rel=1e-4)
    assert values["pole_p_deg"] == pytest.approx(-45, abs=0.01)
    assert values["zero_n"] == pytest.approx(3.6 * np.sqrt(2), rel=1e-4)
    assert values["zero_n_deg"] == pytest.approx(135, abs=0.01)


def test_model_input_noise(equations):
    _, values = equations
    assert values["input_noise"] == pytest.approx(1e-9, rel=1e-4)


@pytest.mark.parametrize("port, drop, resistance, cubic", [("p", 0.25, 200, 0.05), ("n", 0.3, 120, -0.05)])
def test_model_loads(equations, port, drop, resistance, cubic):
    run, _ = equations
    current, columns = read_wrdata(run / f"load_{port}.dat", ("v",))
    swing = columns["v"] - (1.2 - drop)

    # a softening load keeps the cubic in a form that cannot fold back
    soft = -cubic * resistance
    def load(v):
        if cubic < 0:
            return v / resistance * (1 + 2 * soft * v ** 2) / (1 + 3 * soft * v ** 2)
        return v / resistance + cubic * v ** 3

    expected = [brentq(lambda v: load(v) - i, -2, 2) for i in current]
    assert swing == pytest.approx(expected, abs=5e-4)
    assert abs(swing[-1] - current[-1] * resistance) > 0.01
