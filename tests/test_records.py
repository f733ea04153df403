import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import modelfit
import records

CASES = Path(__file__).resolve().parent / "cases" / "records"
NAMES = records.model_parameters()
THERMAL = 4 * modelfit.BOLTZMANN * modelfit.REFERENCE_KELVIN * 50


def test_card_values():
    card = records.read_card(CASES / "params" / "tt.inc", "tt", NAMES)
    assert card.name == "maglessbalun_tt"
    assert set(card.values) == set(NAMES)
    assert card.values["gp"] == 0.0180411
    assert card.values["k3n"] == -0.0906409
    assert card.origin == "fitted by scripts/model_bench.py to block runs of the extracted core"


@pytest.mark.parametrize("name, message", [
    ("missing.inc", "model card missing"),
    ("no_model.inc", "expected one .model line"),
    ("two_models.inc", "expected one .model line"),
    ("continued.inc", "expected one .model line"),
    ("other_corner.inc", "is not maglessbalun_tt"),
    ("other_model.inc", "not a .model line of maglessbalun"),
    ("bad_number.inc", "gp=0.018O411 is not a plain number"),
    ("suffix.inc", "gp=18m is not a plain number"),
    ("no_equals.inc", "'gp' is not name=value"),
    ("missing_parameter.inc", "missing parameters ['k3n']"),
    ("unknown_parameter.inc", "unknown parameters ['gain']"),
    ("given_twice.inc", "gp is given twice"),
    ("no_comment.inc", "no comment line"),
])
def test_bad_card_fails(name, message):
    with pytest.raises(records.RecordError) as error:
        records.read_card(CASES / "cards" / name, "tt", NAMES)
    assert name in str(error.value)
    assert message in str(error.value)


def test_header_values():
    header = records.read_header(CASES / "runs" / "tt" / "header.spice", "tt")
    assert (header.vdd, header.temperature) == (1.2, 27.0)


@pytest.mark.parametrize("name, message", [
    ("missing.spice", "corner header missing"),
    ("empty.spice", "not the header of corner tt"),
    ("other_corner.spice", "not the header of corner tt"),
    ("no_vdd.spice", "found 0 and 1"),
    ("no_temp.spice", "found 1 and 0"),
    ("two_supplies.spice", "found 2 and 1"),
])
def test_bad_header_fails(name, message):
    with pytest.raises(records.RecordError) as error:
        records.read_header(CASES / "headers" / name, "tt")
    assert name in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("missing", ["params", "runs"])
def test_missing_input_stops_before_any_record(tmp_path, capsys, missing):
    folders = {"params": CASES / "params", "runs": CASES / "runs"}
    folders[missing] = tmp_path / "nothing"
    status = records.main(["--corners", "tt", "--params", str(folders["params"]), "--runs", str(folders["runs"]),
                           "--records", str(tmp_path / "records"), "--plots", str(tmp_path / "plots"),
                           "--work", str(tmp_path / "work")])
    assert status == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "records").exists() and not (tmp_path / "plots").exists()


# band sweep
def test_band_figures():
    rfin = np.array([1, 1, 1, 1, 1], dtype=complex)
    outp = np.array([2, 2, 1, np.exp(-1j * np.radians(170)), np.exp(1j * np.radians(170))])
    outn = np.array([-2, -1, -2, 1, 1], dtype=complex)
    current = np.array([-1 / 150, -1 / 150, -3 / 50, -1 / 100, 1 / 150], dtype=complex)
    noise = np.sqrt(np.array([0, 1, 3, 9, 0.5]) * THERMAL)
    figures = records.band_figures(rfin, outp, outn, current, noise)

    assert figures["gain_db"][:3] == pytest.approx(20 * np.log10([4, 3, 3]))
    assert figures["s11_db"] == pytest.approx(20 * np.log10([0.5, 0.5, 0.5, 1 / 3, 2]))
    assert figures["nf_db"] == pytest.approx(10 * np.log10([1, 2, 4, 10, 1.5]))
    assert figures["imbalance_db"][:3] == pytest.approx([0, 20 * np.log10(2), -20 * np.log10(2)])
    assert figures["phase_deg"] == pytest.approx([180, 180, 180, 190, 170])


@pytest.mark.parametrize("values", [[9, 5, 4, 6, 9], [9, 6, 4, 5, 9]])
def test_worst_in_band_either_edge(values):
    frequency = np.array([3.0e9, 3.1e9, 4.0e9, 4.8e9, 5.0e9])
    assert records.worst_in_band(frequency, np.array(values, dtype=float)) == 6


def test_no_band_point_fails():
    with pytest.raises(records.RecordError):
        records.worst_in_band(np.array([1e9, 2e9]), np.array([1.0, 2.0]))
    with pytest.raises(records.RecordError):
        records.value_at(np.array([3.9e9, 4.1e9]), np.array([1.0, 2.0]), 4e9)


# S-parameters of a unilateral three-port: port 1 is 150 ohm, port 2 is 50 ohm with
# 0.08 S from port 1, port 3 is 100 ohm with -0.03 S from port 1
KNOWN_NETWORK = ["r1 a 0 150", "r2 b 0 50", "g2 0 b a 0 0.08", "r3 c 0 100", "g3 0 c a 0 -0.03"]
KNOWN_S = np.array([[0.5, 0, 0], [3.0, 0, 0], [-1.5, 0, 1 / 3]])


def test_scattering_arithmetic():
    drives = [[0.75, 1.5, -0.75], [0, 0.5, 0], [0, 0, 2 / 3]]
    voltages = [[np.full(2, value) for value in drive] for drive in drives]
    s = records.scattering(voltages)
    assert s.shape == (2, 3, 3)
    assert s[0] == pytest.approx(KNOWN_S)
    assert records.scattering([[2 * np.ones(1) * value for value in drive] for drive in drives], emf=2)[0] == \
        pytest.approx(KNOWN_S)


def test_sparameter_deck_on_known_network(tmp_path):
    deck = records.sparameter_deck("known three-port", KNOWN_NETWORK, ("a", "b", "c"))
    frequency, s = records.run_sparameters(tmp_path, deck, ("a", "b", "c"))
    assert len(frequency) == records.SWEEP["points"]
    assert np.abs(s - KNOWN_S).max() < 1e-4


def analytic_s(values, frequency):
    """S of the model's small-signal three-port, from its parameters."""
    admittance = np.zeros((len(frequency), 3, 3), dtype=complex)
    admittance[:, 0, 0] = modelfit.admittance(values, frequency)
    for port, path in ((1, "p"), (2, "n")):
        response = {"g": values[f"g{path}"], "tz": values[f"tz{path}"], "tau": values[f"tau{path}"]}
        admittance[:, port, 0] = -modelfit.path_response(response, frequency)
        load = {"r": values[f"r{path}"], "c": values[f"c{path}"]}
        admittance[:, port, port] = 1 / modelfit.output_impedance(load, frequency)
    unit = np.eye(3)
    scaled = records.REFERENCE * admittance
    return np.linalg.solve((unit + scaled).transpose(0, 2, 1), (unit - scaled).transpose(0, 2, 1)).transpose(0, 2, 1)


def test_model_sparameters_against_its_parameters(tmp_path):
    card = records.read_card(CASES / "params" / "tt.inc", "tt", NAMES)
    header = records.read_header(CASES / "runs" / "tt" / "header.spice", "tt")
    folder = records.run_folder(tmp_path, "tt", records.prepare(tmp_path))
    deck = records.sparameter_deck("model", records.device_lines(header, card) + ["vdd vdd 0 {vdd}"], records.PORTS)
    frequency, s = records.run_sparameters(folder, deck, records.PORTS)
    expected = analytic_s(card.values, frequency)
    assert np.abs(s - expected).max() < 1e-4
    assert abs(s[0, 1, 0]) > 0.5 and abs(s[0, 2, 0]) > 0.5


@pytest.mark.parametrize("corner", records.CORNERS)
def test_touchstone_record_against_its_card(corner):
    import skrf

    card = records.read_card(ROOT / "model" / "params" / f"{corner}.inc", corner, NAMES)
    path = ROOT / "records" / f"maglessbalun_{corner}.s3p"
    assert path.read_text().splitlines()[0] == f"!{records.generated_line(card)}"
    network = skrf.Network(str(path))
    assert network.nports == 3 and np.all(network.z0 == 50)
    expected = analytic_s(card.values, network.f)
    assert np.abs(network.s[:, 1:, 0] - expected[:, 1:, 0]).max() < 1e-4
    assert np.abs(network.s - expected).max() < 1e-4


def read_record(path):
    lines = path.read_text().splitlines()
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return lines[0], rows


@pytest.mark.parametrize("corner", records.CORNERS)
def test_band_record_agrees_with_touchstone(corner):
    import skrf

    card = records.read_card(ROOT / "model" / "params" / f"{corner}.inc", corner, NAMES)
    first, rows = read_record(ROOT / "records" / f"band_{corner}.csv")
    assert first == f"# {records.generated_line(card)}"
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    assert len(frequency) >= 96 and frequency[0] == 0.5e9 and frequency[-1] == 10e9
    network = skrf.Network(str(ROOT / "records" / f"maglessbalun_{corner}.s3p"))
    assert network.f == pytest.approx(frequency)
    s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    assert [float(row["s11_db"]) for row in rows] == pytest.approx(s11_db, abs=1e-3)


# two tones
def test_tone_levels():
    assert records.tone_emf(-30) == pytest.approx(0.02)
    for level in records.LEVELS_DBM:
        assert modelfit.available_dbm(records.tone_emf(level)) == pytest.approx(level)


@pytest.mark.parametrize("spacing, period", [(10e6, 200e-9), (50e6, 40e-9), (400e6, 5e-9)])
def test_tone_plan(spacing, period):
    tones, common, step = records.tone_plan(spacing)
    assert (tones["first"], tones["second"]) == (4e9 - spacing / 2, 4e9 + spacing / 2)
    assert (tones["low"], tones["high"]) == (4e9 - 1.5 * spacing, 4e9 + 1.5 * spacing)
    assert common == pytest.approx(period)
    for frequency in tones.values():
        assert frequency * common == pytest.approx(round(frequency * common), abs=1e-6)
    assert step <= 1 / (40 * tones["high"])
    assert common / step == pytest.approx(round(common / step))


@pytest.mark.parametrize("low, high, fundamental, product, ratio", [
    (4e-4, 1e-4, 0.1, 4e-4, 250),
    (1e-4, 4e-4, 0.08, 4e-4, 200),
])
def test_two_tone_figures_take_the_worse_side(low, high, fundamental, product, ratio):
    tones, period, step = records.tone_plan(400e6)
    time = np.arange(0, records.SETTLING + period + step, step)
    amplitudes = {"first": 0.1, "second": 0.08, "low": low, "high": high}
    wave = 0.3 + sum(amplitude * np.cos(2 * np.pi * tones[name] * time + index)
                     for index, (name, amplitude) in enumerate(amplitudes.items()))
    figures = records.two_tone_figures(time, wave, tones, records.SETTLING, period, -30)
    assert figures["iip3_dbm"] == pytest.approx(-30 + 10 * math.log10(ratio), abs=1e-3)
    assert figures["fundamental_dbv"] == pytest.approx(20 * math.log10(fundamental), abs=1e-3)
    assert figures["im3_dbv"] == pytest.approx(20 * math.log10(product), abs=1e-3)


def test_two_tone_points():
    points = records.two_tone_points()
    assert len(points) == len(set(points))
    assert {(spacing, -30) for spacing in (10, 20, 50, 100, 200, 400)} <= set(points)
    levels = [level for spacing, level in points if spacing == 400]
    assert min(levels) == -40 and max(levels) == -15 and len(levels) >= 6


@pytest.mark.parametrize("corner", records.CORNERS)
def test_two_tone_record(corner):
    card = records.read_card(ROOT / "model" / "params" / f"{corner}.inc", corner, NAMES)
    first, rows = read_record(ROOT / "records" / f"two_tone_{corner}.csv")
    assert first == f"# {records.generated_line(card)}"
    assert {(int(row["spacing_mhz"]), int(row["level_dbm"])) for row in rows} == set(records.two_tone_points())
    for row in rows:
        level, iip3 = float(row["level_dbm"]), float(row["iip3_dbm"])
        assert iip3 == pytest.approx(level + (float(row["fundamental_dbv"]) - float(row["im3_dbv"])) / 2, abs=2e-3)


@pytest.mark.parametrize("name", ["model_band.png", "model_two_tone.png"])
def test_plots_say_where_they_come_from(name):
    data = (ROOT / "doc" / "plots" / name).read_bytes()
    assert len(data) < 60_000
    assert b"generated by scripts/records.py from model/params/tt.inc" in data
