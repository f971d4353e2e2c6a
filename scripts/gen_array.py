#!/usr/bin/env python3
# Array netlist typist

import argparse
from pathlib import Path

# A local wordline runs as a Metal3 track over every tile of its row, and the extracted tile
# holds only its own 10.08 um of it, so each track gets the rest as a wire load.
TILE_WIDTH_UM = 10.08
TRACK_FF_PER_UM = 0.2


def array(rows, columns, name="sibra_array", words=1):
    """The array of bit cells; with words above one, row r carries one local wordline for each word w, WL(words x r + w), on columns w, words + w, ..."""
    wordlines = rows * words
    ports = [f"BL{c}" for c in range(columns)] + [f"BLB{c}" for c in range(columns)] + [f"WL{n}" for n in range(wordlines)] + ["VDDA", "VSS"]
    kind = f", a wordline per word ({words} a row)" if words > 1 else ""
    lines = [f"* SIBRA {name}, {rows} x {columns} bit cells{kind}, typed out by scripts/gen_array.py; edit that script, not this file", ""]
    head = f".subckt {name}"
    for start in range(0, len(ports), 16):
        lines.append(("+ " if start else head + " ") + " ".join(ports[start:start + 16]))
    for r in range(rows):
        for c in range(columns):
            lines.append(f"xr{r}c{c} BL{c} BLB{c} WL{r * words + c % words} VDDA VSS sibra_bitcell")
    if words > 1:
        track_ff = (columns - columns // words) * TILE_WIDTH_UM * TRACK_FF_PER_UM
        lines += ["", f"* track of each local wordline over the {columns - columns // words} tiles of the other words"]
        lines += [f"cwl{n} WL{n} VSS {track_ff:.4g}f" for n in range(wordlines)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--columns", type=int, default=16)
    parser.add_argument("--words", type=int, default=1, help="words a row, each with its own local wordline")
    parser.add_argument("--name", default="sibra_array", help="subcircuit name")
    parser.add_argument("--out", default="spice/sibra_array.sp")
    args = parser.parse_args()
    if args.columns % args.words:
        parser.error("the columns must divide into the words of a row")
    print(f"writing {args.out}: {args.name}, {args.rows} x {args.columns} cells, {args.rows * args.words} wordlines")
    Path(args.out).write_text(array(args.rows, args.columns, args.name, args.words))
