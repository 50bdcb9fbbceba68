#!/usr/bin/env python3
# ============================================================================
# test_rules.py  tests of the LU.b and wide-metal measurement
# ============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules.py")

# Numbers are repeated here on purpose, so a wrong number in rules.py fails
LAYERS = {
    "Activ":     (1, 0),
    "nSD.block": (7, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

METAL_FIGURES = {
    "Metal1":    "m1_wide_space_violations",
    "Metal2":    "m2_wide_space_violations",
    "Metal3":    "m3_wide_space_violations",
    "Metal4":    "m4_wide_space_violations",
    "Metal5":    "m5_wide_space_violations",
    "TopMetal2": "topmetal2_wide_space_violations",
}


# ----------------------------------------------------------------------------
# Layout builders (um)
# ----------------------------------------------------------------------------
def tie(x, y=0.0):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x, y, x + 1, y + 1))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


# A wide line along x with a neighbour above it over the given run
def facing(layer, width, run, space, neighbour, length):
    top = width + space
    return [(layer, (0, 0, length, width)), (layer, (0, top, run, top + neighbour))]


def write_gds(folder, name, shapes, child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ls_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("tie_cell")
        for layer, box in child:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-3.0, 0.0))))
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# LU.b: name, shapes, tie cell (placed 3 um left), exit status, violations,
# worst distance
LUB_CASES = [
    ("lub_15um_pass",         tie(0) + nplus(15, 0, 16, 1),             (),         0, 0, 15.0),
    ("lub_25um_fail",         tie(0) + nplus(25, 0, 26, 1),             (),         1, 1, 25.0),
    ("lub_hierarchy",         nplus(15, 0, 16, 1),                      tie(3),     0, 0, 15.0),
    ("lub_corner_pass",       tie(0) + nplus(1, 0, 15, 15),             (),         0, 0, math.hypot(14, 14)),
    ("lub_corner_fail",       tie(0) + nplus(1, 0, 16, 16),             (),         1, 1, math.hypot(15, 15)),
    ("lub_worst_second",      tie(0) + tie(100) + nplus(12, 0, 13, 1) + nplus(82, 0, 83, 1),
                                                                        (),         0, 0, 18.0),
    ("lub_worst_first",       tie(0) + tie(100) + nplus(18, 0, 19, 1) + nplus(88, 0, 89, 1),
                                                                        (),         0, 0, 18.0),
    ("lub_pplus_in_nwell",    tie(0) + nplus(25, 0, 26, 1) + tie(27) + [("NWell", (26.5, -2, 40, 3))],
                                                                        (),         1, 1, 25.0),
    ("lub_ntap_ignored",      tie(0) + nplus(15, 0, 16, 1) + nplus(40, 0, 41, 1) + [("NWell", (38, -2, 45, 3))]
                              + nplus(60, 0, 61, 1) + [("nSD.block", (60, 0, 61, 1))],
                                                                        (),         0, 0, 15.0),
]

# Wide spacing: name, shapes, exit status, violations per layer, rule
MN_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5")
NOTCH = [("Metal4", (4.8, 0.5, 5, 0.73))]
INDUCTOR = [("IND", (-1, -1, 53, 13))]

METAL_CASES = [
    ("m1e_fail",        facing("Metal1", 0.31, 1.05, 0.215, 0.16, 5),    1, {"Metal1": 1},    "M1.e"),
    ("m1e_space_pass",  facing("Metal1", 0.31, 1.05, 0.225, 0.16, 5),    0, {},               None),
    ("m1e_width_pass",  facing("Metal1", 0.29, 1.05, 0.215, 0.16, 5),    0, {},               None),
    ("m1e_run_pass",    facing("Metal1", 0.31, 0.95, 0.215, 0.16, 5),    0, {},               None),
    ("m1f_fail",        facing("Metal1", 10.1, 10.5, 0.59, 0.16, 12),    1, {"Metal1": 1},    "M1.f"),
    ("m1f_space_pass",  facing("Metal1", 10.1, 10.5, 0.61, 0.16, 12),    0, {},               None),
    ("m3e_fail",        facing("Metal3", 0.40, 1.05, 0.235, 0.20, 5),    1, {"Metal3": 1},    "M3.e"),
    ("m3e_space_pass",  facing("Metal3", 0.40, 1.05, 0.245, 0.20, 5),    0, {},               None),
    ("m3e_width_pass",  facing("Metal3", 0.38, 1.05, 0.235, 0.20, 5),    0, {},               None),
    ("m3e_run_pass",    facing("Metal3", 0.40, 0.95, 0.235, 0.20, 5),    0, {},               None),
    ("m3f_fail",        facing("Metal3", 10.1, 10.5, 0.59, 0.20, 12),    1, {"Metal3": 1},    "M3.f"),
    ("m3f_space_pass",  facing("Metal3", 10.1, 10.5, 0.61, 0.20, 12),    0, {},               None),
    ("m3f_width_pass",  facing("Metal3", 9.9, 10.5, 0.59, 0.20, 12),     0, {},               None),
    ("m3f_run_pass",    facing("Metal3", 10.1, 9.5, 0.59, 0.20, 12),     0, {},               None),
    ("tm2_fail",        facing("TopMetal2", 5.1, 50.5, 4.9, 2.0, 52),    1, {"TopMetal2": 1}, "TM2.bR"),
    ("tm2_space_pass",  facing("TopMetal2", 5.1, 50.5, 5.1, 2.0, 52),    0, {},               None),
    ("tm2_width_pass",  facing("TopMetal2", 4.9, 50.5, 4.9, 2.0, 52),    0, {},               None),
    ("tm2_run_pass",    facing("TopMetal2", 5.1, 49.5, 4.9, 2.0, 52),    0, {},               None),
    ("tm2_in_inductor", facing("TopMetal2", 5.1, 50.5, 4.9, 2.0, 52)
                        + INDUCTOR,                                      0, {},               None),
    ("m2_both_wide",    facing("Metal2", 0.50, 5.0, 0.23, 0.50, 5),      1, {"Metal2": 1},    "M2.e"),
    ("m4_notch",        facing("Metal4", 0.50, 5.0, 0.23, 0.20, 5)
                        + NOTCH,                                         1, {"Metal4": 1},    "M4.e"),
    ("mn_each_layer",   [shape for layer in MN_LAYERS
                         for shape in facing(layer, 0.40, 1.05, 0.235, 0.20, 5)],
                                                                         1, dict.fromkeys(MN_LAYERS, 1), "M5.e"),
]


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def measure(*arguments):
    result = subprocess.run([sys.executable, RULES, *arguments], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result.returncode, figures, result.stdout


def check_lub(folder, case):
    name, shapes, child, status, violations, worst = case
    code, figures, _ = measure(write_gds(folder, name, shapes, child), "ls_core")
    metal_clean = all(figures.get(figure) == 0 for figure in METAL_FIGURES.values())
    return (code == status and figures.get("lub_violations") == violations and metal_clean
            and abs(figures.get("lub_worst_um", -1) - worst) < 0.005)


def check_metal(folder, case):
    name, shapes, status, counts, rule = case
    code, figures, output = measure(write_gds(folder, name, shapes))
    expected = {figure: counts.get(layer, 0) for layer, figure in METAL_FIGURES.items()}
    marked = rule is None or re.search(rf"^{re.escape(rule)} at ", output, re.M) is not None
    return (code == status and figures.get("lub_violations") == 0 and marked
            and all(figures.get(figure) == count for figure, count in expected.items()))


def check_unreadable(*arguments):
    code, figures, _ = measure(*arguments)
    return code == 2 and not figures


def main():
    results = []
    with tempfile.TemporaryDirectory() as folder:
        for case in LUB_CASES:
            results.append((case[0], check_lub(folder, case)))
        for case in METAL_CASES:
            results.append((case[0], check_metal(folder, case)))

        # unreadable input
        good = write_gds(folder, "good", tie(0) + nplus(15, 0, 16, 1))
        with open(good, "rb") as stream:
            content = stream.read()
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as stream:
            stream.write(content[:8] + bytes(range(256)) * 4)
        truncated = os.path.join(folder, "truncated.gds")
        with open(truncated, "wb") as stream:
            stream.write(content[:len(content) // 2])
        text = os.path.join(folder, "text.gds")
        with open(text, "w") as stream:
            stream.write("ls_core\n")

        results.append(("missing_file", check_unreadable(os.path.join(folder, "missing.gds"))))
        results.append(("garbled_file", check_unreadable(garbled)))
        results.append(("truncated_file", check_unreadable(truncated)))
        results.append(("text_file", check_unreadable(text)))
        results.append(("no_such_cell", check_unreadable(good, "nocell")))
        results.append(("no_tie", check_unreadable(write_gds(folder, "no_tie", nplus(0, 0, 1, 1)))))
        results.append(("no_shapes", check_unreadable(write_gds(folder, "no_shapes", []))))

    for name, passed in results:
        print(f"{'pass' if passed else 'FAIL'}  {name}")
    failed = sum(1 for _, passed in results if not passed)
    print(f"{len(results) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
