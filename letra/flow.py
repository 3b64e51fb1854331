import math
import re
import sys
from pathlib import Path

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.M)
CORE_AREA = re.compile(r"^core area (\S+) (\S+) (\S+) (\S+)$", re.M)
CELL_TOTAL = re.compile(r"^\s+Total\s+(\d+)\s+\S+$", re.M)
FILL_CELLS = re.compile(r"^\s+Fill cell\s+(\d+)\s+\S+$", re.M)
ELECTRICAL = ("slew", "capacitance", "fanout")


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path} is empty")
    return text


def _number(text):
    try:
        value = float(text)
    except ValueError as error:
        raise ValueError(f"{text!r} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


def _single(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one line of {what}, found {len(found)}")
    return found[0]


def route_violations(text):
    # detailed routing reports every iteration and runs again after antenna repair; the last count stands
    found = ROUTE_VIOLATIONS.findall(text)
    if not found:
        raise ValueError("no violation count of detailed routing")
    return int(found[-1])


def timing(text):
    figures = {}
    for check, kind in (("max", "setup"), ("min", "hold")):
        pattern = re.compile(rf"^worst slack {check} (\S+)$", re.M)
        figures[f"{kind}_slack_ns"] = _number(_single(pattern, text, f"worst {kind} slack"))

    electrical = 0
    for limit in ELECTRICAL:
        pattern = re.compile(rf"^max {limit} violations (\d+)$", re.M)
        electrical += int(_single(pattern, text, f"max {limit} violations"))
    figures["electrical_violations"] = electrical

    figures["antenna_violations"] = int(_single(ANTENNA_NETS, text, "antenna net violations"))

    total = int(_single(CELL_TOTAL, text, "the cell total"))
    fill = FILL_CELLS.findall(text)
    figures["cells"] = total - sum(int(count) for count in fill)

    x0, y0, x1, y1 = (_number(value) for value in _single(CORE_AREA, text, "the core area"))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"core area {x0} {y0} {x1} {y1} is empty")
    figures["core_area_um2"] = (x1 - x0) * (y1 - y0)
    return figures


def summary(route_text, corner_texts):
    if set(corner_texts) != {"slow", "fast"}:
        raise ValueError(f"expected the slow and the fast corner, got {sorted(corner_texts)}")
    corners = {name: timing(text) for name, text in corner_texts.items()}
    routing = route_violations(route_text)
    antenna = max(figures["antenna_violations"] for figures in corners.values())

    lines = [
        ("violations", routing + antenna),
        ("setup_slack_ns", min(figures["setup_slack_ns"] for figures in corners.values())),
        ("hold_slack_ns", min(figures["hold_slack_ns"] for figures in corners.values())),
        ("routing_violations", routing),
        ("antenna_violations", antenna),
    ]
    for name in ("slow", "fast"):
        lines.append((f"setup_slack_{name}_ns", corners[name]["setup_slack_ns"]))
        lines.append((f"hold_slack_{name}_ns", corners[name]["hold_slack_ns"]))
    lines.append(("electrical_violations", max(figures["electrical_violations"] for figures in corners.values())))
    lines.append(("cells", corners["slow"]["cells"]))
    lines.append(("core_area_um2", round(corners["slow"]["core_area_um2"], 1)))
    return lines


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m letra.flow ROUTE_LOG slow=TIMING_LOG fast=TIMING_LOG")
    corner_texts = {}
    for argument in arguments[1:]:
        name, separator, path = argument.partition("=")
        if not separator or name in corner_texts:
            raise SystemExit(f"bad corner argument {argument!r}")
        corner_texts[name] = _read(path)
    for name, value in summary(_read(arguments[0]), corner_texts):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"letra.flow: {error}")
