#!/usr/bin/env python3
# Checkerboard preload typist

import argparse
from pathlib import Path


def preload(rows, columns, instance):
    lines = [f"* Checkerboard preload of the {rows} x {columns} array, typed out by scripts/type_checkerboard.py",
             "* q is high where row and column have equal parity"]
    for row in range(rows):
        for column in range(columns):
            high, low = ("q", "qb") if (row + column) % 2 == 0 else ("qb", "q")
            cell = f"{instance}.xr{row}c{column}"
            lines.append(f".ic v({cell}.{high})={{vret}} v({cell}.{low})=0")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--columns", type=int, default=16)
    parser.add_argument("--instance", default="xarray")
    parser.add_argument("--out", default="build/benches/checkerboard_ic.sp")
    args = parser.parse_args()
    print(f"writing {args.out}: {args.rows} x {args.columns} checkerboard")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(preload(args.rows, args.columns, args.instance))
