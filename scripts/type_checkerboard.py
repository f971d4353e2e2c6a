#!/usr/bin/env python3
# Checkerboard preload of the array leakage bench

import argparse
from pathlib import Path

from type_benches import preload

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--instance", default="xarray")
    parser.add_argument("--out", default="build/benches/checkerboard_ic.sp")
    args = parser.parse_args()
    print(f"writing {args.out}: checkerboard of {args.instance}")
    # Take the inverse of the macro benches' checkerboard, so q is high where row and column
    # have equal parity, as leak_array.sp checks
    lines = ["* Checkerboard preload of the array, typed out by scripts/type_checkerboard.py"]
    lines += preload(inverse=True, level="{vret}", instance=args.instance)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
