# ==============================================================================
# capm.py                No conductor across a MIM plate edge
# ==============================================================================

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lysro.checks import stopped
from lysro.checks.guard_ring import CheckFailure, read_layout
from lysro.layout.layers import CAPM, DIFF, LI, MET1, NWELL, POLY, TAP

# Layers that capm must not straddle (capm.10), by their kit names
RULE_LAYERS = (
    ("nwell", NWELL),
    ("diff",  DIFF),
    ("tap",   TAP),
    ("poly",  POLY),
    ("li1",   LI),
    ("met1",  MET1),
)


@dataclass
class Violation:
    layer:     str
    pair:      tuple
    crossings: list        # (x, y) in um, one for each run of capm edge in the shape

    def describe(self):
        points = " and ".join(f"({x:.3f}, {y:.3f})" for x, y in self.crossings)
        return f"{self.layer} {self.pair[0]}/{self.pair[1]} across capm at {points} um"


@dataclass
class Result:
    ok:         bool
    message:    str
    cell:       str
    violations: list = field(default_factory=list)
    plates:     int = 0


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def flat_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def edge_runs(edges):
    """Group edges that share end points into connected runs."""
    edges = list(edges.merged().each())
    parent = list(range(len(edges)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, edge in enumerate(edges):
        for point in (edge.p1, edge.p2):
            key = (point.x, point.y)
            if key in owner:
                parent[root(index)] = root(owner[key])
            else:
                owner[key] = index

    runs = {}
    for index, edge in enumerate(edges):
        runs.setdefault(root(index), []).append(edge)
    return list(runs.values())


def crossings(shape, capm, dbu):
    """Midpoint of the longest edge in every run of capm edge inside the shape, in um."""
    region = db.Region(shape)
    points = []
    for run in edge_runs(capm.edges().inside_part(region)):
        middles = [((edge.p1.x + edge.p2.x) / 2, (edge.p1.y + edge.p2.y) / 2, edge.length())
                   for edge in run]
        x, y, _ = max(middles, key=lambda middle: (middle[2], -middle[1], -middle[0]))
        points.append((x, y))

    # Corner-touching pieces merge into one polygon with a pinch, and a pinch
    # on a capm edge leaves no run. The overlap then stands for the crossing.
    if not points:
        centre = (region & capm).bbox().center()
        points.append((centre.x, centre.y))

    return sorted((round(x * dbu, 4), round(y * dbu, 4)) for x, y in points)


def straddling(layout, cell, capm):
    """Every merged shape of a rule layer that overlaps capm and is not inside it."""
    violations = []
    for name, pair in RULE_LAYERS:
        region = flat_region(layout, cell, pair)

        # Straddling is taken as crossing an edge. A shape that abuts a plate
        # from outside shares no area with it and is not taken, and one that
        # reaches a plate edge from inside counts as inside.
        for shape in region.overlapping(capm).not_inside(capm).each():
            violations.append(Violation(name, pair, crossings(shape, capm, layout.dbu)))
    violations.sort(key=lambda violation: (violation.crossings[0], violation.layer))
    return violations


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def run_check(path, cell_name):
    layout = read_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckFailure(f"cell {cell_name} not found in {path}")

    capm = flat_region(layout, cell, CAPM)
    if capm.is_empty():
        return [], 0
    return straddling(layout, cell, capm), capm.count()


def check(gds_path, cell=None):
    path = os.fspath(gds_path)
    cell = cell or Path(path).stem

    def result(ok, detail, violations=(), plates=0):
        verdict = "PASS" if ok else "FAIL"
        return Result(ok, f"CAPM.10 {verdict}: {cell}: {detail}", cell, list(violations), plates)

    try:
        violations, plates = run_check(path, cell)
    except CheckFailure as failure:
        return result(False, str(failure))
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        return result(False, stopped(error))

    if plates == 0:
        return result(True, "no capm in the cell")
    noun = "capm plate" if plates == 1 else "capm plates"
    if violations:
        count = "shape" if len(violations) == 1 else "shapes"
        tally = Counter(violation.layer for violation in violations)
        layers = ", ".join(f"{name} {tally[name]}" for name, _ in RULE_LAYERS if name in tally)
        return result(False, f"{len(violations)} {count} across {plates} {noun} ({layers})",
                      violations, plates)
    layers = ", ".join(name for name, _ in RULE_LAYERS)
    return result(True, f"{plates} {noun}, no {layers} shape across an edge", plates=plates)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.capm",
        description="Check capm.10 (no nwell, diff, tap, poly, li1 or met1 shape across a "
                    "capm edge) on every GDS file, whose cell is the file name's stem.")
    parser.add_argument("gds", nargs="*", help="GDSII files")
    arguments = parser.parse_args(argv)

    if not arguments.gds:
        print("CAPM.10 FAIL: no GDS file given")
        return 1

    passed = True
    for path in arguments.gds:
        result = check(path)
        print(result.message)
        for violation in result.violations:
            print(f"    {violation.describe()}")
        sys.stdout.flush()
        passed = passed and result.ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
