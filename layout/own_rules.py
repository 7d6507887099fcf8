#!/usr/bin/env python3
"""Strict LU.b and wide-line spacing check of an SG13G2 GDS, flattened from its top cell."""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, min space, wider than, parallel run above (um)
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path} ({error})") from error
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"no cell {top_name} in {path}")

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return layout, regions


def missing_layers(regions):
    # A layer counts as missing when the flattened top cell holds no shape on it. Metal1 is
    # needed always. GatPoly (a transistor or poly resistor) needs Activ and pSD, because
    # its substrate ties are P+ active. A gate on P+ active (a PMOS) needs NWell. Metal2 to
    # TopMetal2 may be empty, and an NMOS-only cell may have no NWell.
    needed = ["Metal1"]
    if not regions["GatPoly"].is_empty():
        needed += ["Activ", "pSD"]
        if not (regions["GatPoly"] & regions["Activ"] & regions["pSD"]).is_empty():
            needed.append("NWell")
    return [name for name in needed if regions[name].is_empty()]


def disc(radius, points=256):
    # Vertices sit on the circle and are truncated toward its centre, so the grown ties
    # never reach past the rule. Between vertices they fall short by at most 3 nm, which
    # can only add a sliver of error, never hide one.
    vertices = []
    for step in range(points):
        angle = 2 * math.pi * step / points
        vertices.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(vertices)


def tie_violations(regions, dbu):
    # same derivation as the kit's deck: PWell is everything outside NWell and PWell:block
    active = regions["Activ"] - regions["NWell"] - regions["PWell:block"]
    nplus = active - regions["pSD"] - regions["nSD:block"]
    ties = active & regions["pSD"]

    covered = ties.minkowski_sum(disc(round(TIE_REACH / dbu)))
    far = (nplus - covered).merged()
    what = f"N+ more than {TIE_REACH:g} um from a tie"
    return [("LU.b", "Activ", what, polygon.bbox()) for polygon in far.each()]


def spacing_violations(regions, dbu):
    found = []
    for rule, layer, space, width, run in SPACING:
        metal = regions[layer]
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)

        # Shielding is off. With it on, KLayout lets each wide line's own edges hide it from
        # the other wide lines, and every wide-to-wide space goes unreported.
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Euclidian, None,
            round(run / dbu) + 1, None, False)

        # both directions of a wide-to-wide pair give the same box
        spaces = {}
        for pair in pairs.each():
            spaces[pair.bbox()] = min(pair.distance(), spaces.get(pair.bbox(), pair.distance()))
        for box in sorted(spaces, key=lambda box: (box.left, box.bottom, box.right, box.top)):
            found.append((rule, layer, f"space {spaces[box] * dbu:.3f} um", box))
    return found


def main():
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit status is 0 when clean, 1 on violations, and 2 when the layout could not be "
               "checked (missing file, cell or layer, or unreadable input).")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("top", help="top cell name")
    args = parser.parse_args()

    # the regions read their shapes from the layout, so it must stay alive until the end
    try:
        layout, regions = load(args.gds, args.top)
    except CheckError as error:
        print(f"own_rules: {args.top} not checked: {error}")
        return 2
    missing = missing_layers(regions)
    if missing:
        print(f"own_rules: {args.top} not checked: no shapes on {', '.join(missing)}")
        return 2

    dbu = layout.dbu
    violations = tie_violations(regions, dbu) + spacing_violations(regions, dbu)
    for rule, layer, what, box in violations:
        area = box.to_dtype(dbu)
        print(f"{rule:<7} {layer:<10} {what} at ({area.left:.3f}, {area.bottom:.3f})"
              f" to ({area.right:.3f}, {area.top:.3f})")
    rules = len(SPACING) + 1
    print(f"own_rules: {args.top}: {len(violations)} violation(s) of {rules} rules")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
