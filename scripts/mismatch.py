#!/usr/bin/env python3
"""Mismatch record of the ac and noise figures at one corner."""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FIGURES = [
    "ac.gain_min_db",
    "ac.s11_max_db",
    "ac.imbalance_db",
    "ac.phase_deg",
    "noise.nf_max_db",
]
REQUIRED_COLUMNS = ("row", "where", "value", "netlist")
SAMPLE_WHERE = re.compile(r"^(?P<corner>\S+) sample (?P<index>\d+)$")


class MismatchError(Exception):
    pass


@dataclass
class Limit:
    figure: str
    rows: list
    low: float | None
    high: float | None
    unit: str

    def margin(self, value):
        """Distance inside the nearer limit, negative outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"at least {self.low:g}{unit}"
        return f"at most {self.high:g}{unit}"


@dataclass
class Summary:
    figure: str
    limit: Limit
    samples: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)
    failure: str = ""

    @property
    def measured(self):
        return bool(self.samples) and not self.failure

    def values(self):
        return np.array([self.samples[index] for index in sorted(self.samples)])

    def worst(self):
        # first sample wins a tie, so the pick does not depend on file order
        ordered = sorted(self.samples.items())
        return min(ordered, key=lambda item: self.limit.margin(item[1]))

    def mean(self):
        return float(np.mean(self.values()))

    def std(self):
        values = self.values()
        if len(values) < 2:
            return math.nan
        return float(np.std(values, ddof=1))

    def misses(self):
        return [index for index, value in sorted(self.samples.items())
                if self.limit.margin(value) < 0]


def mismatch_row(figure):
    return "mismatch_" + figure.replace(".", "_")


def load_limits(path, figures, corner):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"limits file {path} not found")
    with path.open("rb") as handle:
        try:
            specification = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MismatchError(f"{path}: {error}") from error

    limits = {}
    for figure in figures:
        low = high = None
        rows = []
        unit = ""
        for spec in specification.get("spec", []):
            if spec.get("figure") != figure or spec.get("stretch", False):
                continue
            if corner not in spec.get("corners", [corner]):
                continue
            rows.append(spec["name"])
            unit = spec.get("unit", unit)
            if "min" in spec:
                low = spec["min"] if low is None else max(low, spec["min"])
            if "max" in spec:
                high = spec["max"] if high is None else min(high, spec["max"])
        if not rows or (low is None and high is None):
            raise MismatchError(f"{path}: no binding row with a limit judges {figure} at {corner}")
        limits[figure] = Limit(figure, rows, low, high, unit)
    return limits


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"values file {path} not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in REQUIRED_COLUMNS if column not in header]
        if missing:
            raise MismatchError(f"{path}: no column {', '.join(missing)} in header {header}")
        records = []
        for line, record in enumerate(reader, start=2):
            if any(record.get(column) is None for column in REQUIRED_COLUMNS):
                raise MismatchError(f"{path} line {line}: too few fields")
            text = record["value"].strip()
            try:
                value = float(text)
            except ValueError:
                raise MismatchError(f"{path} line {line}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise MismatchError(f"{path} line {line}: value {text!r} is not finite")
            records.append((record["row"].strip(), record["where"].strip(), value,
                            record["netlist"].strip()))
    return records


def collect(records, limits, corner, samples, reasons=None):
    """Per-figure samples of the mismatch rows at one corner."""
    reasons = reasons or {}
    summaries = {}
    for figure, limit in limits.items():
        summary = Summary(figure, limit)
        row = mismatch_row(figure)
        for name, where, value, netlist in records:
            if name != row:
                continue
            match = SAMPLE_WHERE.match(where)
            if not match or match["corner"] != corner:
                continue
            index = int(match["index"])
            if index in summary.samples:
                raise MismatchError(f"{figure}: sample {index} is given twice")
            summary.samples[index] = value
            summary.netlists.add(netlist)
        expected = set(range(1, samples + 1))
        if not summary.samples:
            summary.failure = reasons.get(figure) or "no sample was measured"
        elif set(summary.samples) != expected:
            absent = sorted(expected - set(summary.samples))
            summary.failure = f"samples {format_list(absent)} are missing"
        summaries[figure] = summary
    return summaries


def format_list(indices):
    return ", ".join(str(index) for index in indices)


def describe_misses(misses, count):
    if not misses:
        return "none"
    if len(misses) == count:
        return f"all {count}"
    return format_list(misses)


def number(value, style="g"):
    return "" if value is None or math.isnan(value) else format(value, style)


def write_csv(path, summaries, corner):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["figure", "corner", "sample", "value", "unit", "min", "max", "netlist",
                         "status"])
        for summary in summaries.values():
            limit = summary.limit
            bounds = [number(limit.low), number(limit.high)]
            if not summary.samples:
                writer.writerow([summary.figure, corner, "", "", limit.unit, *bounds, "",
                                 f"not measured: {summary.failure}"])
                continue
            netlist = "+".join(sorted(summary.netlists))
            for index, value in sorted(summary.samples.items()):
                status = "miss" if limit.margin(value) < 0 else "meets"
                writer.writerow([summary.figure, corner, index, f"{value:.7g}", limit.unit,
                                 *bounds, netlist, status])
            if summary.failure:
                writer.writerow([summary.figure, corner, "", "", limit.unit, *bounds, netlist,
                                 f"not measured: {summary.failure}"])


def write_markdown(path, summaries, corner, samples, command_lines):
    netlists = sorted(set().union(*(summary.netlists for summary in summaries.values())))
    source = " and ".join(netlists) if netlists else "no netlist, since nothing was measured,"
    lines = [
        f"# Mismatch at {corner}",
        "",
        f"The ac and noise benches were run on the {source} at {corner} with "
        f"{samples} fixed-seed mismatch samples. Each limit is that of the "
        "specification's binding row for the figure. The worst sample is the one "
        "with the least margin to its nearer limit, and the standard deviation "
        "is taken over the samples with n - 1.",
        "",
        "| Figure | Limit | Worst | Worst sample | Mean | Std | Samples missing the limit |",
        "|---|---|---|---|---|---|---|",
    ]
    for summary in summaries.values():
        if not summary.measured:
            lines.append(f"| {summary.figure} | {summary.limit.text()} | not measured "
                         f"| | | | {summary.failure} |")
            continue
        index, value = summary.worst()
        misses = summary.misses()
        lines.append(
            f"| {summary.figure} | {summary.limit.text()} | {value:.3f} | {index} "
            f"| {summary.mean():.3f} | {number(summary.std(), '.3g')} "
            f"| {describe_misses(misses, len(summary.samples))} |")

    lines += ["", "## Samples", ""]
    lines.append("| Sample | " + " | ".join(summaries) + " |")
    lines.append("|---" * (len(summaries) + 1) + "|")
    indices = sorted(set().union(*(summary.samples for summary in summaries.values())))
    for index in indices:
        cells = []
        for summary in summaries.values():
            value = summary.samples.get(index)
            if value is None:
                cells.append("")
            else:
                cells.append(f"{value:.3f}" + (" (miss)" if summary.limit.margin(value) < 0 else ""))
        lines.append(f"| {index} | " + " | ".join(cells) + " |")

    lines += ["", "## Runs", "", "The record was made by these commands:", ""]
    lines += [f"    {command}" for command in command_lines]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def write_config(path, base, limits, corner, samples):
    # The locked ac and noise rows carry no sample count, so signoff judges
    # them on the nominal run alone and values.csv holds none of their samples.
    # A sampled row per figure, with the locked limits, makes it list them all.
    lines = [f'include = "{base}"', ""]
    for figure, limit in limits.items():
        lines += [
            "[[spec]]",
            f'name = "{mismatch_row(figure)}"',
            f'figure = "{figure}"',
        ]
        if limit.low is not None:
            lines.append(f"min = {limit.low!r}")
        if limit.high is not None:
            lines.append(f"max = {limit.high!r}")
        if limit.unit:
            lines.append(f'unit = "{limit.unit}"')
        lines += [
            f"samples = {samples}",
            f'corners = ["{corner}"]',
            f'reason = "mismatch record of {", ".join(limit.rows)} at {corner}"',
            "",
        ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def simulate(config, bench, corner, samples, started, figures):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    values = Path("build/signoff") / f"{Path(config).stem}.sim.{bench}" / "spec" / "values.csv"
    if not values.is_file() or values.stat().st_mtime < started:
        raise MismatchError(f"signoff sim {bench} left no fresh {values} (exit {result.returncode})")

    # signoff exits 1 on a missed limit as well as on a failed run, so the
    # record reads values.csv and keeps signoff's own words for a row it lost
    reasons = {}
    for figure in figures:
        prefix = f"row {mismatch_row(figure)}, not measured: "
        for line in result.stdout.splitlines():
            if line.startswith(prefix):
                reasons[figure] = line[len(prefix):].strip()
    return values, reasons, " ".join(command)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/maglessbalun.toml")
    parser.add_argument("--limits", default="signoff/maglessbalun.limits.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--out", default="doc", help="folder of the record")
    parser.add_argument("--values", action="append", default=[], metavar="BENCH=CSV",
                        help="read a values.csv that signoff left instead of simulating")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        if arguments.samples < 1:
            raise MismatchError("at least one sample is needed")
        limits = load_limits(arguments.limits, FIGURES, arguments.corner)
        benches = sorted({figure.split(".")[0] for figure in FIGURES})

        records, reasons, commands = [], {}, []
        if arguments.values:
            given = dict(item.split("=", 1) for item in arguments.values if "=" in item)
            if len(given) != len(arguments.values) or set(given) != set(benches):
                raise MismatchError(f"--values needs BENCH=CSV for exactly {', '.join(benches)}")
            for bench in benches:
                records += read_values(given[bench])
                commands.append(f"values read from {given[bench]}")
        else:
            config = Path("build/mismatch") / f"mismatch_{arguments.corner}.toml"
            write_config(config, arguments.config, limits, arguments.corner, arguments.samples)
            started = time.time() - 1
            for bench in benches:
                figures = [figure for figure in FIGURES if figure.startswith(bench + ".")]
                values, found, command = simulate(config, bench, arguments.corner,
                                                  arguments.samples, started, figures)
                records += read_values(values)
                reasons.update(found)
                commands.append(command)

        summaries = collect(records, limits, arguments.corner, arguments.samples, reasons)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        write_csv(out / f"mismatch_{arguments.corner}.csv", summaries, arguments.corner)
        write_markdown(out / f"mismatch_{arguments.corner}.md", summaries, arguments.corner,
                       arguments.samples, commands)
    except MismatchError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1

    failed = [summary for summary in summaries.values() if not summary.measured]
    for summary in summaries.values():
        if summary.measured:
            index, value = summary.worst()
            misses = summary.misses()
            print(f"{summary.figure}: worst {value:.3f} (sample {index}), "
                  f"{len(misses)} of {len(summary.samples)} miss {summary.limit.text()}")
    for summary in failed:
        print(f"mismatch: error: {summary.figure} not measured, {summary.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
