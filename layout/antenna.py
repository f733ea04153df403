"""Run the kit's antenna rules on a drawn cell and report what they find.

usage: antenna.py LAYOUT.gds CELL RUN_DIR

Exits 0 when the deck's report holds no marker, 1 when it holds one or more,
and 2 when the deck or its report can't be trusted.
"""
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DECK = pathlib.Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{kind}_{metal}" for metal in METALS for kind in "be"]
         + [f"Ant.{kind}_{via}" for via in VIAS for kind in "df"] + ["Ant.g", "Ant.h", "Ant.i"])

# the deck's cumulative ratio behind each Ant.b/e and Ant.d/f step
RATIO_TAGS = {"Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
              "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
              "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
              "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2"}

SHOWN_MARKERS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = rf"{NUMBER},{NUMBER}"
CONTOUR = rf"\({POINT}(?:;{POINT})*\)"
GEOMETRY = re.compile(rf"{CONTOUR}(?:[/|]{CONTOUR})*")
GEOMETRY_KINDS = {"polygon", "box", "edge", "edge-pair"}
VALUE = re.compile(r"(?:\[#(?P<tag>[^\]]+)\]\s*)?(?P<kind>[a-z-]+):\s*(?P<body>.*)", re.S)
TRANS = re.compile(rf"[rm]{NUMBER} \*{NUMBER} {POINT}")
LIMIT = re.compile(rf"[=:]\s*({NUMBER})\.?\s*$")


class AntennaError(Exception):
    pass


@dataclasses.dataclass
class Marker:
    cell: str
    box: tuple  # left, bottom, right, top in the top cell, um
    values: dict

    @property
    def center(self):
        return ((self.box[0] + self.box[2]) / 2, (self.box[1] + self.box[3]) / 2)


@dataclasses.dataclass
class Report:
    top: str
    descriptions: dict  # rule -> description, in the deck's order
    markers: dict  # rule -> markers, in the report's order


@dataclasses.dataclass
class Violation:
    rule: str
    markers: list
    ratio: float | None
    limit: float | None


def child(element, tag, where):
    found = element.find(tag)
    if found is None:
        raise AntennaError(f"{where} has no <{tag}>")
    return found


def text(element, tag, where):
    return (child(element, tag, where).text or "").strip()


def read_categories(element, prefix=""):
    names = {}
    for category in element.findall("category"):
        name = prefix + text(category, "name", "a category")
        if not name:
            raise AntennaError("a category has no name")
        names[name] = (category.findtext("description") or "").strip()
        nested = category.find("categories")
        if nested is not None:
            names.update(read_categories(nested, name + "."))
    return names


def read_cells(element):
    cells = {}
    for cell in element.findall("cell"):
        name = text(cell, "name", "a cell")
        variant = (cell.findtext("variant") or "").strip()
        key = f"{name}:{variant}" if variant else name
        references = []
        for reference in cell.iter("ref"):
            parent = text(reference, "parent", f"a reference of cell {key}")
            trans = text(reference, "trans", f"a reference of cell {key}")
            if not TRANS.fullmatch(trans):
                raise AntennaError(f"can't read the placement '{trans}' of cell {key}")
            references.append((parent, db.DCplxTrans.from_s(trans)))
        cells[key] = references
    return cells


def to_top(cells, cell, top):
    """The placement of cell in top, through the first reference at each level."""
    trans = db.DCplxTrans()
    for _ in range(len(cells) + 1):
        if cell == top:
            return trans
        if not cells.get(cell):
            raise AntennaError(f"cell {cell} is not placed in {top}")
        parent, placement = cells[cell][0]
        trans = placement * trans
        cell = parent
    raise AntennaError(f"the cells above {cell} form a loop")


def read_value(value):
    found = VALUE.fullmatch((value.text or "").strip())
    if found is None:
        raise AntennaError(f"can't read the value '{value.text}'")
    tag, kind, body = found.group("tag"), found.group("kind"), found.group("body").strip()
    if kind in GEOMETRY_KINDS:
        if not GEOMETRY.fullmatch(body):
            raise AntennaError(f"can't read the {kind} '{body}'")
        points = [db.DPoint(float(x), float(y)) for x, y in re.findall(rf"({NUMBER}),({NUMBER})", body)]
        return "geometry", tag, points
    if kind == "float":
        try:
            return "float", tag, float(body)
        except ValueError:
            raise AntennaError(f"can't read the number '{body}'") from None
    if kind == "text":
        return "text", tag, body
    raise AntennaError(f"unknown value kind '{kind}'")


def read_report(path, cell=None):
    """The rules and markers of a KLayout report database, markers placed in the top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AntennaError(f"no report at {path}")
    if path.stat().st_size == 0:
        raise AntennaError(f"report {path} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"can't read report {path}: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is not a report database")

    top = text(root, "top-cell", "the report")
    if cell is not None and top != cell:
        raise AntennaError(f"the report is of cell {top}, not {cell}")
    descriptions = read_categories(child(root, "categories", "the report"))
    cells = read_cells(child(root, "cells", "the report"))
    markers = {}

    for number, item in enumerate(child(root, "items", "the report").findall("item"), 1):
        where = f"marker {number}"
        rule = text(item, "category", where).strip("'")
        if rule not in descriptions:
            raise AntennaError(f"{where} is of rule '{rule}', which the report does not declare")
        cell_name = text(item, "cell", where)
        if cell_name not in cells:
            raise AntennaError(f"{where} is in cell '{cell_name}', which the report does not declare")
        trans = to_top(cells, cell_name, top)
        points, values = [], {}
        for value in child(item, "values", where).findall("value"):
            kind, tag, content = read_value(value)
            if kind == "geometry":
                points += [trans * point for point in content]
            elif kind == "float" and tag:
                values[tag] = content
        if not points:
            raise AntennaError(f"{where} ({rule}) has no shape")
        box = (min(p.x for p in points), min(p.y for p in points), max(p.x for p in points), max(p.y for p in points))
        markers.setdefault(rule, []).append(Marker(cell_name, box, values))

    return Report(top, descriptions, markers)


def violations(report):
    found = []
    for rule, description in report.descriptions.items():
        markers = report.markers.get(rule, [])
        if not markers:
            continue
        tag = RATIO_TAGS.get(rule.partition("_")[2])
        ratios = [marker.values[tag] for marker in markers if tag in marker.values]
        limit = LIMIT.search(description)
        found.append(Violation(rule, markers, max(ratios) if ratios else None,
                               float(limit.group(1)) if limit else None))
    return found


def show(rule, violation):
    if violation is None:
        return f"{rule:16s} 0 markers"
    count = len(violation.markers)
    line = f"{rule:16s} {count} marker{'s' if count != 1 else ''}"
    if violation.ratio is not None:
        line += f", ratio {violation.ratio:.4g}"
        if violation.limit is not None:
            line += f" against {violation.limit:g}"
    places = " ".join(f"({x:.3f}, {y:.3f})" for x, y in (m.center for m in violation.markers[:SHOWN_MARKERS]))
    more = " ..." if count > SHOWN_MARKERS else ""
    return f"{line}, at {places}{more} um"


def judge(report):
    """Prints every rule with its marker count and a summary line; returns the exit status."""
    unknown = [rule for rule in report.descriptions if rule not in RULES]
    if unknown:
        raise AntennaError(f"the report holds rules this check does not know: {' '.join(unknown)}")
    missing = [rule for rule in RULES if rule not in report.descriptions]
    if missing:
        raise AntennaError(f"the report lacks the rules {' '.join(missing)}")

    found = {violation.rule: violation for violation in violations(report)}
    for rule in RULES:
        print(show(rule, found.get(rule)))
    if found:
        markers = sum(len(violation.markers) for violation in found.values())
        rules = " ".join(rule for rule in RULES if rule in found)
        print(f"ANTENNA FAIL: {markers} markers of {len(found)} rules ({rules})")
        return 1
    print(f"ANTENNA PASS: no marker of {len(RULES)} rules in {report.top}")
    return 0


def check_report(path, cell=None):
    try:
        return judge(read_report(path, cell))
    except AntennaError as error:
        print(f"ANTENNA ERROR: {error}")
        return 2


def run_deck(layout, cell, run_dir):
    """Runs the kit's antenna deck on one thread; returns its report and whether it saw violations."""
    if not layout.is_file():
        raise AntennaError(f"no layout at {layout}")
    if "PDK_ROOT" not in os.environ:
        raise AntennaError("PDK_ROOT is not set")
    deck = pathlib.Path(os.environ["PDK_ROOT"]) / DECK
    if not deck.is_file():
        raise AntennaError(f"no antenna deck at {deck}")
    if shutil.which("klayout") is None:
        raise AntennaError("klayout is not installed")

    # a report left by an earlier run must never stand in for this one
    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / f"{layout.stem}_{cell}_antenna.lyrdb"
    report.unlink(missing_ok=True)

    # --density_thr sets the thread count of every deck, not only density's
    command = [sys.executable, str(deck), f"--path={layout}", f"--topcell={cell}", "--antenna_only",
               f"--run_dir={run_dir}", "--mp=1", "--density_thr=1"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "deck.out").write_text(output)

    # the deck exits 1 both on violations and on a crash, so its verdict line tells them apart
    passed = "Check Passed" in output
    failed = "Violations were detected" in output
    if "Traceback" in output or (result.returncode, passed, failed) not in ((0, True, False), (1, False, True)):
        tail = "\n".join(output.strip().splitlines()[-8:])
        raise AntennaError(f"the deck exited {result.returncode} without a verdict (see {run_dir / 'deck.out'}):\n{tail}")
    return report, failed


def main(argv):
    if len(argv) != 4:
        print("usage: antenna.py LAYOUT.gds CELL RUN_DIR", file=sys.stderr)
        return 2
    layout, cell, run_dir = pathlib.Path(argv[1]).resolve(), argv[2], pathlib.Path(argv[3]).resolve()
    try:
        report_path, deck_failed = run_deck(layout, cell, run_dir)
        report = read_report(report_path, cell)
        if bool(violations(report)) != deck_failed:
            raise AntennaError(f"the deck's verdict and its report {report_path} disagree")
        return judge(report)
    except AntennaError as error:
        print(f"ANTENNA ERROR: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
