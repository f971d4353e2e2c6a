#!/usr/bin/env python3
# N+ to substrate tie distance check (LU.b)

import argparse
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LIMIT_UM = 20.0


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def check(gds):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)

    # Split the diffusion into N+ and substrate ties, both outside the N-well
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell

    # Every part of every N+ area must lie within the limit of a tie
    reach = ties.sized(int(round(LIMIT_UM / layout.dbu)))
    far = nplus - reach
    print(f"{gds}: {nplus.count()} N+ areas, {ties.count()} substrate ties, {far.count()} N+ parts beyond {LIMIT_UM:g} um")
    for polygon in list(far.each())[:10]:
        box = polygon.bbox().to_dtype(layout.dbu)
        print(f"  beyond: {box}")
    if nplus.is_empty():
        print("error: no N+ area found")
        return 1
    return 1 if not far.is_empty() else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args()
    sys.exit(max(check(gds) for gds in args.gds))
