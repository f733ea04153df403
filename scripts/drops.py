#!/usr/bin/env python3
"""Supply drops in the wiring of the extracted core, from the whole LNA's operating point."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = "xdut.xcore"

# each supply net of the core, its pin in the deck, and the sign that makes a
# drop along the supply current positive
PORTS = {"vdd": ("vdd", 1), "vss": ("0", -1)}

# a dead bias leaves the core next to no current, while a live core on resistive
# wiring can draw well under the schematic's 8 to 13 mA; the live-point check of
# the row benches judges the rest
LEAST_IDD_MA = 1.0

ERROR_LINE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no such (vector|plot)"
                        r"|is not available|transient op", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DropsError(Exception):
    pass


def write_deck(run, header, netlist):
    """The whole LNA as the ac bench runs it, with its operating point written out."""
    # the top cell goes in without its includes, so the extracted lna_core and
    # bias_gm of signoff's netlist are the only definitions of those cells
    run = Path(run)
    top = [line for line in (ROOT / "cells" / "maglessbalun.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    (run / "top.spice").write_text("\n".join(top) + "\n")

    lines = [
        "maglessbalun supply drops in the core's wiring",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'mixer_load.spice'}",
        ".include top.spice",
        f".include {ROOT / 'benches' / 'harness.inc'}",
        "xdut vdd 0 rfin outp outn maglessbalun",
        "vsrc src 0 dc 0 ac 1",
        f".include {ROOT / 'benches' / 'live_bias.inc'}",
        # the row benches' own check that this is the point the supply ramp reaches
        f".include {ROOT / 'benches' / 'live_op.inc'}",
        "",
        ".control",
        "op",
        "let idd_ma = -i(vdd)*1000",
        "print idd_ma",
        "set filetype=ascii",
        "write op.raw",
        ".endc",
        ".end",
    ]
    deck = run / "drops.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def write_spiceinit(run):
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise DropsError(f"no compiled device models in {folder}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (Path(run) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(run, deck):
    """Run a deck in its folder and return the text of the operating point it wrote."""
    # an operating point that ngspice could only reach by its transient fallback
    # may be the dead state of the bias, so the fallback fails the run
    run = Path(run)
    log = run / (Path(deck).stem + ".log")
    raw = run / "op.raw"
    raw.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(deck), "-o", log.name], cwd=run, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:5]) or (text + result.stderr)[-500:]
        raise DropsError(f"{Path(deck).name} failed (exit {result.returncode}): {detail}")
    if not raw.is_file():
        raise DropsError(f"{Path(deck).name} wrote no operating point")
    return raw.read_text(errors="replace")


def read_op(text):
    """Node voltages and branch currents of an ASCII raw file holding one operating point."""
    lines = text.splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise DropsError("the operating point is not an ASCII raw file") from None
    if points != 1:
        raise DropsError(f"the operating point holds {points} points, not one")

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3 or words[0] != str(len(names)):
            raise DropsError(f"can't read the variable line {line.strip()!r}")
        names.append(words[1].lower())

    # the first value shares its line with the point's index
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise DropsError(f"expected {count} values after the point's index, found {len(words) - 1}")
    values = {}
    for name, word in zip(names, words[1:]):
        if not re.fullmatch(NUMBER, word):
            raise DropsError(f"can't read the value {word!r} of {name}")
        values[name] = float(word)
    return values


def voltage(values, node):
    if node == "0":
        return 0.0
    try:
        return values[f"v({node.lower()})"]
    except KeyError:
        raise DropsError(f"no node {node} in the operating point") from None


def worst_drop(values, scope, net, port, sense):
    """The piece of a net whose voltage lies furthest from its port, and that drop in volts.

    A drop is counted along the supply current: the port less the piece for a supply
    (sense 1), the piece less the port for a return (sense -1), so a piece on the wrong
    side of its port comes out negative.
    """
    prefix = f"v({scope}.{net}__".lower()
    level = voltage(values, port)
    drops = {name[2:-1]: sense * (level - value) for name, value in values.items() if name.startswith(prefix)}
    if not drops:
        raise DropsError(f"no piece of {net} under {scope} in the operating point")
    piece = max(drops, key=lambda name: abs(drops[name]))
    return piece, drops[piece]


def supply_ma(values, source="vdd"):
    try:
        current = -1000 * values[f"i({source})"]
    except KeyError:
        raise DropsError(f"no current of {source} in the operating point") from None
    if not current > LEAST_IDD_MA:
        raise DropsError(f"supply current {current:.3f} mA, under {LEAST_IDD_MA} mA: the bias is not alive")
    return current


def main():
    try:
        run = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"drops: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        write_spiceinit(run)
        values = read_op(simulate(run, write_deck(run, header, netlist)))
        idd = supply_ma(values)
        worst = {net: worst_drop(values, CORE, net, port, sense) for net, (port, sense) in PORTS.items()}
    except (DropsError, OSError) as error:
        print(f"drops: {error}", file=sys.stderr)
        return 1

    print(f"idd_ma = {idd:.4f}")
    for net, (piece, drop) in worst.items():
        print(f"worst {net} piece: {piece}")
        print(f"drop_{net}_mv = {1000 * drop:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
