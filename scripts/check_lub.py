#!/usr/bin/env python3
# Substrate tie reach of N+ active (LU.b)

# Layers of the SG13G2 map (libs.tech/klayout/tech/sg13g2.map): Activ 1/0, nSD block 7/21,
# pSD 14/0, Cont 6/0, NWell 31/0. N+ active is Activ outside pSD and outside the nSD block, as in
# the kit's deck. A substrate tie is Activ under pSD outside NWell that carries a contact: its tie
# to VSS through that contact is left to LVS.

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)
REACH_UM = 20.0

# Corners of the circle that sizes the ties. Its vertices lie on the circle, so the reach is never
# overstated and a sliver at the very edge of 20 um is reported rather than passed.
CIRCLE_POINTS = 64


class CheckError(RuntimeError):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius_dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def check(path, cell_name=None, reach_um=REACH_UM):
    """(N+ area outside NWell, ties, violations) as regions, and the layout's database unit."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    # pick the cell to check
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path} has no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]

    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise CheckError(f"{cell.name} in {path} holds no Activ (1/0), so there is nothing that the check can judge")
    psd, nwell = region(layout, cell, PSD), region(layout, cell, NWELL)

    # N+ outside NWell, and contacted P+ ties outside NWell
    nplus = activ - psd - region(layout, cell, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell
    ties = ties.interacting(region(layout, cell, CONT))

    # whatever N+ lies beyond the reach of every tie
    reach = ties.minkowski_sum(circle(reach_um / layout.dbu)) if not ties.is_empty() else db.Region()
    reach.merge()
    violations = nplus - reach
    violations.merge()
    return cell.name, nplus, ties, violations, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every part of every N+ area outside NWell lies within "
                                                 "20 um of a contacted substrate tie.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    print(f"check_lub: reading {args.gds}", flush=True)
    try:
        if not os.path.isfile(args.gds):
            raise CheckError(f"{args.gds} is missing")
        name, nplus, ties, violations, dbu = check(args.gds, args.cell)
    except CheckError as error:
        print(f"check_lub: error: {error}", file=sys.stderr)
        return 2

    print(f"check_lub: cell {name}, {nplus.count()} N+ areas outside NWell, {ties.count()} contacted substrate ties")
    print(f"lub_violations = {violations.count()}")
    for polygon in violations.each():
        box = polygon.bbox()
        print(f"  violation: ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um, "
              f"{polygon.area() * dbu * dbu:.3f} um2 beyond {REACH_UM:g} um of a tie")
    print("check_lub: " + ("pass" if violations.is_empty() else "fail"))
    return 0 if violations.is_empty() else 1


if __name__ == "__main__":
    sys.exit(main())
