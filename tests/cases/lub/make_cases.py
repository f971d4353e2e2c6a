#!/usr/bin/env python3
# LU.b test layouts

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
NWELL = (31, 0)

# The tie in every case: 2 um of P+ active at the origin with one contact
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (CONT, (0.92, 0.92, 1.08, 1.08))]

# Each case: its shapes in um and whether the check must pass
CASES = {
    "strip_far": (TIE + [(ACTIV, (5, 0, 60, 1))], False),
    "island_40": (TIE + [(ACTIV, (40, 0, 41, 1))], False),
    "strip_near": (TIE + [(ACTIV, (3, 0, 15, 1))], True),
    "nwell_far": (TIE + [(ACTIV, (100, 0, 110, 1)), (NWELL, (98, -2, 112, 3))], True),
    "tie_without_contact": ([(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (ACTIV, (3, 0, 10, 1))], False),
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, (left, bottom, right, top_edge) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
    folder.mkdir(parents=True, exist_ok=True)
    for name, (shapes, must_pass) in CASES.items():
        print(f"make_cases: wrote {write(name, shapes, folder)}, must {'pass' if must_pass else 'fail'}")


if __name__ == "__main__":
    main()
