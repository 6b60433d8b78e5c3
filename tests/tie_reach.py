#!/usr/bin/env python3
"""Latch-up tie reach of drawn layouts.

The kit's latch-up rules LU.a and LU.b hold every part of a P+ diffusion in an n-well, and of
an N+ diffusion in the substrate, within 20 um of a tie of its own well. The kit's DRC deck
passes a diffusion once any part of it is in reach, so a long or many-row device can leave its
far rows out of reach; this check measures every part. Layers and derivations follow the kit's
DRC deck: N+ is Activ without pSD or nSD:block, the substrate is all that is not NWell or
PWell:block, and a tie is a diffusion of the well's own type, in that well, with a contact.

Prints, for each layout and rule, the diffusions found and how far the farthest part lies from
a tie. Exit 0 when every part is in reach, 1 when a part is not, 2 when a layout can't be read.
"""
import math
import sys

USAGE = "usage: tie_reach.py LAYOUT.gds..."
LIMIT_UM = 20.0
STEP_UM = 0.01  # resolution of the farthest distance
CIRCLE_POINTS = 128  # reach polygon, inscribed in the circle, so it never reaches too far

ACTIV, CONT, NWELL, PSD = (1, 0), (6, 0), (31, 0), (14, 0)
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)


class LayoutError(Exception):
    pass


def fail(message, status):
    print(f"tie_reach: {message}", file=sys.stderr)
    sys.exit(status)


try:
    import klayout.db as db
except ImportError:
    fail("KLayout's Python module (klayout.db) is not importable by this Python", 2)


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def reach_shape(um, dbu):
    """A polygon inscribed in the circle of radius um, centred on the origin."""
    radius = um / dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def out_of_reach(diffusion, ties, um, dbu):
    return diffusion - ties.minkowski_sum(reach_shape(um, dbu))


def farthest(diffusion, ties, dbu):
    """Distance in um, to STEP_UM, beyond which no part of the diffusion lies. It is at most
    LIMIT_UM exactly when every part lies within LIMIT_UM, the first distance tried."""
    low, high = 0.0, LIMIT_UM
    while not out_of_reach(diffusion, ties, high, dbu).is_empty():
        low, high = high, 2 * high
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if out_of_reach(diffusion, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def rules(layout, cell):
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError("no Activ")
    cont = region(layout, cell, CONT)
    nwell = region(layout, cell, NWELL)
    psd = region(layout, cell, PSD)
    substrate = db.Region(cell.bbox().enlarged(1, 1)) - region(layout, cell, PWELL_BLOCK) - nwell
    nplus = activ - psd - region(layout, cell, NSD_BLOCK)
    pplus = activ & psd
    return [
        ("LU.b", "N+ diffusions in the substrate", "substrate tie",
         nplus & substrate, (pplus & substrate).interacting(cont)),
        ("LU.a", "P+ diffusions in an n-well", "well tie",
         pplus & nwell, (nplus & nwell).interacting(cont)),
    ]


def check(path):
    """Prints the figures of one layout; returns its misses."""
    layout, cell = read(path)
    dbu = layout.dbu
    misses = []
    try:
        found = rules(layout, cell)
    except LayoutError as error:
        raise LayoutError(f"{path}: {error}")
    for rule, what, tie, diffusion, ties in found:
        count = diffusion.count()
        if count == 0:
            print(f"{path}: {rule} {what}: none")
            continue
        if ties.is_empty():
            misses.append(f"{path}: {rule}: {what}: {count}, and no {tie}")
            continue
        distance = farthest(diffusion, ties, dbu)
        if distance <= LIMIT_UM:
            print(f"{path}: {rule} {what}: {count}, farthest part {distance:.2f} um from a {tie} "
                  f"(limit {LIMIT_UM:g} um)")
            continue
        far = out_of_reach(diffusion, ties, LIMIT_UM, dbu)
        places = ", ".join(f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f})"
                           for box in (polygon.bbox() for polygon in far.each()))
        misses.append(f"{path}: {rule}: {what}: parts beyond {LIMIT_UM:g} um of a {tie}: {far.count()}, "
                      f"farthest {distance:.2f} um, at {places}")
    return misses


def main(paths):
    if not paths or any(path.startswith("-") for path in paths):
        print(USAGE, file=sys.stderr)
        return 2
    misses = []
    for path in paths:
        try:
            misses += check(path)
        except LayoutError as error:
            fail(str(error), 2)
    for miss in misses:
        print(f"tie_reach: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
