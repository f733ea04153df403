import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import antenna  # noqa: E402

CASES = ROOT / "tests" / "cases" / "antenna"
SCRIPT = ROOT / "layout" / "antenna.py"
MAKE_LAYOUT = CASES / "make_layout.py"


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env)


def gate(tmp_path, length_um, *options):
    layout = tmp_path / "gate.gds"
    subprocess.run([sys.executable, str(MAKE_LAYOUT), str(layout), str(length_um), *options],
                   check=True, capture_output=True)
    return layout


def rule_line(out, rule):
    return next(line for line in out.splitlines() if line.split()[:1] == [rule])


# written reports

@pytest.mark.parametrize("name", ["violations.lyrdb", "violations_swapped.lyrdb"])
def test_violations_counted_in_either_order(name):
    report = antenna.read_report(CASES / name, "core")
    found = {violation.rule: violation for violation in antenna.violations(report)}
    assert sorted(found) == ["Ant.b_Metal1", "Ant.c"]
    assert len(found["Ant.b_Metal1"].markers) == 3
    assert len(found["Ant.c"].markers) == 1
    assert found["Ant.b_Metal1"].ratio == pytest.approx(312.25)
    assert found["Ant.b_Metal1"].limit == pytest.approx(200.0)
    assert found["Ant.c"].ratio is None and found["Ant.c"].limit == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["violations.lyrdb", "violations_swapped.lyrdb"])
def test_violations_fail_the_check(name, capsys):
    assert antenna.check_report(CASES / name) == 1
    out = capsys.readouterr().out
    assert rule_line(out, "Ant.b_Metal1").startswith("Ant.b_Metal1     3 markers, ratio 312.2 against 200, at ")
    assert rule_line(out, "Ant.c").startswith("Ant.c            1 marker, at ")
    assert rule_line(out, "Ant.e_Metal1") == "Ant.e_Metal1     0 markers"
    lines = out.strip().splitlines()
    assert len(lines) == len(antenna.RULES) + 1
    assert lines[-1] == "ANTENNA FAIL: 4 markers of 2 rules (Ant.c Ant.b_Metal1)"


def test_marker_in_a_placed_cell_is_moved_to_the_top():
    # (1, 2)-(3, 4) in stage, placed at r90 with (100, -50)
    report = antenna.read_report(CASES / "violations.lyrdb")
    marker = next(marker for marker in report.markers["Ant.b_Metal1"] if marker.cell == "stage")
    assert marker.box == pytest.approx((96.0, -49.0, 98.0, -47.0))
    assert marker.center == pytest.approx((97.0, -48.0))


def test_clean_report_passes(capsys):
    assert antenna.check_report(CASES / "clean.lyrdb", "core") == 0
    out = capsys.readouterr().out
    assert out.count(" 0 markers\n") == len(antenna.RULES) == 31
    assert out.strip().splitlines()[-1] == "ANTENNA PASS: no marker of 31 rules in core"


def test_report_of_another_cell_fails():
    assert antenna.check_report(CASES / "clean.lyrdb", "lna_core") == 2


@pytest.mark.parametrize("name, reason", [
    ("missing.lyrdb", "no report at"),
    ("garbled.lyrdb", "can't read the polygon"),
    ("truncated.lyrdb", "can't read report"),
    ("undeclared.lyrdb", "which the report does not declare"),
    ("rules_missing.lyrdb", "the report lacks the rules Ant.h Ant.i"),
    ("unknown_rule.lyrdb", "rules this check does not know: Ant.j"),
])
def test_unreadable_report_fails(name, reason, capsys):
    assert antenna.check_report(CASES / name) == 2
    out = capsys.readouterr().out
    assert out.startswith("ANTENNA ERROR") and reason in out
    assert "ANTENNA PASS" not in out


def test_empty_report_fails(tmp_path, capsys):
    empty = tmp_path / "empty.lyrdb"
    empty.write_text("")
    assert antenna.check_report(empty) == 2
    assert "is empty" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    found = run(tmp_path / "none.gds", "gate", tmp_path / "run")
    assert found.returncode == 2
    assert "ANTENNA ERROR: no layout" in found.stdout


def test_missing_kit_fails(tmp_path):
    found = run(gate(tmp_path, 300), "gate", tmp_path / "run",
                env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert found.returncode == 2
    assert "no antenna deck" in found.stdout


# the kit's deck, one KLayout run each of about 4 s; a missing kit fails them

@pytest.fixture
def deck():
    if "PDK_ROOT" not in os.environ or not (pathlib.Path(os.environ["PDK_ROOT"]) / antenna.DECK).is_file():
        pytest.fail("the kit's antenna deck is not installed")
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not installed")


def test_deck_flags_a_long_line(deck, tmp_path):
    # 300 um of line on a 0.5 um2 gate: 300 against 200, at every cumulative step from Metal1 up
    found = run(gate(tmp_path, 300), "gate", tmp_path / "run")
    assert found.returncode == 1, found.stdout
    for metal in antenna.METALS:
        assert rule_line(found.stdout, f"Ant.b_{metal}").endswith("1 marker, ratio 300 against 200, at (1.000, 0.500) um")
    assert found.stdout.strip().splitlines()[-1].startswith("ANTENNA FAIL: 7 markers of 7 rules")


def test_deck_passes_a_short_line(deck, tmp_path):
    # 150 um: 150 against 200
    found = run(gate(tmp_path, 150), "gate", tmp_path / "run")
    assert found.returncode == 0, found.stdout
    assert "ANTENNA PASS: no marker of 31 rules in gate" in found.stdout


def test_deck_passes_the_long_line_with_a_diode(deck, tmp_path):
    # 0.45 um square, 0.2025 um2: the deck counts a diode above 0.16 um2, and 300 is then under 20000
    found = run(gate(tmp_path, 300, "--diode", "0.45"), "gate", tmp_path / "run")
    assert found.returncode == 0, found.stdout
    assert "ANTENNA PASS: no marker of 31 rules in gate" in found.stdout


def test_deck_flags_a_diode_under_its_least_size(deck, tmp_path):
    # 0.35 um square, 0.1225 um2: too small to count, and too small for Ant.g
    found = run(gate(tmp_path, 300, "--diode", "0.35"), "gate", tmp_path / "run")
    assert found.returncode == 1, found.stdout
    assert rule_line(found.stdout, "Ant.b_Metal1").startswith("Ant.b_Metal1     1 marker, ratio 300 against 200")
    assert rule_line(found.stdout, "Ant.g").startswith("Ant.g            1 marker, at ")


def test_deck_crash_is_not_read_as_its_stale_report(deck, tmp_path):
    # a clean report from an earlier run stays behind; the deck then fails on a missing cell
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    shutil.copy(CASES / "clean.lyrdb", run_dir / "gate_nocell_antenna.lyrdb")
    found = run(gate(tmp_path, 150), "nocell", run_dir)
    assert found.returncode == 2, found.stdout
    assert "ANTENNA ERROR: the deck exited" in found.stdout
