"""Space beside wide metal lines (rules M1.e, M1.f, Mn.e and Mn.f of Metal2 to Metal5) in a drawn cell.

The kit's KLayout deck, as installed here and as signoff runs it, reports none of these rules even where a space
is drawn well under them, so this check stands in for them. A space is a miss where it is under the rule's space,
where at least one of the two facing edges bounds a part of a line at least the rule's width across, and where the
two edges run side by side over more than the rule's run (projection). Figures from the SG13G2 layout rules,
sections 5.16 and 5.17.
"""
import sys

import klayout.db as db

# rule, layer, width of the wide line, parallel run, least space (um)
RULES = [("M1.e", (8, 0), 0.3, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.6)]
for name, layer in (("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0))):
    RULES += [(f"{name}.e", layer, 0.39, 1.0, 0.24), (f"{name}.f", layer, 10.0, 10.0, 0.6)]


class SpaceError(Exception):
    pass


def load(gds, top):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise SpaceError(f"{gds}: not a readable layout: {error}") from error
    cell = layout.cell(top)
    if cell is None:
        raise SpaceError(f"{gds}: no cell {top}")
    return layout, cell


def misses(layout, cell, rule):
    """Centres of the spaces in um that break one rule, sorted."""
    _, (number, datatype), width, run, space = rule
    dbu = layout.dbu
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    half = int(round(width / 2 / dbu))
    # a line at least width across survives shrinking and growing by half the width
    wide_edges = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection, None,
                              int(round(run / dbu)) + 1, None)
    found = []
    for pair in pairs.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            centre = pair.bbox().center()
            found.append((round(centre.x * dbu, 4), round(centre.y * dbu, 4)))
    return sorted(found)


def main(argv):
    if len(argv) != 3:
        print("usage: wide_space.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    gds, top = argv[1:]
    try:
        layout, cell = load(gds, top)
    except SpaceError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 1
    total = 0
    for rule in RULES:
        found = misses(layout, cell, rule)
        total += len(found)
        places = ", ".join(f"({x:g}, {y:g})" for x, y in found[:3])
        print(f"{rule[0]}: {len(found)}" + (f" at {places}" + (" and more" if len(found) > 3 else "") if found else ""))
    print(f"{top}: {total} spaces beside wide lines under the rule over {len(RULES)} rules")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
