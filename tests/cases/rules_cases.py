#!/usr/bin/env python3
"""Test layouts for layout/rules.py"""

import json
import os
import sys

import klayout.db as db

# Layer numbers as given in the kit's sg13g2.lyp, written out here on purpose so that the
# tests also cover the checker's own reading of that file
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GRID = 5  # nm, the kit's manufacturing grid

# Rule, layer, width, space and run limits (nm), and the narrow line's width (nm)
WIDE_CASES = [("M1.e", "Metal1", 300, 220, 1000, 160)]
WIDE_CASES += [(f"M{n}.e", f"Metal{n}", 390, 240, 1000, 200) for n in range(2, 6)]
WIDE_CASES += [("M1.f", "Metal1", 10000, 600, 10000, 160)]
WIDE_CASES += [(f"M{n}.f", f"Metal{n}", 10000, 600, 10000, 200) for n in range(2, 6)]
WIDE_CASES += [("TM2.bR", "TopMetal2", 5000, 5000, 50000, 2000)]

# Each variant sets width, run and space to their limit or one grid step past it
WIDE_VARIANTS = {
    "legal-space": ("pass", GRID, GRID, 0),
    "legal-width": ("pass", 0, GRID, -GRID),
    "legal-run": ("pass", GRID, 0, -GRID),
    "illegal": ("hit", GRID, GRID, -GRID),
}

LATCHUP_REACH = 20000
TIE = 1000
NPLUS_LENGTH = 2000

ORDERS = ("left", "right", "below", "above")


def place(box, order, span):
    """Put a box drawn for the 'left' order into the given order inside span x span."""
    left, bottom, right, top = box
    if order in ("right", "above"):
        left, right = span - right, span - left
    if order in ("below", "above"):
        left, bottom, right, top = bottom, left, top, right
    return db.Box(left, bottom, right, top)


def write_case(folder, name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(box)
    layout.write(os.path.join(folder, name + ".gds"))


def wide_cases(folder):
    cases = []
    for rule, metal, width, space, run, narrow in WIDE_CASES:
        margin = max(1000, run // 10)
        for variant, (expect, width_step, run_step, space_step) in WIDE_VARIANTS.items():
            wide = width + width_step
            gap = space + space_step
            length = run + run_step
            span = wide + gap + narrow

            # Wide line is the longer one, and the narrow line faces it over its whole length
            wide_box = (0, 0, wide, length + 2 * margin)
            narrow_box = (wide + gap, margin, span, margin + length)
            for order in ORDERS:
                name = f"{rule.replace('.', '_')}-{metal}-{variant}-{order}"
                layer = METALS[metal]
                write_case(folder, name, [(layer, place(wide_box, order, span)),
                                          (layer, place(narrow_box, order, span))])
                cases.append({"file": name + ".gds", "rule": rule, "layer": "{}/{}".format(*layer),
                              "variant": variant, "order": order, "expect": expect})
    return cases


def latchup_cases(folder):
    # The diagonal pair puts the far N+ corner 19.990 um and 20.004 um from the tie's corner,
    # which a square sizing of the ties would both pass
    variants = {
        "legal": ("pass", LATCHUP_REACH, True, False, False),
        "illegal": ("hit", LATCHUP_REACH + GRID, True, False, False),
        "legal-diagonal": ("pass", 14135, True, False, True),
        "illegal-diagonal": ("hit", 14145, True, False, True),
        "legal-in-nwell": ("pass", 2 * LATCHUP_REACH, True, True, False),
        "illegal-tie-without-cont": ("hit", LATCHUP_REACH // 2, False, False, False),
    }
    cases = []
    for variant, (expect, reach, contact, well, diagonal) in variants.items():
        # Tie at the origin, far edge of the N+ area at the given distance from the tie
        span = TIE + reach
        nplus = (span - NPLUS_LENGTH, 0, span, TIE)
        if diagonal:
            nplus = (TIE + 1000, TIE + 1000, span, span)
        shapes = [
            (ACTIV, (0, 0, TIE, TIE)),
            (PSD, (-30, -30, TIE + 30, TIE + 30)),
            (ACTIV, nplus),
        ]
        if contact:
            shapes.append((CONT, (420, 420, 580, 580)))
        if well:
            shapes.append((NWELL, (span - NPLUS_LENGTH - 500, -500, span + 500, TIE + 500)))

        for order in ORDERS:
            name = f"LU_b-{variant}-{order}"
            write_case(folder, name, [(layer, place(box, order, span)) for layer, box in shapes])
            cases.append({"file": name + ".gds", "rule": "LU.b", "layer": "{}/{}".format(*ACTIV),
                          "variant": variant, "order": order, "expect": expect})
    return cases


def draw(folder):
    os.makedirs(folder, exist_ok=True)
    cases = latchup_cases(folder) + wide_cases(folder)
    with open(os.path.join(folder, "cases.json"), "w") as stream:
        json.dump(cases, stream, indent=1)
    return cases


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    cases = draw(sys.argv[1])
    print(f"rules_cases: drew {len(cases)} cases in {sys.argv[1]}", flush=True)
