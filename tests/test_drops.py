import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import drops  # noqa: E402

CASES = ROOT / "tests" / "cases" / "drops"
CORE = "xdut.xcore"


def run_case(tmp_path, name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(CASES / name, tmp_path / name)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return drops.simulate(tmp_path, tmp_path / name)


@pytest.fixture
def known_raw(tmp_path):
    """The operating point that ngspice writes for known.sp, as text."""
    return run_case(tmp_path, "known.sp")


def value_lines(text):
    """The line numbers of the values after the Values: line."""
    lines = text.splitlines()
    start = lines.index("Values:") + 1
    return lines, [n for n in range(start, len(lines)) if lines[n].strip()]


def garbled(text):
    # the third value, v(xdut.xcore.vdd__far), with letters O for its zeros
    lines, values = value_lines(text)
    lines[values[2]] = lines[values[2]].replace("0", "O")
    return "\n".join(lines) + "\n"


def truncated(text):
    # the last two values cut off, as a write that stopped early leaves it
    lines, values = value_lines(text)
    return "\n".join(lines[:values[-2]]) + "\n"


def piece_values(pairs):
    return {"v(vdd)": 1.2, **{f"v({CORE}.{name})": value for name, value in pairs}}


# known answer

def test_known_net(tmp_path):
    values = drops.read_op(run_case(tmp_path, "known.sp"))
    assert drops.supply_ma(values) == pytest.approx(6.0, rel=1e-6)

    piece, drop = drops.worst_drop(values, CORE, "vdd", "vdd", 1)
    assert piece == f"{CORE}.vdd__far"
    assert drop == pytest.approx(0.090, abs=1e-6)

    piece, drop = drops.worst_drop(values, CORE, "vss", "0", -1)
    assert piece == f"{CORE}.vss__far"
    assert drop == pytest.approx(0.042, abs=1e-6)


def test_known_raw_file(known_raw):
    values = drops.read_op(known_raw)
    assert len(values) == 7
    assert values[f"v({CORE}.vss__near)"] == pytest.approx(0.018)
    assert values["i(vdd)"] == pytest.approx(-6e-3)


# worst piece

@pytest.mark.parametrize("pairs", [
    [("vdd__a", 1.18), ("vdd__b", 1.15)],
    [("vdd__b", 1.15), ("vdd__a", 1.18)],
])
def test_worst_of_two_in_either_order(pairs):
    piece, drop = drops.worst_drop(piece_values(pairs), CORE, "vdd", "vdd", 1)
    assert piece == f"{CORE}.vdd__b"
    assert drop == pytest.approx(0.05)


@pytest.mark.parametrize("pairs", [
    [("vss__a", 0.004), ("vss__b", -0.007)],
    [("vss__b", -0.007), ("vss__a", 0.004)],
])
def test_return_piece_below_its_port_counts_negative(pairs):
    piece, drop = drops.worst_drop(piece_values(pairs), CORE, "vss", "0", -1)
    assert piece == f"{CORE}.vss__b"
    assert drop == pytest.approx(-0.007)


@pytest.mark.parametrize("pairs", [
    [("vdd__a", 1.198), ("vdd__b", 1.209)],
    [("vdd__b", 1.209), ("vdd__a", 1.198)],
])
def test_supply_piece_above_its_port_counts_negative(pairs):
    piece, drop = drops.worst_drop(piece_values(pairs), CORE, "vdd", "vdd", 1)
    assert piece == f"{CORE}.vdd__b"
    assert drop == pytest.approx(-0.009)


@pytest.mark.parametrize("pairs", [
    [("vss__a", 0.007), ("vss__b", -0.004)],
    [("vss__b", -0.004), ("vss__a", 0.007)],
])
def test_larger_drop_outweighs_a_smaller_reversed_one(pairs):
    piece, drop = drops.worst_drop(piece_values(pairs), CORE, "vss", "0", -1)
    assert piece == f"{CORE}.vss__a"
    assert drop == pytest.approx(0.007)


def test_other_nets_and_levels_are_not_pieces():
    values = piece_values([("vdd__a", 1.19), ("vddx__b", 0.2), ("xload.vdd__c", 0.1)])
    values["v(xdut.xbias.vdd__d)"] = 0.0
    piece, drop = drops.worst_drop(values, CORE, "vdd", "vdd", 1)
    assert piece == f"{CORE}.vdd__a"
    assert drop == pytest.approx(0.01)


# missing or garbled input

def test_no_piece_fails(tmp_path):
    values = drops.read_op(run_case(tmp_path, "no_pieces.sp"))
    with pytest.raises(drops.DropsError, match="no piece"):
        drops.worst_drop(values, CORE, "vdd", "vdd", 1)


def test_missing_port_fails():
    values = piece_values([("vdd__a", 1.19)])
    del values["v(vdd)"]
    with pytest.raises(drops.DropsError):
        drops.worst_drop(values, CORE, "vdd", "vdd", 1)


@pytest.mark.parametrize("spoil", [garbled, truncated])
def test_unreadable_operating_point_fails(known_raw, spoil):
    with pytest.raises(drops.DropsError):
        drops.read_op(spoil(known_raw))


def test_deck_text_is_no_operating_point():
    with pytest.raises(drops.DropsError):
        drops.read_op((CASES / "failing.sp").read_text())


def test_empty_operating_point_fails():
    with pytest.raises(drops.DropsError):
        drops.read_op("")


def test_extra_value_fails(known_raw):
    text = known_raw + "\t1.000000000000000e+00\n"
    with pytest.raises(drops.DropsError, match="values"):
        drops.read_op(text)


def test_value_that_is_not_a_number_fails(known_raw):
    lines, values = value_lines(known_raw)
    lines[values[3]] = "\tnan"
    text = "\n".join(lines) + "\n"
    with pytest.raises(drops.DropsError, match="nan"):
        drops.read_op(text)


@pytest.mark.parametrize("amps", [-0.2e-3, 0.0, 6e-3])
def test_dead_or_reversed_supply_fails(amps):
    with pytest.raises(drops.DropsError):
        drops.supply_ma({"i(vdd)": amps})


def test_missing_supply_current_fails():
    with pytest.raises(drops.DropsError):
        drops.supply_ma({"v(vdd)": 1.2})


@pytest.mark.parametrize("name", ["failing.sp", "silent.sp"])
def test_failed_simulation_fails(tmp_path, name):
    with pytest.raises(drops.DropsError):
        run_case(tmp_path, name)


def test_incomplete_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert drops.main() == 1


def test_deck_holds_no_schematic_copy_of_the_core(tmp_path):
    deck = drops.write_deck(tmp_path, "header.spice", "cells.spice").read_text()
    top = (tmp_path / "top.spice").read_text()
    assert ".include cells.spice" in deck
    assert deck.index("live_bias.inc") < deck.index("live_op.inc") < deck.index(".control")
    assert "maglessbalun.spice" not in deck
    assert ".include" not in top.lower()
    assert ".subckt maglessbalun" in top
