#!/usr/bin/env python3
"""Check the kit's wide-line spacing rules on drawn cells.

Rules e and f of Metal1 and of Metal(n), n = 2 to 5, in the kit's design rules
set a larger space beside a line wider than a width, over a parallel run longer
than a length. The kit's KLayout deck measures every metal shape against the
wide parts of its layer, and flags a narrow line beside a wide one but not two
lines that are both wide. This check measures the wide part of each line
against every other line of its layer. Widths, lengths and spaces come from
the kit's rule table and layers from its layer definitions, both in the deck's
folder.

Usage: wide_space.py [--deck DIR] GDS [GDS ...]

Each GDS is checked in the cell named as the file. Prints one line per marker and
one per cell; exits 1 on a marker, 2 on an input that can't be read.
"""

import argparse
import json
import os
import re
import sys

import klayout.db as db

DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks")

# Rule name, the deck's layer name, and the keys of its space, width and run length
RULES = [("M1.e", "metal1_drw", "M1_e"), ("M1.f", "metal1_drw", "M1_f")] + [
    (f"M{n}.{r}", f"metal{n}_drw", f"Mn_{r}") for n in range(2, 6) for r in "ef"
]


class InputError(Exception):
    pass


def read_deck(folder):
    """The rules as (name, (layer, datatype), space, width, run) in um, from the deck's files."""
    try:
        with open(os.path.join(folder, "sg13g2_tech_default.json")) as f:
            table = json.load(f)
        with open(os.path.join(folder, "layers_def.drc")) as f:
            layers = dict(
                (m.group(1), (int(m.group(2)), int(m.group(3))))
                for m in re.finditer(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", f.read(), re.M)
            )
        values = table["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as problem:
        raise InputError(f"can't read the kit's deck in {folder}: {problem}")
    rules = []
    for name, layer, key in RULES:
        if layer not in layers:
            raise InputError(f"{name}: no layer {layer} in the deck's layer definitions")
        try:
            space, width, run = (float(values[k]) for k in (key, key + "_w", key + "_cr"))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{name}: no {key}, {key}_w and {key}_cr in the deck's rule table")
        rules.append((name, layers[layer], space, width, run))
    return rules


def markers(metal, space, width, run, dbu):
    """Edge pairs of the merged metal closer than space, over a run longer than run, beside a
    line wider than width."""
    half = int(round(width / 2 / dbu))
    # The parts of the layer wider than width, as the kit's deck finds them
    wide = metal.sized(-half).sized(half)
    found = {}
    for line in metal.each():
        own = db.Region(line)
        part = wide & own
        if part.is_empty():
            continue
        pairs = part.separation_check(
            metal - own,
            int(round(space / dbu)),
            metrics=db.Metrics.Projection,
            min_projection=int(round(run / dbu)) + 1,
        )
        for pair in pairs.each():
            # A pair of two wide lines is found from both sides: keep it once
            key = tuple(sorted([str(pair.first), str(pair.second)]))
            found[key] = pair
    return [found[k] for k in sorted(found)]


def check(path, rules):
    """Print and count the markers of one GDS, in the cell named as the file."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise InputError(f"{path}: can't read it as GDS: {problem}")
    name = os.path.splitext(os.path.basename(path))[0]
    if not layout.has_cell(name):
        raise InputError(f"{path}: no cell {name}")
    cell = layout.cell(name)
    count = 0
    seen = 0
    for rule, (number, datatype), space, width, run in rules:
        # A rule on a layer that the cell doesn't use has nothing to measure
        layer = layout.find_layer(number, datatype)
        metal = db.Region() if layer is None else db.Region(cell.begin_shapes_rec(layer)).merged()
        if metal.is_empty():
            continue
        seen += 1
        for pair in markers(metal, space, width, run, layout.dbu):
            box = pair.bbox()
            centre = box.center()
            print(
                f"{name}: {rule}: {pair.distance() * layout.dbu:.3f} um beside a line wider than "
                f"{width} um, over a run of more than {run} um, against {space} um, at "
                f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"
            )
            count += 1
    if not seen:
        raise InputError(f"{path}: cell {name} has no metal on any checked layer")
    unused = len(rules) - seen
    rest = f", {unused} on layers that the cell doesn't use" if unused else ""
    print(f"{name}: {count} marker(s); {seen} of {len(rules)} rules measured{rest}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", help="the kit's DRC rule-deck folder")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    folder = args.deck
    if folder is None:
        if "PDK_ROOT" not in os.environ:
            print("wide_space: PDK_ROOT is not set", file=sys.stderr)
            return 2
        folder = os.path.join(os.environ["PDK_ROOT"], DECK)
    try:
        rules = read_deck(folder)
        total = sum(check(path, rules) for path in args.gds)
    except InputError as problem:
        print(f"wide_space: {problem}", file=sys.stderr)
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
