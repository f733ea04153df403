"""Wiring capacitance of chosen nets in an extracted netlist.

usage: wiring.py EXTRACTED.spice NET [NET ...]

Sums, for each net, the capacitors that the extraction put on it (to ground and
to other nets), and prints "NET_ff = value". Exits 2 when the file can't be read,
holds no capacitor, a capacitor line can't be parsed, or a net is not in it.
"""
import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise NetlistError(f"can't read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def capacitance(lines, nets):
    """Total capacitance on each net, in farads."""
    totals = {net: 0.0 for net in nets}
    seen, count = set(), 0
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        seen.update(word for word in words[1:] if "=" not in word)
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"can't parse {line.strip()!r}")
        count += 1
        farads = value(words[3])
        for node in set(words[1:3]):
            if node in totals:
                totals[node] += farads
    if not count:
        raise NetlistError("the netlist holds no capacitor")
    missing = [net for net in nets if net not in seen]
    if missing:
        raise NetlistError(f"no net {', '.join(missing)} in the netlist")
    return totals


def main(argv):
    if len(argv) < 3:
        print("usage: wiring.py EXTRACTED.spice NET [NET ...]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            totals = capacitance(file.read().replace("\n+", " ").splitlines(), argv[2:])
    except (OSError, NetlistError) as error:
        print(f"WIRING ERROR: {error}")
        return 2
    for net, farads in totals.items():
        print(f"{net}_ff = {farads * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
