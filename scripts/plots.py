#!/usr/bin/env python3
"""Datasheet curves of the LNA from the sweep bench."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from wrdata import WrdataError as SweepError, read_wrdata

CONFIG = "signoff/maglessbalun.toml"
AC_COLUMNS = ("gain_db", "s11_db", "imbalance_db", "phase_deg")


def run_sweep(corner, schematic=False):
    command = ["signoff", "sim", CONFIG, "sweep", "--corner", corner, "--samples", "0"] + ["--schematic"] * schematic
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "sweep_points" not in result.stdout:
        raise SweepError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    folder = Path("build/signoff/maglessbalun.sim.sweep/spec/sweep") / corner
    frequency, ac = read_wrdata(folder / "sweep_ac.dat", AC_COLUMNS)
    noise_frequency, noise = read_wrdata(folder / "sweep_noise.dat", ("nf_db",))
    if not np.array_equal(frequency, noise_frequency):
        raise SweepError("the ac and noise sweeps have different frequencies")
    return frequency, {**ac, **noise}


def plot(curves, output, view):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(5, 1, figsize=(5.5, 10.0), sharex=True)
    panels = (("gain_db", (13,), "rfin to OUTP - OUTN (dB)"), ("s11_db", (-9,), "S11 (dB)"),
              ("nf_db", (4.5,), "noise figure (dB)"), ("imbalance_db", (-1, 1), "imbalance (dB)"),
              ("phase_deg", (170, 190), "phase OUTP to OUTN (deg)"))
    for corner, (frequency, values) in curves.items():
        gigahertz = frequency / 1e9
        for axis, (name, _, _) in zip(axes, panels):
            axis.plot(gigahertz, values[name], label=corner)

    for axis, (_, limits, label) in zip(axes, panels):
        axis.axvspan(3.1, 4.8, color="0.92")
        for limit in limits:
            axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("frequency (GHz)")
    axes[0].set_title(f"maglessbalun, {view}, sweep bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold"])
    parser.add_argument("--schematic", action="store_true", help="the schematic core instead of the extracted one")
    parser.add_argument("--output")
    arguments = parser.parse_args(argv)
    view = "schematic" if arguments.schematic else "extracted core"
    output = arguments.output or f"doc/plots/band_{'schematic' if arguments.schematic else 'extracted'}.png"
    try:
        curves = {corner: run_sweep(corner, arguments.schematic) for corner in arguments.corners}
    except SweepError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    plot(curves, output, view)
    arguments.output = output
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
