"""Space beside wide metal lines in drawn cells: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

Each rule asks for a larger space where at least one of two lines is wider than a width and
their parallel run is longer than a length. The kit's KLayout deck, which the sign-off's drc
runs, reported a narrow line too close to a wide one but none of three pairs of lines that were
both wide and too close, in one-cell runs of its metal1 and metaln tables. This check stands in
for that case: the wide part of every metal polygon is checked against every other polygon of
the same metal, the narrower ones included; notches inside one polygon are not checked. Widths,
runs and spaces come from the kit's own rule table. Exit 1 on a fault, 2 when it can't run,
a cell with no shape on Metal1 to Metal5 among them.
"""

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

RULE_TABLE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# GDS layer of each metal, as the kit's layer definitions give them (drawing purpose 0)
METALS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67}


class CheckError(RuntimeError):
    """A cell or rule table that this check can't read."""


def rules(table_path):
    """(rule name, GDS layer, space, width, run) for each wide-line rule, in um."""
    try:
        table = json.loads(Path(table_path).read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"can't read the kit's rule table {table_path}: {error}") from error
    found = []
    for metal, layer in METALS.items():
        key = "M1" if metal == "M1" else "Mn"
        for letter in "ef":
            try:
                space, width, run = (float(table[f"{key}_{letter}{tail}"]) for tail in ("", "_w", "_cr"))
            except (KeyError, TypeError, ValueError) as error:
                raise CheckError(f"the kit's rule table has no usable {key}.{letter}: {error}") from error
            found.append((f"{metal}.{letter}", layer, space, width, run))
    return found


def top_cell(path):
    """The layout and its one top cell."""
    if not Path(path).is_file():
        raise CheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"can't read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def faults(path, table):
    """(rule, space, x, y) in um of each place where facing edges lie closer than their rule, in one cell,
    and the number of metal polygons looked at."""
    layout, top = top_cell(path)
    dbu = layout.dbu
    # two wide lines face each other from both sides: each place is reported once
    found = set()
    polygons = 0
    for name, layer, space, width, run in table:
        index = layout.find_layer(layer, 0)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index))
        metal.merge()
        if name.endswith(".e"):  # each metal has an e and an f rule: count its polygons once
            polygons += metal.count()
        half, gap = round(width / 2 / dbu), round(space / dbu)
        for polygon in metal.each():
            line = db.Region(polygon)
            # the parts wider than the rule's width, as the kit's deck takes them
            wide = line.sized(-half).sized(half)
            if wide.is_empty():
                continue
            others = metal.interacting(wide.sized(gap)) - line
            pairs = wide.separation_check(others, gap, False, db.Metrics.Euclidian, None,
                                          round(run / dbu) + 1, None)
            for pair in pairs.each():
                centre = pair.bbox().center()
                found.add((name, round(pair.distance() * dbu, 3), round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    if not polygons:
        raise CheckError(f"{path} has no shape on Metal1 to Metal5")
    return sorted(found), polygons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="drawn cells, one top cell each")
    parser.add_argument("--rules", help="the kit's rule table (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)
    if not args.rules and not os.environ.get("PDK_ROOT"):
        print("wide_space: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        table = rules(args.rules or Path(os.environ["PDK_ROOT"]) / RULE_TABLE)
        count = 0
        for path in args.gds:
            found, polygons = faults(path, table)
            for name, distance, x, y in found:
                print(f"wide_space: {Path(path).stem} {name}: {distance:.3f} um at ({x:.3f}, {y:.3f})")
            print(f"wide_space: {Path(path).stem}: {polygons} metal polygons, {len(found)} faults")
            count += len(found)
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    names = " ".join(name for name, *_ in table)
    print(f"wide_space: {len(args.gds)} cells, rules {names}: {count} faults")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
