#!/usr/bin/env python3
# Test layouts for the kit rule check

import glob
import os
import sys

import klayout.db as db

METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
MIN_WIDTH = {"M1": 0.16, "TM2": 2.0}
ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)

folder = sys.argv[1] if len(sys.argv) > 1 else "build/kit_rules"
cases = []


def case(name, verdict, figures, text):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cases.append([name, f"{folder}/{name}.gds", name, verdict, " ".join(f"{k}={v}" for k, v in figures.items()), text])
    return layout, cell


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def write(layout, cell):
    layout.write(f"{folder}/{cell.name}.gds")


def lines(name, metal, width, run, spaces, verdict, figures, text, ind=False):
    # Draw a wide line with a narrow neighbour at each space, below then above
    layout, cell = case(name, verdict, figures, text)
    layer = METALS[metal]
    narrow = MIN_WIDTH.get(metal, 0.2)
    box(layout, cell, layer, 0, 0, run + 2, width)
    for side, space in zip((-1, 1), spaces):
        if space is None:
            continue
        low = width + space if side > 0 else -space - narrow
        box(layout, cell, layer, 1, low, 1 + run, low + narrow)
    if ind:
        box(layout, cell, IND, -1, -1, run + 3, width + 1)
    write(layout, cell)


def tie(layout, cell, x1, y1, x2, y2, contact=True):
    box(layout, cell, ACTIV, x1, y1, x2, y2)
    box(layout, cell, PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    if contact:
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        box(layout, cell, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def n_plus(layout, cell, x1, y1, x2, y2, well=False):
    box(layout, cell, ACTIV, x1, y1, x2, y2)
    if well:
        box(layout, cell, NWELL, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


# clear earlier layouts, so none stands in for a missing one
os.makedirs(folder, exist_ok=True)
for path in glob.glob(f"{folder}/*.gds"):
    os.remove(path)

# make every wide-line class just met and just broken
for metal in ("M1", "M2", "M3", "M4", "M5"):
    narrow_class = (f"{metal}.e", 0.40, 2.0, 0.22) if metal == "M1" else (f"{metal}.e", 0.49, 2.0, 0.24)
    for rule, width, run, space in (narrow_class, (f"{metal}.f", 10.5, 11.0, 0.6)):
        name = rule.lower().replace(".", "")
        under = round(space - 0.005, 3)
        lines(f"{name}_met", metal, width, run, (space, None), "pass",
              {f"{rule}.min_space": space, f"{rule}.violations": 0}, f"{rule} at exactly {space} um")
        lines(f"{name}_broken", metal, width, run, (under, None), "fail",
              {f"{rule}.min_space": under, f"{rule}.violations": 1}, f"{rule} one grid step under {space} um")
lines("tm2br_met", "TM2", 6.0, 51.0, (5.0, None), "pass",
      {"TM2.bR.min_space": 5.0, "TM2.bR.violations": 0}, "TM2.bR at exactly 5 um")
lines("tm2br_broken", "TM2", 6.0, 51.0, (4.995, None), "fail",
      {"TM2.bR.min_space": 4.995, "TM2.bR.violations": 1}, "TM2.bR one grid step under 5 um")

# move the width and the run across their thresholds
for name, metal, rule, width, run, space, verdict, found in [
    ("m1e_width_030", "M1", "M1.e", 0.30, 2.0, 0.2, "pass", "inf"),
    ("m1e_width_0305", "M1", "M1.e", 0.305, 2.0, 0.2, "fail", 0.2),
    ("m1e_run_100", "M1", "M1.e", 0.4, 1.0, 0.2, "pass", "inf"),
    ("m1e_run_1005", "M1", "M1.e", 0.4, 1.005, 0.2, "fail", 0.2),
    ("m2e_width_039", "M2", "M2.e", 0.39, 2.0, 0.22, "pass", "inf"),
    ("m2e_width_0395", "M2", "M2.e", 0.395, 2.0, 0.22, "fail", 0.22),
    ("m2e_run_100", "M2", "M2.e", 0.5, 1.0, 0.22, "pass", "inf"),
    ("m2e_run_1005", "M2", "M2.e", 0.5, 1.005, 0.22, "fail", 0.22),
    ("m1f_width_10", "M1", "M1.f", 10.0, 11.0, 0.5, "pass", "inf"),
    ("m1f_width_10005", "M1", "M1.f", 10.005, 11.0, 0.5, "fail", 0.5),
    ("m1f_run_10", "M1", "M1.f", 10.5, 10.0, 0.5, "pass", "inf"),
    ("m1f_run_10005", "M1", "M1.f", 10.5, 10.005, 0.5, "fail", 0.5),
    ("tm2br_width_5", "TM2", "TM2.bR", 5.0, 51.0, 4.0, "pass", "inf"),
    ("tm2br_width_5005", "TM2", "TM2.bR", 5.005, 51.0, 4.0, "fail", 4.0),
    ("tm2br_run_50", "TM2", "TM2.bR", 6.0, 50.0, 4.0, "pass", "inf"),
    ("tm2br_run_50005", "TM2", "TM2.bR", 6.0, 50.005, 4.0, "fail", 4.0),
]:
    lines(name, metal, width, run, (space, None), verdict, {f"{rule}.min_space": found},
          f"{rule}, width {width} um, run {run} um, space {space} um")

# put unequal neighbours on both sides, in both orders
lines("m1e_worst_below", "M1", 0.4, 2.0, (0.215, 0.225), "fail",
      {"M1.e.min_space": 0.215, "M1.e.violations": 1}, "0.215 um below, 0.225 um above")
lines("m1e_worst_above", "M1", 0.4, 2.0, (0.225, 0.215), "fail",
      {"M1.e.min_space": 0.215, "M1.e.violations": 1}, "0.225 um below, 0.215 um above")
lines("m3e_two_below", "M3", 0.5, 2.0, (0.22, 0.235), "fail",
      {"M3.e.min_space": 0.22, "M3.e.violations": 2}, "0.22 um below, 0.235 um above")
lines("m3e_two_above", "M3", 0.5, 2.0, (0.235, 0.22), "fail",
      {"M3.e.min_space": 0.22, "M3.e.violations": 2}, "0.235 um below, 0.22 um above")

# draw two wide lines, a notch and a shielded line
layout, cell = case("m1e_two_wide", "fail", {"M1.e.min_space": 0.215, "M1.e.violations": 1},
                    "two 0.4 um lines 0.215 um apart")
box(layout, cell, METALS["M1"], 0, 0, 4, 0.4)
box(layout, cell, METALS["M1"], 0, 0.615, 4, 1.015)
write(layout, cell)
layout, cell = case("m1e_notch", "fail", {"M1.e.min_space": 0.2, "M1.e.violations": 1},
                    "a narrow arm of the same shape 0.2 um from its wide part")
box(layout, cell, METALS["M1"], 0, 0, 4, 0.4)
box(layout, cell, METALS["M1"], 0, 0.4, 0.2, 0.76)
box(layout, cell, METALS["M1"], 0, 0.6, 4, 0.76)
write(layout, cell)
layout, cell = case("m1f_shielded", "fail", {"M1.f.min_space": 0.2, "M1.f.violations": 1},
                    "lines at 0.2 and 0.56 um, the far one behind the near one")
box(layout, cell, METALS["M1"], 0, 0, 13, 10.5)
box(layout, cell, METALS["M1"], 1, 10.7, 12, 10.86)
box(layout, cell, METALS["M1"], 1, 11.06, 12, 11.22)
write(layout, cell)
layout, cell = case("hierarchy", "fail", {"M1.e.min_space": 0.215, "LU.b.max_distance": 25.0},
                    "two placements of a cell with a wide line and a tie, lines 0.215 um apart, N+ ending 25 um from the tie")
child = layout.create_cell("child")
box(layout, child, METALS["M1"], 0, 0, 4, 0.4)
tie(layout, child, 0, 2, 1, 12)
cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)))
cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0.615)))
n_plus(layout, cell, 24, 4, 26, 10)
write(layout, cell)
lines("tm2br_inductor", "TM2", 6.0, 51.0, (4.0, None), "pass", {"TM2.bR.min_space": "inf"},
      "wide TopMetal2 under the inductor mark", ind=True)

# place N+ areas at known distances from a 1 um by 10 um tie at the origin
for name, far, verdict, count in [("lub_met", 20.0, "pass", 0), ("lub_broken", 20.005, "fail", 1),
                                  ("lub_far", 60.0, "fail", 1), ("lub_long_area", 30.0, "fail", 1)]:
    layout, cell = case(name, verdict, {"LU.b.max_distance": far, "LU.b.violations": count},
                        f"N+ area ending {far} um from the tie")
    tie(layout, cell, 0, 0, 1, 10)
    n_plus(layout, cell, 3.0 if name == "lub_long_area" else 1 + far - 2.0, 2, 1 + far, 8)
    write(layout, cell)
for name, y, verdict, far in [("lub_diagonal_met", 26.0, "pass", 20.0), ("lub_diagonal_broken", 26.005, "fail", 20.004)]:
    layout, cell = case(name, verdict, {"LU.b.max_distance": far}, f"N+ corner at (12, {y - 10:g}) um from the tie corner")
    tie(layout, cell, 0, 0, 1, 10)
    n_plus(layout, cell, 11, y - 2, 13, y)
    write(layout, cell)
for name, left, right in [("lub_worst_right", 15.0, 25.0), ("lub_worst_left", 25.0, 15.0)]:
    layout, cell = case(name, "fail", {"LU.b.max_distance": 25.0, "LU.b.violations": 1},
                        f"N+ areas {left} um left and {right} um right of the tie")
    tie(layout, cell, 0, 0, 1, 10)
    n_plus(layout, cell, -left, 2, -left + 2, 8)
    n_plus(layout, cell, 1 + right - 2, 2, 1 + right, 8)
    write(layout, cell)
layout, cell = case("lub_nwell", "pass", {"LU.b.max_distance": 10.0, "LU.b.violations": 0},
                    "N+ at 10 um, and N+ inside NWell at 60 um")
tie(layout, cell, 0, 0, 1, 10)
n_plus(layout, cell, 9, 2, 11, 8)
n_plus(layout, cell, 59, 2, 61, 8, well=True)
write(layout, cell)
layout, cell = case("lub_uncontacted_tie", "fail", {"LU.b.max_distance": 30.0},
                    "P+ without contact 3 um away, contacted tie 30 um away")
tie(layout, cell, 0, 0, 1, 10)
tie(layout, cell, 25, 0, 26, 10, contact=False)
n_plus(layout, cell, 29, 2, 31, 8)
write(layout, cell)
layout, cell = case("lub_contacted_n_plus", "fail", {"LU.b.max_distance": 30.0, "LU.b.violations": 1},
                    "N+ with its own contacts 30 um from the tie")
tie(layout, cell, 0, 0, 1, 10)
n_plus(layout, cell, 29, 2, 31, 8)
box(layout, cell, CONT, 29.92, 4.92, 30.08, 5.08)
write(layout, cell)
layout, cell = case("lub_no_tie", "fail", {"LU.b.max_distance": "inf", "LU.b.violations": 1}, "N+ and no tie")
n_plus(layout, cell, 0, 0, 2, 6)
write(layout, cell)

# write inputs that must stop the check
layout, cell = case("missing_file", "error", {}, "no GDS at the path")
layout, cell = case("garbled_text", "error", {}, "a text file named .gds")
with open(f"{folder}/garbled_text.gds", "w") as stream:
    stream.write("this is not a GDS stream\n" * 20)
layout, cell = case("garbled_truncated", "error", {}, "a GDS cut short after half its bytes")
box(layout, cell, METALS["M1"], 0, 0, 4, 0.4)
path = f"{folder}/garbled_truncated.gds"
layout.write(path)
with open(path, "rb") as stream:
    data = stream.read()
with open(path, "wb") as stream:
    stream.write(data[: len(data) // 2])
layout, cell = case("missing_cell", "error", {}, "a GDS without the cell named")
box(layout, cell, METALS["M1"], 0, 0, 4, 0.4)
layout.write(f"{folder}/missing_cell.gds")
cases[-1][2] = "core"
layout, cell = case("empty_cell", "error", {}, "a cell with no shapes")
write(layout, cell)
layout, cell = case("foreign_layers", "error", {}, "shapes only on a layer the kit does not use")
box(layout, cell, (255, 0), 0, 0, 4, 0.4)
write(layout, cell)

# list the cases with their expected verdicts and figures
with open(f"{folder}/cases.tsv", "w") as stream:
    for row in cases:
        stream.write("\t".join(str(field) for field in row) + "\n")
print(f"kit_rule_layouts: {len(cases)} cases in {folder}")
