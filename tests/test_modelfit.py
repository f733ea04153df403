import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import modelfit

FREQUENCY = np.linspace(0.5e9, 10e9, 96)


def test_admittance_recovered():
    known = {"rin": 48.0, "cin": 0.33e-12, "rser": 160.0, "cser": 0.16e-12}
    params, error = modelfit.fit_admittance(FREQUENCY, modelfit.admittance(known, FREQUENCY))
    assert error < 1e-6
    for name, value in known.items():
        assert params[name] == pytest.approx(value, rel=1e-3)


def test_output_recovered():
    known = {"r": 237.0, "c": 164e-15}
    params, error = modelfit.fit_output(FREQUENCY, modelfit.output_impedance(known, FREQUENCY))
    assert params["r"] == pytest.approx(237.0, rel=1e-6)
    assert params["c"] == pytest.approx(164e-15, rel=1e-6)
    assert error < 1e-9


def test_output_with_negative_resistance_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_output(FREQUENCY, -modelfit.output_impedance({"r": 237.0, "c": 164e-15}, FREQUENCY))


@pytest.mark.parametrize("known", [
    {"g": 0.018, "tz": -0.25e-12, "tau": 0.0},
    {"g": -0.031, "tz": -2.7e-12, "tau": 6.7e-12},
    {"g": -0.031, "tz": 3.0e-12, "tau": 20e-12},
])
def test_path_recovered_with_its_sign(known):
    params, error = modelfit.fit_path(FREQUENCY, modelfit.path_response(known, FREQUENCY))
    assert error < 1e-4
    assert params["g"] == pytest.approx(known["g"], rel=1e-4)
    assert params["tz"] == pytest.approx(known["tz"], rel=1e-3, abs=1e-16)
    assert params["tau"] == pytest.approx(known["tau"], rel=1e-3, abs=1e-16)


def test_noise_shape_recovered():
    known = {"nflat": 5e-19, "nrise": 4e-22, "nfall": 3e-20}
    params, error = modelfit.fit_noise(FREQUENCY, modelfit.noise_shape(known, FREQUENCY))
    assert error < 1e-9
    for name, value in known.items():
        assert params[name] == pytest.approx(value, rel=1e-6)


def test_noise_figure_of_a_noiseless_amplifier_behind_its_own_source():
    # the source's own noise referred to itself: F = 2
    source = np.sqrt(4 * modelfit.BOLTZMANN * modelfit.REFERENCE_KELVIN * 50)
    assert modelfit.noise_figure_db([source])[0] == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert modelfit.noise_figure_db([0.0])[0] == 0


@pytest.mark.parametrize("fit, args", [
    (modelfit.fit_admittance, (FREQUENCY, np.full(96, np.nan + 0j))),
    (modelfit.fit_output, (FREQUENCY[:3], np.ones(3) + 0j)),
    (modelfit.fit_path, (FREQUENCY, np.ones(95) + 0j)),
    (modelfit.fit_noise, (FREQUENCY[::-1], np.ones(96))),
    (modelfit.fit_noise, (FREQUENCY, -np.ones(96))),
    (modelfit.noise_figure_db, ([np.inf],)),
])
def test_garbled_input_fails(fit, args):
    with pytest.raises(modelfit.FitError):
        fit(*args)


def grid(stop, points, seed=1):
    """An uneven time grid, as a simulator's."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


def test_phasor_amplitude_and_phase():
    time = grid(7e-9, 20000)
    wave = 0.3 * np.cos(2 * np.pi * 4e9 * time - 0.7) + 0.05 * np.cos(2 * np.pi * 3.8e9 * time)
    value = modelfit.phasor(time, wave, 4e9, 2e-9, 5e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(-0.7, abs=1e-3)
    assert abs(modelfit.phasor(time, wave, 4.2e9, 2e-9, 5e-9)) < 1e-4


@pytest.mark.parametrize("start, period, frequency", [(0.5e-9, 7e-9, 4e9), (2e-9, 5e-9, 4.1e9)])
def test_phasor_outside_or_broken_window_fails(start, period, frequency):
    time = grid(7e-9, 20000)
    with pytest.raises(modelfit.FitError):
        modelfit.phasor(time, np.cos(2 * np.pi * 4e9 * time), frequency, start, period)


def test_phasor_of_garbled_waveform_fails():
    time = grid(7e-9, 20000)
    wave = np.cos(2 * np.pi * 4e9 * time)
    wave[100] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.phasor(time, wave, 4e9, 2e-9, 5e-9)


def two_tone_node(resistance, cubic, amplitude):
    """Voltage of a node whose load is i = v / r + k3 v^3, driven by two tone currents."""
    tones = modelfit.tone_frequencies(3.8e9, 4.2e9)
    time = np.linspace(0, 5e-9, 4001)
    current = amplitude * (np.cos(2 * np.pi * tones["first"] * time) + np.cos(2 * np.pi * tones["second"] * time))
    limit = 4 * amplitude * resistance
    voltage = np.array([brentq(lambda v: v / resistance + cubic * v ** 3 - i, -limit, limit) for i in current])
    return tones, time, voltage


@pytest.mark.parametrize("cubic", [-0.025, 0.09])
def test_cubic_of_a_load_recovered_with_its_sign(cubic):
    tones, time, voltage = two_tone_node(200.0, cubic, 5e-5)
    phasors = {name: modelfit.phasor(time, voltage, frequency, 0, 5e-9) for name, frequency in tones.items()}
    fitted = modelfit.fit_cubic((phasors["first"], phasors["second"]), (phasors["low"], phasors["high"]), 200.0, 200.0)
    assert fitted == pytest.approx(cubic, rel=0.02)


def test_cubic_of_zero_tones_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_cubic((0j, 0j), (0j, 0j), 200.0, 200.0)


def test_available_power():
    assert modelfit.available_dbm(np.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert modelfit.available_dbm(np.sqrt(8 * 50 * 1e-6)) == pytest.approx(-30.0, abs=1e-12)
    with pytest.raises(modelfit.FitError):
        modelfit.available_dbm(0.0)


def test_intercept_of_a_memoryless_cubic():
    # y = x - x^3 / 3 has its input intercept at amplitude sqrt(4/3 * 3) = 2 V
    tones = modelfit.tone_frequencies(3.8e9, 4.2e9)
    time = np.linspace(0, 5e-9, 20001)
    amplitude = 0.05
    x = amplitude * (np.cos(2 * np.pi * tones["first"] * time) + np.cos(2 * np.pi * tones["second"] * time))
    y = x - x ** 3 / 3
    phasors = {name: modelfit.phasor(time, y, frequency, 0, 5e-9) for name, frequency in tones.items()}
    intercept = modelfit.intercept_dbm(0.0, (phasors["first"], phasors["second"]), (phasors["low"], phasors["high"]))
    expected = 20 * np.log10(2.0 / amplitude)
    assert intercept == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("products", [(0.01, 0.02), (0.02, 0.01)])
def test_intercept_takes_the_worse_product_in_either_order(products):
    assert modelfit.intercept_dbm(-30.0, (1.0, 1.0), products) == pytest.approx(-30 + 10 * np.log10(50), abs=1e-9)


def test_intercept_with_a_missing_product_fails():
    with pytest.raises(modelfit.FitError):
        modelfit.intercept_dbm(-30.0, (1.0, 1.0), (0.0, 0.01))


def test_admittance_without_a_series_branch_stays_physical():
    # a capacitance that rises a little over the band has no series branch to fit
    omega = 2 * np.pi * FREQUENCY
    measured = 1 / 46.0 + 1j * omega * 0.3e-12 * (1 + 0.02 * FREQUENCY / 10e9)
    params, error = modelfit.fit_admittance(FREQUENCY, measured)
    assert error < 0.01
    assert all(np.isfinite(value) and value > 0 for value in params.values())
