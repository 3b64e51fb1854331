import sys
from pathlib import Path

import klayout.db as db

from letra.rules import load

NWELL = (31, 0)
METAL1_TEXT = (8, 25)
NETS = ("W1", "W2")


def junctions(path, cell, nets=NETS):
    """Area (m2) and perimeter (m) of every drawn n-well that holds a label of the given nets.

    Magic extracts no n-well to substrate junction, so these size the kit's ddnwpsub beside the
    extracted slice.
    """
    layout, top = load(path, cell)
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*METAL1_TEXT)))
    dbu = layout.dbu
    found = []
    for net in nets:
        points = [text.position() for text in labels.each() if text.string == net]
        if not points:
            raise SystemExit(f"{path}: no label {net}")
        seen = []
        for point in points:
            holding = [polygon for polygon in wells.each() if polygon.inside(point)]
            if len(holding) != 1:
                raise SystemExit(f"{path}: label {net} at {point.x * dbu:.3f}, {point.y * dbu:.3f} "
                                 "lies in no n-well")
            polygon = holding[0]
            # two labels in one well count it once
            if polygon in seen:
                continue
            seen.append(polygon)
            found.append((net, polygon.area() * dbu * dbu * 1e-12, polygon.perimeter() * dbu * 1e-6))
    return found


def spice(found, name="letra_slice_wells"):
    """A subcircuit that a bench attaches to the well nets of each extracted slice."""
    nets = sorted({net for net, _, _ in found})
    lines = [f".subckt {name} {' '.join(nets)} VSS"]
    for index, (net, area, perimeter) in enumerate(found, 1):
        lines.append(f"XWELL{index} {net} VSS ddnwpsub ab={area:.6g} pb={perimeter:.6g}")
    return "\n".join(lines + [".ends"]) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: wells.py GDS CELL OUTPUT")
    found = junctions(argv[1], argv[2])
    Path(argv[3]).write_text(f"* well junctions of the drawn slice, written by letra/wells.py from {argv[1]}\n" + spice(found))
    for net, area, perimeter in found:
        print(f"{net}: {area * 1e12:.2f} um2, {perimeter * 1e6:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
