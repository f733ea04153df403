#!/usr/bin/env python3
"""Results tables of the datasheet, from signoff's values and the model's records."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_hot", "ss_cold", "ss_hot_bcs", "ff_cold")
BAND = (3.1e9, 4.8e9)
MIDBAND = 4e9

# row, label, format, what the model gives for it
ROWS = (
    ("nf", "Noise figure, worst in band (dB)", "{:.2f}", "nf_max"),
    ("gain", "Voltage gain, least in band (dB)", "{:.2f}", "gain_min"),
    ("s11", "S11, worst in band (dB)", "{:.2f}", "s11_max"),
    ("imbalance", "Imbalance at 4 GHz (dB)", "{:+.2f}", "imbalance"),
    ("phase", "Phase at 4 GHz (deg)", "{:.1f}", "phase"),
    ("psrr", "Supply rejection at 100 MHz, 20 samples (dB)", "{:.1f}", None),
    ("loop_pm", "Loop phase margin, the worse loop (deg)", "{:.1f}", None),
    ("power", "Supply power (mW)", "{:.2f}", None),
    ("function", "Gain of a 4 GHz tone after start-up (dB)", "{:.2f}", None),
    ("startup_time", "Start-up time (us)", "{:.1f}", None),
    ("startup_level", "Supply current after start-up, to nominal", "{:.3f}", None),
    ("imbalance_mismatch", "Imbalance at 4 GHz, 20 samples (dB)", "{:+.2f}", None),
    ("phase_mismatch", "Phase at 4 GHz, 20 samples (deg)", "{:.1f}", None),
    ("model_gain", "Model gain at 4 GHz less the transistors' (dB)", "{:+.2f}", None),
    ("iip3", "IIP3 at 4 GHz, 400 MHz spacing (dBm)", "{:.1f}", None),
    ("core_gain", "lna_core alone, gain at 4 GHz (dB)", "{:.2f}", None),
)
SAMPLED = ("psrr", "imbalance_mismatch", "phase_mismatch")


class DatasheetError(Exception):
    pass


def read_values(path):
    """signoff's values.csv: for each row, the values at each corner (several with mismatch samples)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where and value columns")
        for record in reader:
            corner = record["where"].split()[0] if record["where"] else ""
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
            if corner not in CORNERS or not math.isfinite(value):
                raise DatasheetError(f"{path}: {record['row']} at {record['where']!r} is not a corner's figure")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_band(path):
    """The model's band record: figures of the band and at 4 GHz."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    needed = ("frequency_hz", "gain_db", "s11_db", "nf_db", "imbalance_db", "phase_deg")
    with open(path, newline="") as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: needs the columns {', '.join(needed)}")
        try:
            records = [[float(record[name]) for name in needed] for record in reader]
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: a value is not a number") from None
    if len(records) < 2 or not np.all(np.isfinite(records)):
        raise DatasheetError(f"{path}: two rows of finite values at least are needed")
    table = dict(zip(needed, np.array(records).T))
    frequency = table["frequency_hz"]
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if np.count_nonzero(band) < 2 or not frequency[0] <= MIDBAND <= frequency[-1]:
        raise DatasheetError(f"{path}: does not cover the band")
    return {
        "nf_max": float(np.max(table["nf_db"][band])),
        "gain_min": float(np.min(table["gain_db"][band])),
        "s11_max": float(np.max(table["s11_db"][band])),
        "imbalance": float(np.interp(MIDBAND, frequency, table["imbalance_db"])),
        "phase": float(np.interp(MIDBAND, frequency, table["phase_deg"])),
    }


def cell(values, row, corner, form):
    found = values.get(row, {}).get(corner)
    if not found:
        return ""
    if len(found) == 1:
        return form.format(found[0])
    return f"{form.format(min(found))} to {form.format(max(found))}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def read_limits(paths):
    limits = {}
    for path in paths:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                limits[spec["name"]] = spec
    return limits


def results_table(limits, extracted, schematic, model):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 10 12 12 12 12 12", "",
             "   * - Row", "     - Limit", "     - From", *(f"     - {corner}" for corner in CORNERS)]
    for row, label, form, model_key in ROWS:
        if row not in limits:
            raise DatasheetError(f"no limit for row {row}")
        for view, values in (("extracted", extracted), ("schematic", schematic)):
            if row not in values:
                raise DatasheetError(f"the {view} run has no value of {row}")
        views = [("extracted", extracted), ("schematic", schematic)]
        if model_key:
            views.append(("model", {row: {corner: [model[corner][model_key]] for corner in model}}))
        for index, (view, values) in enumerate(views):
            first = index == 0
            lines.append(f"   * - {label if first else ''}")
            lines.append(f"     - {limit_text(limits[row]) if first else ''}")
            lines.append(f"     - {view}")
            lines.extend(f"     - {cell(values, row, corner, form)}" for corner in CORNERS)
    return lines


def mismatch_table(limits, extracted):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Mean", "     - Sigma", "     - Least", "     - Greatest",
             "     - Outside"]
    for row in SAMPLED:
        spec = limits[row]
        for corner in CORNERS:
            found = np.array(extracted.get(row, {}).get(corner, []))
            if len(found) < 2:
                raise DatasheetError(f"the extracted run has no mismatch set of {row} at {corner}")
            outside = np.count_nonzero((found < spec.get("min", -np.inf)) | (found > spec.get("max", np.inf)))
            lines += [f"   * - {row}", f"     - {corner}", f"     - {np.mean(found):.2f}",
                      f"     - {np.std(found, ddof=1):.2f}", f"     - {np.min(found):.2f}",
                      f"     - {np.max(found):.2f}", f"     - {outside} of {len(found)}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", nargs="+", required=True, help="values.csv of signoff run, each configuration")
    parser.add_argument("--schematic", nargs="+", required=True, help="values.csv of signoff sim --schematic")
    parser.add_argument("--records", default="records")
    parser.add_argument("--limits", nargs="+", default=["signoff/maglessbalun.limits.toml", "signoff/maglessbalun.toml",
                                                         "signoff/lna_core.limits.toml"])
    parser.add_argument("--results", default="doc/results.rst")
    parser.add_argument("--mismatch", default="doc/mismatch.rst")
    arguments = parser.parse_args(argv)
    try:
        extracted, schematic = {}, {}
        for path in arguments.extracted:
            extracted.update(read_values(path))
        for path in arguments.schematic:
            schematic.update(read_values(path))
        model = {corner: read_band(Path(arguments.records) / f"band_{corner}.csv") for corner in CORNERS}
        limits = read_limits(arguments.limits)
        table = results_table(limits, extracted, schematic, model)
        mismatch = mismatch_table(limits, extracted)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    note = (f".. generated by scripts/datasheet.py from {', '.join([*arguments.extracted, *arguments.schematic])}"
            f" and {arguments.records}/band_*.csv; do not edit")
    for path, lines in ((arguments.results, table), (arguments.mismatch, mismatch)):
        Path(path).write_text("\n".join(line.rstrip() for line in [note, "", *lines, ""]))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
