"""Fingers of an extracted netlist merged back into the schematic's instances."""
import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import regroup  # noqa: E402

CASES = ROOT / "tests" / "cases" / "regroup"
SCHEMATIC = CASES / "top.spice"
EXTRACTED = CASES / "top_extracted.spice"


def devices(text):
    found = {}
    for line in text:
        words = line.split()
        if words and words[0][0] in "xX" and regroup.MOS.fullmatch(words[5] if len(words) > 5 else ""):
            params = {key: regroup.number(value) for key, value in (word.split("=") for word in words[6:])}
            found[words[0]] = (words[1:5], params)
    return found


def run(tmp_path, extracted, schematic=SCHEMATIC):
    path = tmp_path / "extracted.spice"
    path.write_text(extracted)
    return regroup.regroup(str(path), str(schematic))


def test_split_device_regrouped():
    text, instances, fingers = regroup.regroup(str(EXTRACTED), str(SCHEMATIC))
    nets, params = devices(text)["xs_xm1"]
    assert nets == ["out", "xs_g", "in", "vss"]
    assert params["w"] == pytest.approx(6e-6)
    assert params["ng"] == 3
    assert params["rfmode"] == 1 and params["pre_layout"] == 0
    # X2 is drawn with in as its drain, so its source side belongs to out
    assert params["ad"] == pytest.approx(4.1e-12)
    assert params["as"] == pytest.approx(4.0e-12)
    assert params["pd"] == pytest.approx(22.4e-6)
    assert params["ps"] == pytest.approx(22.0e-6)
    assert (instances, fingers) == (3, 8)


def test_single_finger_comb_stays_split():
    text, *_ = regroup.regroup(str(EXTRACTED), str(SCHEMATIC))
    comb = {name: device for name, device in devices(text).items() if device[0][0] in ("rep", "vss") and device[0][1] == "bias"}
    assert sorted(comb) == ["X1", "X3", "X6", "X9"]
    assert all("ng" not in params for _, params in comb.values())


def test_shared_nets_dealt_out():
    found = devices(regroup.regroup(str(EXTRACTED), str(SCHEMATIC))[0])
    assert found["xp1"][0] == found["xp2"][0] == ["bias", "bias", "vdd", "vdd"]
    assert (found["xp1"][1]["ng"], found["xp2"][1]["ng"]) == (2, 3)
    assert found["xp1"][1]["w"] == pytest.approx(4e-6)
    assert found["xp2"][1]["w"] == pytest.approx(6e-6)
    assert found["xp2"][1]["ad"] == pytest.approx(1.5e-12)
    assert found["xp2"][1]["as"] == pytest.approx(1.8e-12)


def test_other_lines_kept():
    text, *_ = regroup.regroup(str(EXTRACTED), str(SCHEMATIC))
    original = EXTRACTED.read_text().splitlines()
    kept = [line for line in original if not regroup.MOS.search(line) or "vdd vdd vdd vdd" in line]
    assert [line for line in text if line in kept] == kept
    assert sum(line.startswith("Cw") for line in text) == 3


def test_script_writes_output(tmp_path):
    out = tmp_path / "deep" / "top.spice"
    found = subprocess.run([sys.executable, str(ROOT / "scripts" / "regroup.py"), str(EXTRACTED), str(SCHEMATIC), str(out)],
                           capture_output=True, text=True)
    assert found.returncode == 0, found.stdout
    assert "xs_xm1 out xs_g in vss sg13_lv_nmos" in out.read_text()


@pytest.mark.parametrize("change", [
    ("X5 out xs_g in vss sg13_lv_nmos ad=1.5p pd=8u as=1.6p ps=8.2u w=2u l=0.13u pre_layout=0 rfmode=1\n", ""),
    ("X5 out xs_g in vss sg13_lv_nmos ad=1.5p pd=8u as=1.6p ps=8.2u w=2u", "X5 out xs_g in vss sg13_lv_nmos ad=1.5p pd=8u as=1.6p ps=8.2u w=2.5u"),
    ("X11 bias bias vdd vdd", "X11 bias bias vss vdd"),
    ("X12 vdd vdd vdd vdd", "X12 bias bias vdd vdd"),
    ("X9 rep bias vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.3p ps=2.2u w=2u l=0.13u pre_layout=0\n", ""),
    ("X0 out xs_g in vss sg13_lv_nmos ad=1.2p pd=7u as=1.1p ps=6.6u w=2u l=0.13u pre_layout=0 rfmode=1",
     "X0 out xs_g in vss sg13_lv_nmos ad=1.2p pd=7u as=1.1p ps=6.6u w=2u l=0.13u pre_layout=0"),
], ids=["missing_finger", "wrong_width", "wrong_net", "finger_over", "comb_short", "wrong_rfmode"])
def test_mismatch_fails(tmp_path, change):
    text = EXTRACTED.read_text()
    assert change[0] in text
    with pytest.raises(regroup.NetlistError):
        run(tmp_path, text.replace(change[0], change[1]))


@pytest.mark.parametrize("garbled", [
    "X3 vss bias rep vss sg13_lv_nmos ad=0.3p pd w=2u l=0.13u",
    "X3 vss bias rep vss sg13_lv_nmos ad=0.3p pd=2.2x ps=2.4u as=0.4p w=2u l=0.13u",
    "X3 vss bias vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.4p ps=2.4u w=2u l=0.13u",
    "M3 vss bias rep vss sg13_lv_nmos w=2u l=0.13u",
    "Cw0 in out",
])
def test_garbled_line_fails(tmp_path, garbled):
    text = EXTRACTED.read_text().splitlines()
    text[5] = garbled
    with pytest.raises(regroup.NetlistError):
        run(tmp_path, "\n".join(text))


def test_regrouped_netlist_refused(tmp_path):
    text, *_ = regroup.regroup(str(EXTRACTED), str(SCHEMATIC))
    with pytest.raises(regroup.NetlistError, match="more than one finger"):
        run(tmp_path, "\n".join(text))


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(regroup.NetlistError, match="no .subckt"):
        run(tmp_path, EXTRACTED.read_text().replace(".subckt top", ".subckt other"))


def test_missing_files_fail(tmp_path):
    out = tmp_path / "out.spice"
    out.write_text("stale\n")
    script = str(ROOT / "scripts" / "regroup.py")
    for arguments in ([str(tmp_path / "none.spice"), str(SCHEMATIC)], [str(EXTRACTED), str(tmp_path / "none.spice")]):
        found = subprocess.run([sys.executable, script, *arguments, str(out)], capture_output=True, text=True)
        assert found.returncode != 0 and "REGROUP ERROR" in found.stdout
        assert not out.exists()
    include = tmp_path / "top.spice"
    include.write_text(SCHEMATIC.read_text())
    with pytest.raises(regroup.NetlistError, match="can't read"):
        regroup.regroup(str(EXTRACTED), str(include))


def split(devices, seed):
    """An extraction of the flattened schematic, one device a finger, shuffled, every third finger turned round."""
    lines, draw = [], random.Random(seed)
    for device in devices:
        if not regroup.MOS.fullmatch(device.model):
            continue
        ng = int(device.value("ng", 1))
        drain, gate, source, bulk = device.nets
        rfmode = " rfmode=1" if device.value("rfmode", 0) else ""
        for _ in range(ng):
            lines.append([drain, gate, source, bulk, device.model, device.value("w") / ng * 1e6, device.value("l") * 1e6, rfmode])
    draw.shuffle(lines)
    text = []
    for number, (drain, gate, source, bulk, model, width, length, rfmode) in enumerate(lines):
        if number % 3 == 0:
            drain, source = source, drain
        text.append(f"X{number} {drain} {gate} {source} {bulk} {model} ad=1p pd=4u as=2p ps=6u w={width:.4g}u l={length:.4g}u pre_layout=0{rfmode}")
    return text


def test_lna_core_schematic_round_trip(tmp_path):
    schematic = ROOT / "cells" / "lna_core.spice"
    ports, flat = regroup.flatten(regroup.read_schematic(schematic), "lna_core")
    body = split(flat, seed=7)
    text = ["* lna_core, extracted by Magic", f".subckt lna_core {' '.join(ports)}", *body,
            "X9999 vdd vdd vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.13u pre_layout=0",
            "Cw0 outp vdd 1e-15", ".ends lna_core"]
    found = devices(run(tmp_path, "\n".join(text), schematic)[0])
    merged = {name: device for name, device in found.items() if name.startswith("x")}
    wanted = {device.name: device for device in flat if regroup.MOS.fullmatch(device.model) and device.value("ng", 1) > 1}
    assert sorted(merged) == sorted(wanted)
    assert {f"xcs_xm2_{n}" for n in range(1, 9)} | {"xcg_xm1", "xcs_xm2c", "xcs_xm2c_2"} <= set(merged)
    for name, (nets, params) in merged.items():
        assert nets == wanted[name].nets
        assert params["ng"] == wanted[name].value("ng")
        assert params["w"] == pytest.approx(wanted[name].value("w"), rel=1e-3)
        assert params["ad"] + params["as"] == pytest.approx(3e-12 * params["ng"])
    assert merged["xcg_xm1"][1]["ng"] == 12 and merged["xcg_xm1"][1]["rfmode"] == 1
    replica = [name for name, (nets, _) in found.items() if sorted(nets[:3]) == ["loopb", "vss", "xrep_cas"]]
    assert len(replica) == 24
    assert len(found) == len(body) + 1 - sum(int(device.value("ng")) - 1 for device in wanted.values())
