#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a leaf cell's device list.

The device list is a SPICE subcircuit (xschem/netlists/CELL.spice) whose device
lines may end in '; reason', which is drawn as a text beside the device.  Nets
are joined by labels on the pins, so the drawing is a grid of devices.
"""
import re
import sys
from pathlib import Path

KIT = {
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["c0", "c1"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "ddnwpsub": ("ddnwpsub.sym", ["NWell", "bn"]),
}
PIN_AT = {
    "D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0),
    "P": (0, -30), "M": (0, 30), "c0": (0, -30), "c1": (0, 30),
    "NWell": (0, -30), "bn": (0, 30),
}
NMOS_PIN_AT = {"D": (20, -30), "S": (20, 30)}
PORT_SYMBOL = {"I": "ipin.sym", "O": "opin.sym", "B": "iopin.sym"}
HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"
COLUMN, ROW = 360, 220


def read_cell(path):
    text = Path(path).read_text()
    lines, joined = [], []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    cell = {"name": None, "ports": [], "pininfo": {}, "devices": [], "notes": []}
    for line in joined:
        body, _, reason = line.partition(";")
        words = body.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell["name"], cell["ports"] = words[1], words[2:]
        elif head == "*.pininfo":
            cell["pininfo"].update(word.split(":") for word in words[1:])
        elif head.startswith("*"):
            note = line.lstrip("* ").strip()
            if note:
                cell["notes"].append(note)
        elif head in (".ends", ".end"):
            continue
        else:
            cell["devices"].append((words, reason.strip()))
    if not cell["name"]:
        raise SystemExit(f"{path}: no .subckt line")
    return cell


def split_device(words, own_cells):
    params = {}
    rest = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            rest.append(word)
    model = rest[-1]
    nodes = rest[:-1]
    if model in KIT:
        symbol, pins = KIT[model]
    elif model in own_cells:
        symbol, pins = f"{model}.sym", own_cells[model]
    else:
        raise SystemExit(f"{words[0]}: unknown model or cell {model}")
    if model == "rppd":
        nodes, params["body"] = nodes[:2], nodes[2]
    if len(nodes) != len(pins):
        raise SystemExit(f"{words[0]}: {len(nodes)} nodes for {len(pins)} pins of {model}")
    return model, symbol, dict(zip(pins, nodes)), params


def pin_offset(model, pin, own_cells):
    if model in own_cells:
        return symbol_pin_at(own_cells[model], pin)
    if model.endswith("nmos") and pin in NMOS_PIN_AT:
        return NMOS_PIN_AT[pin]
    return PIN_AT[pin]


def symbol_sides(ports, pininfo):
    left = [port for port in ports if pininfo.get(port, "B") != "O"]
    right = [port for port in ports if pininfo.get(port, "B") == "O"]
    return left, right


def symbol_pin_at(ports, pin, pininfo=None):
    left, right = symbol_sides(ports, pininfo or PININFO.get(tuple(ports), {}))
    if pin in left:
        return (-100, -10 * len(left) + 20 * left.index(pin))
    return (100, -10 * len(right) + 20 * right.index(pin))


PININFO = {}


def attributes(name, model, params):
    if model not in KIT:
        return f"name={name}" + "".join(f" {key}={value}" for key, value in params.items())
    if not name.upper().startswith("X"):
        raise SystemExit(f"{name}: kit devices are subcircuits, so their names start with X")
    if model.startswith("sg13"):
        sizes = f"w={params['w']} l={params['l']} ng={params.get('ng', '1')} m={params.get('m', '1')}"
    elif model == "rppd":
        sizes = f"w={params['w']} l={params['l']} body={params['body']} b={params.get('b', '0')} m={params.get('m', '1')}"
    elif model == "cparasitic":
        sizes = f"C={params['C']}"
    elif model == "cap_cmim":
        sizes = f"w={params['w']} l={params['l']} m={params.get('m', '1')}"
    else:
        sizes = f"w={params['w']} l={params['l']}"
    return f"name={name[1:]} {sizes} model={model} spiceprefix=X"


def write_schematic(cell, own_cells, source):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{typed out by tools/typeout_xschem.py from {source}}} -200 -260 0 0 0.3 0.3 {{}}\n")
    for index, note in enumerate(cell["notes"]):
        out.append(f"T {{{note}}} -200 {-230 + 25 * index} 0 0 0.25 0.25 {{}}\n")
    label = 0
    for index, port in enumerate(cell["ports"]):
        kind = cell["pininfo"].get(port, "B")
        out.append(f"C {{{PORT_SYMBOL[kind]}}} -160 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}\n")
    for index, (words, reason) in enumerate(cell["devices"]):
        model, symbol, nets, params = split_device(words, own_cells)
        x = COLUMN * (index % 4)
        y = ROW * (index // 4)
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(words[0], model, params)}}}\n")
        for pin, net in nets.items():
            dx, dy = pin_offset(model, pin, own_cells)
            label += 1
            flip = 1 if dx > 0 or (dx == 0 and pin not in ("G",)) else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}\n")
        if reason:
            out.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def write_symbol(cell):
    ports = cell["ports"]
    left, right = symbol_sides(ports, cell["pininfo"])
    half = 10 * max(len(left), len(right)) + 20
    out = [HEADER, 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n']
    out.append(f"L 4 -80 {-half} 80 {-half} {{}}\nL 4 -80 {half} 80 {half} {{}}\n")
    out.append(f"L 4 -80 {-half} -80 {half} {{}}\nL 4 80 {-half} 80 {half} {{}}\n")
    for port in ports:
        x, y = symbol_pin_at(ports, port, cell["pininfo"])
        kind = {"I": "in", "O": "out"}.get(cell["pininfo"].get(port, "B"), "inout")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={kind}}}\n")
        inner = x + (20 if x < 0 else -20)
        out.append(f"L 4 {x} {y} {inner} {y} {{}}\n")
        align = 0 if x < 0 else 1
        out.append(f"T {{{port}}} {inner + (5 if x < 0 else -5)} {y - 6} 0 {align} 0.2 0.2 {{}}\n")
    out.append(f"T {{@symname}} 0 {-half - 20} 0 0 0.3 0.3 {{hcenter=true}}\n")
    out.append(f"T {{@name}} 0 {half + 5} 0 0 0.2 0.2 {{hcenter=true}}\n")
    return "".join(out)


def main(sources, folder):
    cells = {path: read_cell(path) for path in sources}
    own = {cell["name"]: cell["ports"] for cell in cells.values()}
    for cell in cells.values():
        PININFO[tuple(cell["ports"])] = cell["pininfo"]
    for path, cell in cells.items():
        source = Path(path).resolve().relative_to(Path(__file__).resolve().parent.parent).as_posix()
        Path(folder, f"{cell['name']}.sch").write_text(write_schematic(cell, own, source))
        Path(folder, f"{cell['name']}.sym").write_text(write_symbol(cell))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: typeout_xschem.py FOLDER NETLIST...")
    main(sys.argv[2:], sys.argv[1])
