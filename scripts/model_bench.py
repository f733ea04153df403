#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model to block runs at one corner and compares it with the whole circuit."""

import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

import modelfit
from wrdata import WrdataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
MODEL = ROOT / "model" / "maglessbalun.va"
COPIED = [ROOT / "benches" / name for name in ("harness.inc", "live_bias.inc", "live_op.inc")]

# starting guesses of the bias, refined by the bias block run
NOMINAL_BIAS = {"icg": 108e-6, "ild": 58e-6, "iota": 20e-6, "iserv": 20e-6, "vb2": 0.92, "rvb2": 80e3}
PORTS = ("icg", "ild", "iota", "iserv")

# tones 400 MHz apart about 4 GHz, -30 dBm available each; 5 ns holds whole cycles of all four
TONES = modelfit.tone_frequencies(3.8e9, 4.2e9)
TONE_EMF = np.sqrt(8 * 50 * 1e-6)
WINDOW = {"start": 2e-9, "stop": 7e-9, "step": 4e-12, "saved": 1.98e-9}
TONE_VALUES = {"emf": TONE_EMF, "first": TONES["first"], "second": TONES["second"], **WINDOW}
MIDBAND = 4e9
BAND = (3.1e9, 4.8e9)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no such (vector|plot)|is not available", re.IGNORECASE)


class BenchError(Exception):
    pass


def kit_osdi():
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(folder.glob("*.osdi"))
    if not files:
        raise BenchError(f"no compiled device models in {folder}")
    return files


def prepare(run, header, netlist):
    """The run folder: decks, the compiled model, the top cell without its includes, and ngspice's set-up."""
    osdi = run / "maglessbalun.osdi"
    result = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed:\n{result.stdout}{result.stderr}")

    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {path}" for path in kit_osdi() + [osdi]]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")

    (run / "setup.inc").write_text(f".include {header}\n.include {netlist}\n"
                                   f".include {ROOT / 'cells' / 'mixer_load.spice'}\n")
    top = [line for line in (ROOT / "cells" / "maglessbalun.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    (run / "top.spice").write_text("\n".join(top) + "\n")
    for path in list(DECKS.iterdir()) + COPIED:
        shutil.copy(path, run / path.name)


def write_values(run, values):
    lines = [f".param {name}={value:.9g}" for name, value in values.items()]
    (run / "values.inc").write_text("\n".join(lines) + "\n")


def read_scalars(log, names):
    """Values that a deck printed as 'name = number'."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{log.name}: no value printed for {', '.join(missing)}")
    return found


def simulate(run, deck, names=()):
    log = run / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck, "-o", log.name], cwd=run, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck} failed (exit {result.returncode}): {'; '.join(errors[:5]) or result.stderr[-500:]}")
    return read_scalars(log, names) if names else {}


def complex_columns(path, names):
    """A wrdata file of real and imaginary parts, as complex vectors."""
    frequency, columns = read_wrdata(path, [f"{name}_{part}" for name in names for part in ("re", "im")])
    return frequency, {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}


def bias_point(run, vdd):
    """Bias block at the core's port voltages, which the core gives at the nominal bias."""
    write_values(run, {**NOMINAL_BIAS, **TONE_VALUES})
    ports = simulate(run, "core_op.sp", [f"v_{port}" for port in PORTS])
    write_values(run, ports)
    bias = simulate(run, "bias.sp", ["idd_bias", *PORTS, "vb2", "rvb2"])
    for port in PORTS:
        if not 0.3 * NOMINAL_BIAS[port] < bias[port] < 3 * NOMINAL_BIAS[port]:
            raise BenchError(f"bias block gives {port} = {bias[port]:.3g} A, the bias is not alive")
    if not 0 < bias["vb2"] < vdd:
        raise BenchError(f"vb2 = {bias['vb2']:.3g} V lies outside the supply")
    return bias


def fit_core(run, bias):
    """The core block runs and the model's parameters fitted to them."""
    write_values(run, {**{name: bias[name] for name in NOMINAL_BIAS}, **TONE_VALUES})
    point = simulate(run, "core.sp", ["idd_core", "v_rfin", "v_outp", "v_outn"])

    frequency, forward = complex_columns(run / "forward.dat", ("hp", "hn", "yin", "share"))
    frequency_p, outp = complex_columns(run / "outp.dat", ("z",))
    frequency_n, outn = complex_columns(run / "outn.dat", ("z",))
    noise_frequency, noise = read_wrdata(run / "noise.dat", ("inoise",))
    for other in (frequency_p, frequency_n, noise_frequency):
        if not np.array_equal(other, frequency):
            raise BenchError("the block runs have different frequencies")

    # the bias currents flow from vdd in both runs, so they are counted once
    idd = point["idd_core"] + bias["idd_bias"] - sum(bias[port] for port in PORTS)
    params = {"idd": idd, "vin": point["v_rfin"]}
    errors = {}

    admittance, errors["input"] = modelfit.fit_admittance(frequency, forward["yin"])
    params.update(admittance)

    loads = {}
    for path, gain, impedance, level in (("p", forward["hp"], outp["z"], point["v_outp"]),
                                          ("n", forward["hn"], outn["z"], point["v_outn"])):
        load, errors[f"out{path}"] = modelfit.fit_output(frequency, impedance)
        response, errors[f"path{path}"] = modelfit.fit_path(frequency, gain / impedance)
        params.update({f"g{path}": response["g"], f"tau{path}": response["tau"], f"tz{path}": response["tz"],
                       f"r{path}": load["r"], f"c{path}": load["c"], f"drop{path}": bias["vdd"] - level})
        loads[path] = load

    # noise at the rfin pin, from the input-referred noise at the port and the port's share
    density = (noise["inoise"] * np.abs(forward["share"])) ** 2
    shape, errors["noise"] = modelfit.fit_noise(frequency, density)
    params.update(shape)
    in_band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    block_nf = float(np.max(modelfit.noise_figure_db(noise["inoise"][in_band])))

    # cubic of each output load, from the two tones
    tones = two_tone_phasors(run / "tones.dat")
    for path in ("p", "n"):
        impedance = {name: modelfit.output_impedance(loads[path], TONES[name]) for name in ("low", "high")}
        params[f"k3{path}"] = modelfit.fit_cubic(
            (tones[f"out{path}"]["first"], tones[f"out{path}"]["second"]),
            (tones[f"out{path}"]["low"], tones[f"out{path}"]["high"]),
            impedance["low"], impedance["high"])
    block_iip3 = differential_intercept(tones)
    return params, errors, {"block_nf_max_db": block_nf, "block_iip3_dbm": block_iip3}


def two_tone_phasors(path):
    time, waves = read_wrdata(path, ("rfin", "outp", "outn"))
    waves["diff"] = waves["outp"] - waves["outn"]
    period = WINDOW["stop"] - WINDOW["start"]
    return {node: {name: modelfit.phasor(time, wave, frequency, WINDOW["start"], period)
                   for name, frequency in TONES.items()}
            for node, wave in waves.items()}


def differential_intercept(tones):
    diff = tones["diff"]
    return modelfit.intercept_dbm(modelfit.available_dbm(TONE_EMF), (diff["first"], diff["second"]),
                                  (diff["low"], diff["high"]))


def write_params(run, params, corner, netlist):
    """The deck's model card, and the same card under the corner's name for use outside the bench."""
    cards = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    (run / "params.inc").write_text(f".model lna maglessbalun {cards}\n")
    with open(netlist) as lines:
        view = "extracted" if any("extracted" in next(lines, "") for _ in range(3)) else "schematic"
    (run / f"maglessbalun_{corner}.inc").write_text(
        f"* maglessbalun model card for corner {corner}, fitted by scripts/model_bench.py to block runs "
        f"of the {view} core\n.model maglessbalun_{corner} maglessbalun {cards}\n")


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    # a numerical warning in a fit is a failed fit, and its text must not reach signoff as a figure
    warnings.simplefilter("error", RuntimeWarning)
    try:
        prepare(run, header, netlist)
        bias = bias_point(run, vdd)
        bias["vdd"] = vdd
        params, errors, block = fit_core(run, bias)
        write_params(run, params, corner, netlist)
        whole = simulate(run, "whole.sp", ["circuit_gain_db"])
        write_values(run, TONE_VALUES)
        model = simulate(run, "model.sp", ["model_gain_db"])
        noise_frequency, noise = read_wrdata(run / "model_noise.dat", ("inoise",))
        model_nf = float(np.max(modelfit.noise_figure_db(noise["inoise"])))
        iip3 = differential_intercept(two_tone_phasors(run / "model_tones.dat"))
    except (BenchError, modelfit.FitError, WrdataError, OSError, RuntimeWarning) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, error in errors.items():
        print(f"fit_error_{name}_pct = {100 * error:.3f}")
    print(f"circuit_gain_db = {whole['circuit_gain_db']:.4f}")
    print(f"model_gain_db = {model['model_gain_db']:.4f}")
    print(f"gain_error_db = {model['model_gain_db'] - whole['circuit_gain_db']:.4f}")
    print(f"block_nf_max_db = {block['block_nf_max_db']:.4f}")
    print(f"model_nf_max_db = {model_nf:.4f}")
    print(f"block_iip3_dbm = {block['block_iip3_dbm']:.3f}")
    print(f"iip3_dbm = {iip3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
