#!/usr/bin/env python3
"""Writes the layouts that the tie reach tests read, into the folder given.

Each case is a few rectangles on the kit's layers, in um: Activ 1/0, Cont 6/0, pSD 14/0 and
NWell 31/0. A diffusion is 30 um by 2 um, so its middle lies 15.6 um from ties at both ends and
30.6 um from a tie at one end.
"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def tie(x, kind, contact=True):
    """A 0.4 um tie at x, p (pSD) or n, with one contact unless told."""
    shapes = [(ACTIV, x, 0.0, x + 0.4, 2.0)]
    if kind == "p":
        shapes.append((PSD, x - 0.03, -0.03, x + 0.43, 2.03))
    if contact:
        shapes.append((CONT, x + 0.12, 0.92, x + 0.28, 1.08))
    return shapes


NPLUS = [(ACTIV, 0.0, 0.0, 30.0, 2.0)]
PPLUS_WELL = [(NWELL, -2.0, 4.0, 32.0, 10.0), (ACTIV, 0.0, 6.0, 30.0, 8.0), (PSD, -0.03, 5.97, 30.03, 8.03)]


def shifted(shapes, dy):
    return [(layer, x1, y1 + dy, x2, y2 + dy) for layer, x1, y1, x2, y2 in shapes]


CASES = {
    # N+ diffusion with a substrate tie at each end, and a P+ one in a well tied at each end
    "ties_pass": NPLUS + tie(-1.0, "p") + tie(30.6, "p") + PPLUS_WELL
    + shifted(tie(-1.0, "n") + tie(30.6, "n"), 6.0),
    # the far end of the N+ diffusion lies 30.6 um from its one tie
    "ties_far": NPLUS + tie(-1.0, "p"),
    "ties_none": NPLUS,
    # a tie without a contact is no tie
    "ties_no_contact": NPLUS + tie(-1.0, "p", contact=False) + tie(30.6, "p", contact=False),
    # the P+ diffusion's well is tied at one end only
    "ties_well_far": PPLUS_WELL + shifted(tie(-1.0, "n"), 6.0),
    # ties alone, and no diffusion that needs one
    "ties_only": tie(-1.0, "p"),
    "ties_no_activ": [(NWELL, 0.0, 0.0, 5.0, 5.0)],
}


def write(folder, name, shapes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(name if index == 0 else f"{name}_{index}")
        for (layer, datatype), x1, y1, x2, y2 in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(folder / f"{name}.gds"))


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, shapes in CASES.items():
        write(folder, name, shapes)
    write(folder, "ties_two_tops", CASES["ties_pass"], tops=2)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: tie_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
