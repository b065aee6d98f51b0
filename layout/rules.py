#!/usr/bin/env python3
# =============================================================================
# rules.py  Latch-up and wide-metal spacing on drawn leaves
# =============================================================================
"""Measure LU.b and the wide-metal spacings of SG13G2 on GDS files.

    python3 layout/rules.py build/gds/vref_route.gds [more.gds ...] [--cell NAME]

The top cell of each file is the one named after the file, unless --cell
names another. Exit status: 0 clean, 1 on any violation, 2 on a file, cell
or layer that can't be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------------------
# rules, um
# ---------------------------------------------------------------------------
TIE_REACH = 20.0
CIRCLE_SIDES = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width: float        # one line wider than this
    run: float          # parallel run longer than this
    space: float


WIDE_RULES = [
    WideRule("M1.e",   "Metal1",     0.3,  1.0, 0.22),
    WideRule("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    WideRule("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    WideRule("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    WideRule("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    WideRule("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    WideRule("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    WideRule("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    WideRule("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    WideRule("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    WideRule("TM2.bR", "TopMetal2",  5.0, 50.0, 5.00),
]

PLACES_SHOWN = 5


class RulesError(Exception):
    """A file, cell or layer that the rules can't be measured on."""


@dataclass
class Result:
    rule: str
    count: int
    places: list
    note: str = ""


# ---------------------------------------------------------------------------
# layout access
# ---------------------------------------------------------------------------
def read_cell(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: cannot read ({error})") from None
    name = name or path.stem
    cell = layout.cell(name)
    if cell is None or cell.bbox().empty():
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise RulesError(f"{path}: no cell {name} with shapes (top cells: {tops})")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def place_of(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; {box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
# N+ and the tie follow the kit's own deck: N+ is Activ without pSD or the
# nSD block, p-well is everything out of NWell and the PWell block. A p+
# area without a contact ties nothing, so a tie must carry a Cont.
def latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RulesError(f"{cell.name}: LU.b needs Activ {ACTIV[0]}/{ACTIV[1]}, which the cell does not hold")

    psd = region(layout, cell, PSD)
    pwell = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = ((activ & psd) & pwell).merged().interacting(region(layout, cell, CONT))

    # Inscribed polygon with a vertex on each axis: at most 25 nm short of
    # the reach between vertices, never beyond it.
    radius = um(layout, TIE_REACH)
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    far = (n_plus - reach).merged()
    places = [place_of(layout, polygon.bbox()) for polygon in far.each()]
    note = "" if not n_plus.is_empty() else "no N+ Activ in p-well"
    return Result("LU.b", far.count(), places, note)


# ---------------------------------------------------------------------------
# wide-metal spacing
# ---------------------------------------------------------------------------
# The wide part of a line is what survives shrinking by half the width and
# growing back, so a line of exactly that width is not wide. The space is
# then checked from every line to that wide part, with a projected run over
# the limit, as the kit's deck does.
def wide_spacing(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.metal])
    if metal.is_empty():
        return Result(rule.name, 0, [], f"no {rule.metal} in cell")
    half = um(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return Result(rule.name, 0, [], f"no {rule.metal} wider than {rule.width:g} um")
    pairs = metal.separation_check(
        wide, um(layout, rule.space), False, db.Region.Projection, None, um(layout, rule.run) + 1, None
    )
    places = [place_of(layout, pair.bbox()) for pair in pairs.each()]
    return Result(rule.name, pairs.count(), places)


def measure(path, name=None):
    layout, cell = read_cell(path, name)
    if all(region(layout, cell, layer).is_empty() for layer in METALS.values()):
        raise RulesError(f"{cell.name}: the wide-metal rules need Metal1 to 5 or TopMetal2, and the cell holds none")
    results = [latchup(layout, cell)]
    results += [wide_spacing(layout, cell, rule) for rule in WIDE_RULES]
    return cell.name, results


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py", description="LU.b and wide-metal spacing of SG13G2 on GDS files")
    parser.add_argument("gds", nargs="+", help="GDS files, each with a top cell named after the file")
    parser.add_argument("--cell", help="top cell to measure, for a single file")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell needs exactly one GDS file")

    status = 0
    for path in args.gds:
        try:
            name, results = measure(path, args.cell)
        except RulesError as error:
            print(f"rules: error: {error}", file=sys.stderr)
            status = 2
            continue
        width = max(14, len(name))
        for result in results:
            note = f"  ({result.note})" if result.note else ""
            print(f"{name:<{width}} {result.rule:<7} {result.count:>5}{note}")
            for place in result.places[:PLACES_SHOWN]:
                print(f"{'':<{width}} {'':<7}       at {place} um")
            if result.count > PLACES_SHOWN:
                print(f"{'':<{width}} {'':<7}       and {result.count - PLACES_SHOWN} more")
            if result.count and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
