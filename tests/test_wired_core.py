"""The schematic-only lna_core must hold the drawn core's devices, and only add wire loads."""
import pathlib
import re

import pytest

CELLS = pathlib.Path(__file__).resolve().parent.parent / "cells"


def body(path):
    text = path.read_text()
    match = re.search(r"(?ims)^\.subckt\s+lna_core\b(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"{path}: no lna_core subcircuit")
    lines = [re.sub(r"\s*;.*", "", line).split() for line in match[1].splitlines()]
    return [words for words in lines if words and not words[0].startswith("*")]


def split(lines):
    wires = [words for words in lines if words[-2:-1] == ["cparasitic"] or "cparasitic" in words]
    return [words for words in lines if words not in wires], wires


def test_same_devices():
    drawn, drawn_wires = split(body(CELLS / "lna_core.spice"))
    wired, wires = split(body(CELLS / "lna_core_wired.spice"))
    assert not drawn_wires, "the drawn core's schematic holds wire loads, which lvs can't match"
    assert drawn == wired
    assert wires


def test_children_hold_no_wire_loads():
    for name in ("cg_stage", "cs_stage", "triode_load", "replica_loop"):
        assert "cparasitic" not in (CELLS / f"{name}.spice").read_text(), name


def test_wire_loads_reach_existing_nets():
    children = {"xcg": "cg_stage", "xcs": "cs_stage", "xload": "triode_load", "xrep": "replica_loop"}
    _, wires = split(body(CELLS / "lna_core_wired.spice"))
    for words in wires:
        node = words[1]
        if "." in node:
            instance, net = node.split(".", 1)
            text = (CELLS / f"{children[instance]}.spice").read_text()
            assert re.search(rf"(?m)^[xmrc]\S*\s.*\b{re.escape(net)}\b", text), node


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "lna_core.spice"
    path.write_text("* nothing here\n")
    with pytest.raises(ValueError):
        body(path)
