#!/usr/bin/env python3
"""The wide-line spaces of Metal1 to Metal5 (M1.e, M1.f, Mn.e and Mn.f) of a layout.

Each rule reads: beside a line wider than W, over a parallel run of more than R, lines
keep a space of at least S. The kit's deck (rule tables 5.16 and 5.17) checks them as
metal.sep(wide_part, S, projection_limits(R + 1 nm, nil)), where the wide part is the
metal opened by W/2. The wide part is also a shape of the first input, and KLayout's
check lets a shape shield the edges behind it by default, so the copy of a wide line
shields it: in that form KLayout 0.30.8 passes two Metal1 lines, both wider than W,
185 nm apart over 1.95 um (tests/test_wide_space.py draws the case). Here the check
runs without shielding, and a pair is dropped only where other metal lies between its
two edges, which is what shielding is for. The values W, S and R come from the deck's
own rule table (a JSON file).

Usage: wide_space.py --rules JSON --gds FILE --top CELL [--top CELL ...]
Prints each rule's count and its first markers, then a total line for each top cell.
Exit 0 when every top cell is clean, 1 for a fault or an input that can't be read or
judged (a missing file, a missing cell, a cell without metal, a missing rule value).
"""
import argparse
import json
import sys

import klayout.db as db

# (layer name, GDS layer, datatype, prefix of the rule table's keys, rule name prefix)
METALS = (
    ("Metal1", 8, 0, "M1", "M1"),
    ("Metal2", 10, 0, "Mn", "M2"),
    ("Metal3", 30, 0, "Mn", "M3"),
    ("Metal4", 50, 0, "Mn", "M4"),
    ("Metal5", 67, 0, "Mn", "M5"),
)
RULES = ("e", "f")
MARKERS_SHOWN = 5


class Unjudged(Exception):
    pass


def rule_values(path):
    """{(key prefix, rule): (space, width, run)} in nm, from the deck's rule table"""
    try:
        with open(path) as handle:
            table = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise Unjudged(f"{path}: no rule table ({error})") from error
    values = {}
    for prefix in ("M1", "Mn"):
        for rule in RULES:
            keys = (f"{prefix}_{rule}", f"{prefix}_{rule}_w", f"{prefix}_{rule}_cr")
            try:
                space, width, run = (float(table[key]) for key in keys)
            except (KeyError, TypeError, ValueError) as error:
                raise Unjudged(f"{path}: no usable value for {error} among {', '.join(keys)}") from error
            if min(space, width, run) <= 0:
                raise Unjudged(f"{path}: {', '.join(keys)} must be positive")
            values[(prefix, rule)] = tuple(round(value * 1000) for value in (space, width, run))
    return values


def faults(metal, space, width, run):
    """Edge pairs closer than space, with a projection of more than run, between a line
    and the part of the metal wider than width (all in database units of 1 nm)"""
    if width % 2:
        raise Unjudged(f"a width of {width} nm does not halve on the 1 nm grid")
    merged = metal.merged()
    wide = merged.sized(-(width // 2)).sized(width // 2)
    pairs = merged.separation_check(
        wide, space, False, db.Region.Projection, None, run + 1, None, False)
    # Two wide lines give a pair from each side; each is kept once. Where only part of a
    # line is wide, the two may differ in length and both stay.
    found = {}
    for pair in pairs.each():
        if (db.Region(pair.polygon(0)) & merged).is_empty():
            found[tuple(sorted([ends(pair.first), ends(pair.second)]))] = pair
    return [found[key] for key in sorted(found)]


def ends(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def judge(layout, top, values):
    """[(rule name, text, [markers])] for one top cell"""
    if layout.dbu != 0.001:
        raise Unjudged(f"the layout's unit is {layout.dbu} um, not 1 nm")
    cell = layout.cell(top)
    if cell is None:
        raise Unjudged(f"no cell {top} in the layout")
    results = []
    shapes = 0
    for name, layer, datatype, prefix, rule_prefix in METALS:
        index = layout.find_layer(layer, datatype)
        metal = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes += metal.count()
        for rule in RULES:
            space, width, run = values[(prefix, rule)]
            found = faults(metal, space, width, run) if not metal.is_empty() else []
            text = (f"{name}: {space} nm beside a line wider than {width} nm, "
                    f"over a run of more than {run} nm")
            results.append((f"{rule_prefix}.{rule}", text, found))
    if shapes == 0:
        raise Unjudged(f"{top} has no shapes on Metal1 to Metal5")
    return results


def marker(pair):
    box = pair.bbox()
    return f"({box.center().x / 1000:.3f}, {box.center().y / 1000:.3f}) {pair.distance() / 1000:.3f} um apart"


def main(arguments):
    parser = argparse.ArgumentParser(prog="wide_space.py", description=__doc__.splitlines()[0])
    parser.add_argument("--rules", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", action="append", required=True)
    try:
        options = parser.parse_args(arguments)
    except SystemExit as stop:
        return 2 if stop.code else 0
    try:
        values = rule_values(options.rules)
        layout = db.Layout()
        try:
            layout.read(options.gds)
        except RuntimeError as error:
            raise Unjudged(f"{options.gds}: unreadable ({error})") from error
        verdicts = [(top, judge(layout, top, values)) for top in options.top]
    except Unjudged as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 1
    status = 0
    for top, results in verdicts:
        total = 0
        for rule, text, found in results:
            total += len(found)
            if found:
                print(f"{top}: {rule} {len(found)} ({text})")
                for pair in found[:MARKERS_SHOWN]:
                    print(f"{top}:   {rule} at {marker(pair)}")
        print(f"{top}: {total} wide-line space errors")
        status = status or (1 if total else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
