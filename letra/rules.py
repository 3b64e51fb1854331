import math
import sys
from pathlib import Path

import klayout.db as db

# gds layer numbers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# (width above which a line is wide, run above which the rule applies, space), um
WIDE = {"Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
        "TopMetal2": [(5.0, 50.0, 5.0)]}
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE[name] = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]


class Violation:
    def __init__(self, rule, box, value):
        self.rule = rule
        self.box = box
        self.value = value

    def __str__(self):
        return (f"{self.rule} at ({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                f"({self.box.right:.3f}, {self.box.top:.3f}): {self.value:.3f} um")


def load(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: unreadable: {error}")
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{path}: no cell {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius, dbu, points=64):
    # inscribed, so a point it covers is truly within the radius
    step = 2 * math.pi / points
    return db.Polygon([db.Point(round(radius / dbu * math.cos(k * step)), round(radius / dbu * math.sin(k * step)))
                       for k in range(points)])


def tie_distance(layout, top):
    """Parts of N+ active in the substrate farther than 20 um from a contacted p+ substrate tie (LU.b)."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    contacts = region(layout, top, CONT)
    ntype = activ - psd - nwell
    ties = (activ & (psd - nwell)).interacting(contacts)
    reach = ties.minkowski_sum(circle(TIE_REACH, dbu)) if not ties.is_empty() else db.Region()
    far = ntype - reach
    found = []
    for polygon in far.each_merged():
        box = polygon.bbox().to_dtype(dbu)
        nearest = nearest_distance(polygon, ties, dbu)
        found.append(Violation("LU.b", box, nearest))
    return found


def nearest_distance(polygon, ties, dbu):
    """Largest distance from a point of the polygon's corners to the nearest tie, inf without ties."""
    if ties.is_empty():
        return math.inf
    worst = 0.0
    for point in polygon.each_point_hull():
        best = math.inf
        for tie in ties.each_merged():
            best = min(best, point_to_polygon(point, tie) * dbu)
        worst = max(worst, best)
    return worst


def point_to_polygon(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(point_to_segment(point, edge) for edge in polygon.each_edge())


def point_to_segment(point, edge):
    dx, dy = edge.dx(), edge.dy()
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
    t = min(1.0, max(0.0, t))
    return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))


def wide_spacing(layout, top):
    """Spaces beside wide lines under the kit's wide-line rules, on Metal1 to Metal5 and TopMetal2."""
    dbu = layout.dbu
    found = []
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        for width, run, space in WIDE[name]:
            half = int(round(width / dbu / 2)) + 1
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            wide_edges = wide.edges()
            pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                                      int(round(run / dbu)), None)
            for pair in pairs.each():
                if not any(beside_wide(edge, wide_edges, run / dbu) for edge in (pair.first, pair.second)):
                    continue
                found.append(Violation(f"{name} wide space {space:g}", pair.bbox().to_dtype(dbu),
                                       pair.distance() * dbu))
    return found


def beside_wide(edge, wide_edges, run):
    shared = db.Edges([edge]) & wide_edges
    return sum(piece.length() for piece in shared.each()) >= run - 1


def check(path, cell):
    layout, top = load(path, cell)
    return tie_distance(layout, top), wide_spacing(layout, top)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: rules.py GDS CELL")
    ties, spaces = check(argv[1], argv[2])
    for violation in ties + spaces:
        print(violation)
    print(f"lu_b_violations = {len(ties)}")
    print(f"wide_space_violations = {len(spaces)}")
    return 1 if ties or spaces else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
