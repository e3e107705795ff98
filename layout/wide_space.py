"""Wide-line spacing rules of the SG13G2 Layout Rules on a drawn cell.

The kit's KLayout deck, which signoff's drc runs, checks these rules as a separation between
the metal and its own wide part. KLayout's two-layer separation skips a pair of lines that are
both wide, so two lines wider than the rule's width pass at any space down to the plain one
(signoff/pending, row wide_space_deck). This check stands in for the rules of that form: it
takes every pair of facing edges of one metal closer than the rule's space over a run longer
than the rule's, and keeps the pairs in which at least one edge lies on a part of the metal
wider than the rule's width. The wide part is found as the deck finds it, by shrinking the
metal by half that width and growing it back.

    python3 layout/wide_space.py build/gds/ravik_refcore.gds

Prints one line a rule and one a violation, and exits 1 on any violation or on a file that
cannot be read.
"""
import sys

import klayout.db as db

# rule, GDS layer, space (um), width that a line must exceed, run that the pair must exceed:
# SG13G2 Layout Rules, sections 5.16 (Metal1), 5.17 (Metal(n)) and 5.25 (TopMetal2, TM2.bR)
RULES = [
    ("M1.e", (8, 0), 0.22, 0.30, 1.0),
    ("M1.f", (8, 0), 0.60, 10.0, 10.0),
]
for metal, layer in (("M2", 10), ("M3", 30), ("M4", 50), ("M5", 67)):
    RULES += [
        (metal + ".e", (layer, 0), 0.24, 0.39, 1.0),
        (metal + ".f", (layer, 0), 0.60, 10.0, 10.0),
    ]
RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))


def nm(um):
    return int(round(um * 1000))


def violations(metal, space, width, run):
    """Edge pairs of the merged region `metal` (1 nm units) that break one rule."""
    wide_edges = metal.sized(-nm(width) // 2).sized(nm(width) // 2).edges()
    pairs = metal.space_check(nm(space), False, db.Metrics.Euclidian, None, nm(run) + 1, None)
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not (sides & wide_edges).is_empty():
            found.append(pair)
    return found


def check(path):
    """[(rule of RULES, shapes on the layer, [(x, y, gap)])] for the top cell of the GDS at `path`, in um."""
    layout = db.Layout()
    layout.read(path)
    if len(layout.top_cells()) != 1:
        raise SystemExit("%s: expected one top cell, found %d" % (path, len(layout.top_cells())))
    top = layout.top_cell()
    results = []
    for rule in RULES:
        _, (layer, datatype), space, width, run = rule
        index = layout.find_layer(layer, datatype)
        metal = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        places = []
        for pair in violations(metal, space, width, run):
            box = pair.bbox()
            places.append((box.center().x / 1000, box.center().y / 1000, pair.distance() / 1000))
        results.append((rule, metal.count(), sorted(places)))
    return results


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: wide_space.py CELL.gds")
    results = check(argv[1])
    total = 0
    for rule, shapes, places in results:
        print("%-7s %.2f um beside a line wider than %g um over more than %g um: %d shapes, %d violations"
              % (rule[0], rule[2], rule[3], rule[4], shapes, len(places)))
        for x, y, gap in places:
            print("        at (%.3f, %.3f) um, space %.3f um" % (x, y, gap))
        total += len(places)
    print("wide_space: %d violations in %s" % (total, argv[1]))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
