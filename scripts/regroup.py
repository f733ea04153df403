"""Merge the fingers of an extracted netlist back into the schematic's multi-finger instances.

usage: regroup.py EXTRACTED.spice SCHEMATIC.spice OUT.spice
"""
import dataclasses
import pathlib
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)", re.I)
TOLERANCE = 0.01
SUMMED = ("w", "ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg]?)", text.lower())
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def same_size(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def logical_lines(path):
    """Lines with their continuations joined, each with the raw text it came from."""
    try:
        raw = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from None
    lines = []
    for line_number, text in enumerate(raw, 1):
        if text.startswith("+") and lines:
            lines[-1][1].append(text)
            lines[-1][2] += " " + text[1:]
        else:
            lines.append([line_number, [text], text])
    return lines


@dataclasses.dataclass
class Element:
    name: str
    nets: list
    model: str
    params: list
    where: str

    def value(self, key, default=None):
        for name, text in self.params:
            if name.lower() == key:
                return number(text)
        if default is None:
            raise NetlistError(f"{self.where}: no {key}")
        return default


def element(text, where):
    words = text.split()
    positional = [word for word in words if "=" not in word]
    if words[len(positional):] != [word for word in words if "=" in word]:
        raise NetlistError(f"{where}: a node follows a parameter in '{text.strip()}'")
    if len(positional) < 3:
        raise NetlistError(f"{where}: too few nodes in '{text.strip()}'")
    params = [tuple(word.split("=", 1)) for word in words[len(positional):]]
    if any(not key or not value for key, value in params):
        raise NetlistError(f"{where}: can't read the parameters of '{text.strip()}'")
    found = Element(positional[0], positional[1:-1], positional[-1], params, where)
    if MOS.fullmatch(found.model):
        if len(found.nets) != 4:
            raise NetlistError(f"{where}: a MOS needs d g s b in '{text.strip()}'")
        for key, value in params:
            if key.lower() in (*SUMMED, "l", "ng", "m", "rfmode"):
                number(value)
        if not all(found.value(key) > 0 for key in ("w", "l")):
            raise NetlistError(f"{where}: w and l must be positive in '{text.strip()}'")
    return found


# extracted netlist

def read_extracted(path):
    lines, fingers = logical_lines(path), []
    for index, (line_number, _, text) in enumerate(lines):
        words = text.split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith(("*", ".")):
            continue
        letter = words[0][0].lower()
        if letter in "cr":
            if len(words) < 4:
                raise NetlistError(f"{where}: can't read '{text.strip()}'")
            number(words[3])
        elif letter == "x":
            found = element(text, where)
            if MOS.fullmatch(found.model):
                if found.value("ng", 1) != 1 or found.value("m", 1) != 1:
                    raise NetlistError(f"{where}: {found.name} is more than one finger; the fingers of an extraction are wanted")
                fingers.append((index, found))
        else:
            raise NetlistError(f"{where}: can't read '{text.strip()}'")
    cells = [line[2].split() for line in lines if line[2].lower().startswith(".subckt")]
    if len(cells) != 1 or len(cells[0]) < 2:
        raise NetlistError(f"{path}: one .subckt wanted, {len(cells)} found")
    return lines, fingers, cells[0][1], [port.lower() for port in cells[0][2:]]


# schematic, flattened with the extractor's names

def read_schematic(path, circuits=None, seen=None):
    circuits = {} if circuits is None else circuits
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    if path.resolve() in seen:
        return circuits
    seen.add(path.resolve())
    current = None
    for line_number, _, text in logical_lines(path):
        text = text.split(";", 1)[0]
        words = text.split()
        where = f"{path}:{line_number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            if len(words) != 2:
                raise NetlistError(f"{where}: can't read '{text.strip()}'")
            read_schematic(path.parent / words[1].strip("\"'"), circuits, seen)
        elif keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: nested or nameless .subckt")
            current = circuits[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x") and current is not None:
            current[1].append(element(text, where))
        else:
            raise NetlistError(f"{where}: can't read '{text.strip()}'")
    return circuits


def flatten(circuits, cell):
    """Kit devices of CELL with the nets named as the extractor names them (x1/n is x1_n)."""
    if cell.lower() not in circuits:
        raise NetlistError(f"the schematic has no .subckt {cell}")
    devices = []

    def walk(name, outer, prefix, depth):
        if depth > 20:
            raise NetlistError(f"{name} includes itself")
        ports, elements = circuits[name]
        for part in elements:
            nets = [outer.get(net.lower(), net.lower() if net == "0" else prefix + net.lower()) for net in part.nets]
            child = part.model.lower()
            if child in circuits:
                if len(circuits[child][0]) != len(nets):
                    raise NetlistError(f"{part.where}: {part.name} has {len(nets)} nodes, {child} has {len(circuits[child][0])} ports")
                walk(child, dict(zip(circuits[child][0], nets)), f"{prefix}{part.name.lower()}_", depth + 1)
            else:
                devices.append(dataclasses.replace(part, name=prefix + part.name.lower(), nets=nets))

    ports = circuits[cell.lower()][0]
    walk(cell.lower(), {port: port for port in ports}, "", 0)
    return ports, devices


# matching

@dataclasses.dataclass
class Group:
    model: str
    gate: str
    bulk: str
    ends: frozenset
    length: float
    finger: float
    rfmode: float
    members: list

    def holds(self, device):
        model, (drain, gate, source, bulk) = device.model.lower(), [net.lower() for net in device.nets]
        ng = device.value("ng", 1)
        return (model == self.model and gate == self.gate and bulk == self.bulk and {drain, source} == self.ends
                and same_size(device.value("l"), self.length) and same_size(device.value("w") / ng, self.finger)
                and device.value("rfmode", 0) == self.rfmode)

    def describe(self):
        names = ", ".join(member.name for member in self.members[:4]) + (", ..." if len(self.members) > 4 else "")
        return (f"{names} ({self.model}, finger w={self.finger * 1e6:.4g}u l={self.length * 1e6:.4g}u, "
                f"gate {self.gate}, ends {' '.join(sorted(self.ends))}, bulk {self.bulk})")


def groups(devices):
    found = []
    for device in devices:
        if not MOS.fullmatch(device.model):
            continue
        ng = device.value("ng", 1)
        if ng != int(ng) or ng < 1:
            raise NetlistError(f"{device.where}: ng of {device.name} is not a whole number")
        group = next((group for group in found if group.holds(device)), None)
        if group is None:
            drain, gate, source, bulk = device.nets
            group = Group(device.model.lower(), gate, bulk, frozenset((drain, source)), device.value("l"),
                          device.value("w") / ng, device.value("rfmode", 0), [])
            found.append(group)
        group.members.append(device)
    return found


def merged(name, member, fingers):
    """One device line for a schematic instance, from its fingers."""
    first = fingers[0]
    original = {net.lower(): net for finger in fingers for net in finger.nets}
    drain = member.nets[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        swapped = finger.nets[0].lower() != drain
        totals["w"] += finger.value("w")
        for side, key in (("d", "ad"), ("d", "pd"), ("s", "as"), ("s", "ps")):
            other = {"d": "s", "s": "d"}[side] if swapped else side
            totals[key] += finger.value(f"{key[0]}{other}")
        kept = [(key.lower(), value) for key, value in finger.params if key.lower() not in SUMMED]
        if kept != [(key.lower(), value) for key, value in first.params if key.lower() not in SUMMED]:
            raise NetlistError(f"{finger.where}: the fingers of {member.name} differ in {kept}")
    units = {"w": ("u", 1e-6), "ad": ("p", 1e-12), "as": ("p", 1e-12), "pd": ("u", 1e-6), "ps": ("u", 1e-6)}
    params = []
    for key, value in first.params:
        if key.lower() in SUMMED:
            suffix, scale = units[key.lower()]
            value = f"{totals[key.lower()] / scale:.6g}{suffix}"
        params.append(f"{key}={value}")
        if key.lower() == "l":
            params.append(f"ng={len(fingers)}")
    nets = [original[net] for net in member.nets]
    return " ".join([name, *nets, first.model, *params])


def regroup(extracted, schematic):
    """The extracted netlist's lines, with the fingers of every multi-finger instance merged."""
    lines, fingers, cell, ports = read_extracted(extracted)
    wanted_ports, devices = flatten(read_schematic(schematic), cell)
    if ports != wanted_ports:
        raise NetlistError(f"{extracted}: the ports of {cell} are not the schematic's ({' '.join(wanted_ports)})")
    names = {line[2].split()[0].lower() for line in lines if line[2].split()}
    free = list(fingers)
    replaced, dropped, count = {}, set(), 0
    for group in groups(devices):
        found = [(index, finger) for index, finger in free if group.holds(finger)]
        wanted = sum(int(member.value("ng", 1)) for member in group.members)
        if len(found) != wanted:
            raise NetlistError(f"{wanted} fingers wanted for {group.describe()}, {len(found)} found in {extracted}")
        taken_now = {index for index, _ in found}
        free = [pair for pair in free if pair[0] not in taken_now]
        for member in group.members:
            ng = int(member.value("ng", 1))
            taken, found = found[:ng], found[ng:]
            if ng == 1:
                continue
            if member.name in names:
                raise NetlistError(f"{member.name} is already a name in {extracted}")
            replaced[taken[0][0]] = merged(member.name, member, [finger for _, finger in taken])
            dropped.update(index for index, _ in taken[1:])
            count += 1
    text = []
    for index, (_, raw, _) in enumerate(lines):
        if index in replaced:
            text.append(replaced[index])
        elif index not in dropped:
            text.extend(raw)
        if index == 0:
            text.append("* every multi-finger instance of the schematic regrouped from its fingers")
    return text, count, len(replaced) + len(dropped)


def main(argv):
    if len(argv) != 4:
        print("usage: regroup.py EXTRACTED.spice SCHEMATIC.spice OUT.spice", file=sys.stderr)
        return 2
    out = pathlib.Path(argv[3])
    out.unlink(missing_ok=True)
    try:
        text, instances, fingers = regroup(argv[1], argv[2])
    except NetlistError as error:
        print(f"REGROUP ERROR: {error}")
        return 2
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text) + "\n")
    print(f"{fingers} fingers regrouped into {instances} instances in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
