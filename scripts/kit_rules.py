#!/usr/bin/env python3
# Latch-up and wide-metal rules on IHP SG13G2

import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

TIE_REACH = 20.0

# rule, layer, wider than, run above, space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.00),
]


class CheckError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value if isinstance(value, int) else repr(round(value, 4))}", flush=True)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        tops = " ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"no cell {cell_name} in {path} (top cells: {tops})")
    return layout, cell


class Shapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}

    def __call__(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self.regions[layer] = region.merged()
        return self.regions[layer]


def disk(radius):
    # Circumscribe the circle and round outwards, so the disk is covered and a
    # distance along x or y comes out exact.
    sides = 360
    scale = radius / math.cos(math.pi / sides)
    points = []
    for k in range(sides):
        angle = (k + 0.5) * 2 * math.pi / sides
        x, y = scale * math.cos(angle), scale * math.sin(angle)
        points.append(db.Point(int(math.copysign(math.ceil(abs(x) - 1e-6), x)),
                               int(math.copysign(math.ceil(abs(y) - 1e-6), y))))
    return db.Polygon(points)


def uncovered(n_plus, ties, reach):
    return n_plus - ties.minkowski_sum(disk(reach)).merged()


def latch_up(shapes, dbu):
    # derive N+ and the ties as the kit's deck does, plus a contact on each tie
    activ = shapes(ACTIV)
    digisub = shapes(DIGISUB)
    excluded = shapes(NWELL) + shapes(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    n_plus = (activ - (shapes(PSD) + shapes(NSD_BLOCK))) - excluded
    ties = ((activ & shapes(PSD)) - excluded).interacting(shapes(CONT))
    figure("LU.b.n_plus_areas", n_plus.count())
    figure("LU.b.ties", ties.count())

    # find the farthest N+ point by bisection on the tie reach
    if n_plus.is_empty():
        distance = 0.0
    elif ties.is_empty():
        distance = math.inf
    else:
        low, high = 0, int((n_plus + ties).bbox().perimeter() / 2) + 1
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(n_plus, ties, middle).is_empty():
                high = middle
            else:
                low = middle
        distance = high * dbu

    # count areas with any part beyond the reach
    if ties.is_empty():
        far = n_plus.count()
    else:
        far = n_plus.interacting(uncovered(n_plus, ties, round(TIE_REACH / dbu))).count()
    figure("LU.b.max_distance", distance)
    figure("LU.b.violations", far)
    return far


def overlap(edge, other):
    # Project the other edge onto this one and return the shared length.
    length = edge.length()
    dx, dy = edge.dx() / length, edge.dy() / length
    ends = [(point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_spacing(shapes, dbu, rule, layer, width, run, space):
    # keep the wide parts and their real sides
    metal = shapes(layer)
    wide_source = metal - shapes(IND) if rule.startswith("TM2") else metal
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    sides = wide.edges() & metal.edges()

    # Check the metal against itself rather than against its wide part,
    # because a wide line's own copy shields it from a wide neighbour there.
    search = round(2 * space / dbu)
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, None, None, True)
    spaces = []
    for pair in pairs.each():
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = (db.Edges(near) & sides).each()
            if any(overlap(part, far) * dbu > run for part in parts):
                spaces.append(pair.distance() * dbu)
                break

    # count spaces under the rule
    violations = sum(1 for value in spaces if value < space - dbu / 2)
    figure(f"{rule}.min_space", min(spaces, default=math.inf))
    figure(f"{rule}.violations", violations)
    return violations


def main(arguments):
    if len(arguments) != 2:
        print("usage: kit_rules.py GDS CELL", file=sys.stderr)
        return 2
    path, cell_name = arguments
    print(f"kit_rules: {path}, cell {cell_name}", flush=True)
    try:
        layout, cell = load(path, cell_name)
        if cell.bbox().empty():
            raise CheckError(f"cell {cell_name} is empty")

        # refuse a cell with nothing on the kit's layers
        shapes = Shapes(layout, cell)
        layers = [ACTIV, CONT, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK, DIGISUB, IND]
        if all(shapes(layer).is_empty() for layer in layers + [rule[1] for rule in WIDE_RULES]):
            raise CheckError(f"cell {cell_name} has no shapes on the layers checked")

        # measure every rule
        failed = []
        if latch_up(shapes, layout.dbu):
            failed.append("LU.b")
        for rule, layer, width, run, space in WIDE_RULES:
            if wide_spacing(shapes, layout.dbu, rule, layer, width, run, space):
                failed.append(rule)
    except CheckError as error:
        print(f"kit_rules: ERROR {error}")
        return 2
    except Exception as error:
        print(f"kit_rules: ERROR {type(error).__name__}: {error}")
        return 2
    if failed:
        print(f"kit_rules: FAIL {' '.join(failed)}")
        return 1
    print("kit_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
