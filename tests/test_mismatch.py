import csv
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"
LIMITS = CASES / "limits.toml"

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "scripts" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def run(tmp_path, ac="ac.csv", noise="noise.csv", samples=3):
    out = tmp_path / "doc"
    code = mismatch.main([
        "--limits", str(LIMITS), "--samples", str(samples), "--out", str(out),
        "--values", f"ac={CASES / ac}", "--values", f"noise={CASES / noise}",
    ])
    return code, out


def summaries(ac, noise, samples=3, corner="tt"):
    limits = mismatch.load_limits(LIMITS, mismatch.FIGURES, corner)
    records = mismatch.read_values(CASES / ac) + mismatch.read_values(CASES / noise)
    return mismatch.collect(records, limits, corner, samples)


# limits from the toml

def test_limits_of_binding_rows_at_tt():
    limits = mismatch.load_limits(LIMITS, mismatch.FIGURES, "tt")
    assert (limits["ac.gain_min_db"].low, limits["ac.gain_min_db"].high) == (13, None)
    assert (limits["ac.s11_max_db"].low, limits["ac.s11_max_db"].high) == (None, -9)
    assert (limits["ac.imbalance_db"].low, limits["ac.imbalance_db"].high) == (-1, 1)
    assert (limits["ac.phase_deg"].low, limits["ac.phase_deg"].high) == (170, 190)
    # the stretch row at 3 dB gates nothing
    assert (limits["noise.nf_max_db"].low, limits["noise.nf_max_db"].high) == (None, 4.5)


def test_limits_take_the_tighter_row_at_its_corner():
    limits = mismatch.load_limits(LIMITS, mismatch.FIGURES, "ss_hot")
    assert (limits["ac.imbalance_db"].low, limits["ac.imbalance_db"].high) == (-0.5, 0.5)
    assert limits["noise.nf_max_db"].high == 4.5


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="not found"):
        mismatch.load_limits(tmp_path / "absent.toml", mismatch.FIGURES, "tt")


def test_limits_without_the_figure_fail():
    with pytest.raises(mismatch.MismatchError, match="ac.gain_db"):
        mismatch.load_limits(LIMITS, ["ac.gain_db"], "tt")


# known answers, with the worst value on the first sample and then on the last

@pytest.mark.parametrize("ac, noise, worst_index", [
    ("ac.csv", "noise.csv", 1),
    ("ac_swapped.csv", "noise_swapped.csv", 3),
])
def test_worst_follows_the_value(ac, noise, worst_index):
    result = summaries(ac, noise)
    expected = {
        "ac.gain_min_db": 12.5,
        "ac.s11_max_db": -8.5,
        "ac.imbalance_db": -1.25,
        "ac.phase_deg": 189.0,
        "noise.nf_max_db": 5.0,
    }
    for figure, value in expected.items():
        assert result[figure].worst() == (worst_index, value), figure
    for figure in ["ac.gain_min_db", "ac.s11_max_db", "ac.imbalance_db", "noise.nf_max_db"]:
        assert result[figure].misses() == [worst_index], figure
    assert result["ac.phase_deg"].misses() == []


def test_two_sided_worst_on_the_high_side():
    limits = mismatch.load_limits(LIMITS, ["ac.imbalance_db"], "tt")
    for values in ([0.95, -0.3], [-0.3, 0.95]):
        records = [("mismatch_ac_imbalance_db", f"tt sample {index}", value, "schematic")
                   for index, value in enumerate(values, start=1)]
        summary = mismatch.collect(records, limits, "tt", 2)["ac.imbalance_db"]
        assert summary.worst()[1] == 0.95
        assert summary.misses() == []


def test_mean_and_sample_deviation():
    result = summaries("ac.csv", "noise.csv")
    assert result["noise.nf_max_db"].mean() == pytest.approx(4.0, abs=1e-12)
    assert result["noise.nf_max_db"].std() == pytest.approx(1.0, abs=1e-12)
    assert result["ac.gain_min_db"].mean() == pytest.approx(40 / 3, abs=1e-12)
    assert result["ac.gain_min_db"].std() == pytest.approx(0.7637626158, abs=1e-9)
    assert result["ac.imbalance_db"].mean() == pytest.approx(0.1, abs=1e-12)


def test_record_is_written(tmp_path):
    code, out = run(tmp_path)
    assert code == 0
    with (out / "mismatch_tt.csv").open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 15
    nf = [row for row in rows if row["figure"] == "noise.nf_max_db"]
    assert [(row["sample"], row["value"], row["status"]) for row in nf] == [
        ("1", "5", "miss"), ("2", "4", "meets"), ("3", "3", "meets")]
    assert nf[0]["max"] == "4.5" and nf[0]["min"] == ""
    assert {row["netlist"] for row in rows} == {"schematic"}
    imbalance = [row for row in rows if row["figure"] == "ac.imbalance_db"]
    assert [row["status"] for row in imbalance] == ["miss", "meets", "meets"]
    assert (imbalance[0]["min"], imbalance[0]["max"]) == ("-1", "1")

    summary = (out / "mismatch_tt.md").read_text()
    assert "| ac.imbalance_db | -1 to 1 dB | -1.250 | 1 | 0.100 |" in summary
    assert "| noise.nf_max_db | at most 4.5 dB | 5.000 | 1 | 4.000 | 1 | 1 |" in summary
    assert "| ac.phase_deg | 170 to 190 deg | 189.000 | 1 |" in summary
    assert "| none |" in summary
    assert "run on the schematic at tt" in summary


# missing or garbled input

@pytest.mark.parametrize("noise, message", [
    ("absent.csv", "not found"),
    ("noise_no_value_column.csv", "no column value"),
    ("noise_no_netlist_column.csv", "no column netlist"),
    ("noise_garbled_value.csv", "'4.O' is not a number"),
    ("noise_nan_value.csv", "'nan' is not finite"),
    ("noise_short_line.csv", "too few fields"),
    ("noise_duplicate.csv", "sample 2 is given twice"),
])
def test_bad_input_fails_without_a_record(tmp_path, capsys, noise, message):
    code, out = run(tmp_path, noise=noise)
    assert code == 1
    assert message in capsys.readouterr().err
    assert not (out / "mismatch_tt.csv").exists()


@pytest.mark.parametrize("noise, failure", [
    ("noise_header_only.csv", "no sample was measured"),
    ("noise_nominal_only.csv", "no sample was measured"),
    ("noise_other_corner.csv", "no sample was measured"),
    ("noise_short.csv", "samples 2 are missing"),
])
def test_missing_samples_are_recorded_and_fail(tmp_path, capsys, noise, failure):
    code, out = run(tmp_path, noise=noise)
    assert code == 1
    assert f"noise.nf_max_db not measured, {failure}" in capsys.readouterr().err
    record = (out / "mismatch_tt.csv").read_text()
    assert f"not measured: {failure}" in record
    assert "ac.gain_min_db,tt,1,12.5" in record
    assert failure in (out / "mismatch_tt.md").read_text()


def test_values_need_both_benches(tmp_path, capsys):
    code = mismatch.main(["--limits", str(LIMITS), "--samples", "3", "--out", str(tmp_path),
                          "--values", f"ac={CASES / 'ac.csv'}"])
    assert code == 1
    assert "--values needs" in capsys.readouterr().err


def test_no_samples_requested_fails(tmp_path, capsys):
    code, _ = run(tmp_path, samples=0)
    assert code == 1
    assert "at least one sample" in capsys.readouterr().err


# configuration that makes signoff list every sample

def test_configuration_rows(tmp_path):
    limits = mismatch.load_limits(LIMITS, mismatch.FIGURES, "tt")
    path = tmp_path / "mismatch_tt.toml"
    mismatch.write_config(path, "signoff/maglessbalun.toml", limits, "tt", 20)
    with path.open("rb") as handle:
        configuration = tomllib.load(handle)
    assert configuration["include"] == "signoff/maglessbalun.toml"
    rows = {row["name"]: row for row in configuration["spec"]}
    assert set(rows) == {mismatch.mismatch_row(figure) for figure in mismatch.FIGURES}
    imbalance = rows["mismatch_ac_imbalance_db"]
    assert (imbalance["figure"], imbalance["min"], imbalance["max"]) == ("ac.imbalance_db", -1, 1)
    assert imbalance["samples"] == 20 and imbalance["corners"] == ["tt"]
    nf = rows["mismatch_noise_nf_max_db"]
    assert nf["max"] == 4.5 and "min" not in nf
