#!/usr/bin/env python3
# =============================================================================
# rules_cases.py  Small GDS cases for layout/rules.py
# =============================================================================
"""Write the GDS cases of tests/test_rules.py into a folder.

    python3 tests/cases/rules_cases.py OUT_FOLDER

The GDS files are generated, never committed. Each case's top cell is named
after its file, and EXPECTED gives the violations that layout/rules.py must
count in it; a rule left out must count none.
"""

import sys
from pathlib import Path

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# ---------------------------------------------------------------------------
# expected counts
# ---------------------------------------------------------------------------
EXPECTED = {
    "rules_lub_near":      {},
    "rules_lub_far":       {"LU.b": 1},
    "rules_lub_part":      {"LU.b": 1},
    "rules_lub_diagonal":  {"LU.b": 1},
    "rules_lub_nwell":     {},
    "rules_lub_uncontacted": {"LU.b": 1},
    "rules_lub_both_sides": {"LU.b": 2},
    "rules_m1_e":          {"M1.e": 2},
    "rules_mn_e":          {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1},
    "rules_mn_f":          {"M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 1},
    "rules_tm2_br":        {"TM2.bR": 1},
}


# ---------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------
class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, contact=True):
        # p+ Activ 2 um square, lower left at (x, y), Metal1 over it
        self.box(ACTIV, x, y, x + 2, y + 2)
        self.box(PSD, x - 0.3, y - 0.3, x + 2.3, y + 2.3)
        if contact:
            self.box(CONT, x + 0.92, y + 0.92, x + 1.08, y + 1.08)
        self.box(METAL1, x, y, x + 2, y + 2)

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def lines(self, layer, x, y, wide, narrow, space, run):
        # a wide and a narrow line side by side over the same run
        self.box(layer, x, y, x + run, y + wide)
        self.box(layer, x, y + wide + space, x + run, y + wide + space + narrow)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# The tie's right edge is at x = 2 um. Distances are from that edge.
def lub_near():
    case = Case("rules_lub_near")
    case.tie(0, 0)
    case.n_plus(2 + 18.9, 0.5, 2 + 19.9, 1.5)
    return case


def lub_far():
    case = Case("rules_lub_far")
    case.tie(0, 0)
    case.n_plus(2 + 19.1, 0.5, 2 + 20.1, 1.5)
    return case


def lub_part():
    # one N+ strip from 5 to 35 um: only its far end is out of reach
    case = Case("rules_lub_part")
    case.tie(0, 0)
    case.n_plus(2 + 5, 0.5, 2 + 35, 1.5)
    return case


def lub_diagonal():
    # from the tie's upper right corner: 19.80 um to the far corner of the
    # left island, 20.22 um to the near corner of the right one
    case = Case("rules_lub_diagonal")
    case.tie(0, 0)
    case.n_plus(2 + 13.65, 2 + 13.65, 2 + 14.0, 2 + 14.0)
    case.tie(60, 0)
    case.n_plus(62 + 14.3, 2 + 14.3, 62 + 14.65, 2 + 14.65)
    return case


def lub_nwell():
    # N+ in an n-well is a well tie, whatever its distance
    case = Case("rules_lub_nwell")
    case.tie(0, 0)
    case.box(NWELL, 40, -5, 50, 5)
    case.n_plus(43, -2, 47, 2)
    return case


def lub_uncontacted():
    case = Case("rules_lub_uncontacted")
    case.tie(0, 0, contact=False)
    case.n_plus(2 + 5, 0.5, 2 + 6, 1.5)
    case.tie(0, 40)
    return case


def lub_both_sides():
    # out of reach on the left by 0.5 um, on the right by 5 um
    case = Case("rules_lub_both_sides")
    case.tie(0, 0)
    case.n_plus(-20.5 - 1, 0.5, -20.5, 1.5)
    case.n_plus(2 + 25, 0.5, 2 + 26, 1.5)
    return case


# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------
# Line pairs 30 um apart in y. Narrow lines are at least the layer's width
# rule, and every space is at least its plain space rule.
def m1_e():
    case = Case("rules_m1_e")
    case.tie(-10, 0)
    case.lines(METAL1, 0, 0, 0.40, 0.16, 0.20, 2.0)      # violation
    case.lines(METAL1, 0, 30, 0.40, 0.16, 0.22, 2.0)     # at the limit
    case.lines(METAL1, 0, 60, 0.30, 0.16, 0.20, 2.0)     # not wider than 0.3
    case.lines(METAL1, 0, 90, 0.40, 0.16, 0.20, 1.0)     # run not above 1
    case.lines(METAL1, 0, 120, 0.40, 0.16, 0.20, 1.2)    # violation
    return case


def mn_e():
    # 0.23 um is legal beside a wide Metal1 line and not on Metal2 to 5
    case = Case("rules_mn_e")
    case.tie(-10, 0)
    case.lines(METAL1, 0, 0, 0.40, 0.16, 0.23, 2.0)
    for row, layer in enumerate((METAL2, METAL3, METAL4, METAL5), start=1):
        case.lines(layer, 0, 30 * row, 0.40, 0.20, 0.23, 2.0)
        case.lines(layer, 10, 30 * row, 0.39, 0.20, 0.23, 2.0)     # not wider than 0.39
        case.lines(layer, 20, 30 * row, 0.40, 0.20, 0.24, 2.0)     # at the limit
    return case


def mn_f():
    case = Case("rules_mn_f")
    case.tie(-10, 0)
    for row, layer in enumerate((METAL1, METAL2, METAL3, METAL4, METAL5)):
        y = 40 * row
        case.lines(layer, 0, y, 12.0, 0.30, 0.50, 12.0)     # violation
        case.lines(layer, 30, y, 12.0, 0.30, 0.50, 9.0)     # run not above 10
        case.lines(layer, 60, y, 10.0, 0.30, 0.50, 12.0)    # not wider than 10
        case.lines(layer, 90, y, 12.0, 0.30, 0.60, 12.0)    # at the limit
    return case


def tm2_br():
    case = Case("rules_tm2_br")
    case.tie(-10, 0)
    case.lines(TOPMETAL2, 0, 0, 6.0, 2.0, 4.0, 60.0)       # violation
    case.lines(TOPMETAL2, 0, 40, 6.0, 2.0, 4.0, 40.0)      # run not above 50
    case.lines(TOPMETAL2, 0, 80, 5.0, 2.0, 4.0, 60.0)      # not wider than 5
    case.lines(TOPMETAL2, 0, 120, 6.0, 2.0, 5.0, 60.0)     # at the limit
    return case


BUILDERS = [lub_near, lub_far, lub_part, lub_diagonal, lub_nwell, lub_uncontacted, lub_both_sides,
            m1_e, mn_e, mn_f, tm2_br]


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return [builder().write(folder) for builder in BUILDERS]


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py OUT_FOLDER")
    for path in write_all(sys.argv[1]):
        print(path)
