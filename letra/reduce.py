import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(?:lv|hv)_[np]mos$", re.IGNORECASE)
SIZES = ("w", "ad", "as", "pd", "ps")


def number(text):
    """A SPICE number with its scale suffix (1.5u, 0.32171n, 0.10322m, 14.45465p, 2e-6)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)


class Device:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.nodes = words[1:5]
        self.model = words[5]
        self.values = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if not value:
                raise ValueError(f"{self.name}: unparsed word {word}")
            self.values[key.lower()] = value

    def size(self, key):
        return number(self.values.get(key, "0"))

    def shorted(self):
        return len({node.lower() for node in self.nodes}) == 1

    def key(self):
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        return (self.model.lower(), gate, bulk, frozenset((drain, source)), self.values.get("l"))


def merged(group):
    """One device for parallel fingers, sizes summed with each finger's drain and source lined up."""
    first = group[0]
    drain = first.nodes[0].lower()
    totals = dict.fromkeys(SIZES, 0.0)
    fingers = 0
    for device in group:
        swapped = device.nodes[0].lower() != drain
        totals["w"] += device.size("w")
        totals["ad"] += device.size("as" if swapped else "ad")
        totals["as"] += device.size("ad" if swapped else "as")
        totals["pd"] += device.size("ps" if swapped else "pd")
        totals["ps"] += device.size("pd" if swapped else "ps")
        fingers += int(number(device.values.get("ng", "1")))
    values = dict(first.values)
    for key, value in totals.items():
        values[key] = f"{value:.6g}"
    values["ng"] = str(fingers)
    words = [first.name] + first.nodes + [first.model] + [f"{key}={value}" for key, value in values.items()]
    return " ".join(words)


def reduce(text):
    """Magic's netlist with parallel fingers merged and dummies whose four terminals share a net dropped.

    Magic extracts every finger as a device of its own, which made the fifteen extracted slices
    3.7 times slower than the schematic in ngspice.
    """
    lines = text.replace("\n+", " ").splitlines()
    out, groups, dropped = [], {}, 0
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.match(words[5]):
            device = Device(line)
            if device.shorted():
                dropped += 1
                continue
            key = device.key()
            if key not in groups:
                groups[key] = []
                out.append(key)
            groups[key].append(device)
        else:
            out.append(line)
    result = [merged(groups[item]) if isinstance(item, tuple) else item for item in out]
    count = sum(len(group) for group in groups.values())
    return "\n".join(result) + "\n", count, len(groups), dropped


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: reduce.py EXTRACTED OUTPUT")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"{source}: no such file")
    text, count, kept, dropped = reduce(source.read_text())
    if ".subckt" not in text.lower() or kept == 0:
        raise SystemExit(f"{source}: no subcircuit with transistors")
    Path(argv[2]).write_text(text)
    print(f"{argv[2]}: {count} fingers merged into {kept} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
