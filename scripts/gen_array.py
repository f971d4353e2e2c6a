#!/usr/bin/env python3
# Array netlist typist

import argparse
from pathlib import Path


def array(rows, columns, name="sibra_array"):
    ports = [f"BL{c}" for c in range(columns)] + [f"BLB{c}" for c in range(columns)] + [f"WL{r}" for r in range(rows)] + ["VDDA", "VSS"]
    lines = [f"* SIBRA {name}, {rows} x {columns} bit cells, typed out by scripts/gen_array.py; edit that script, not this file", ""]
    head = f".subckt {name}"
    for start in range(0, len(ports), 16):
        lines.append(("+ " if start else head + " ") + " ".join(ports[start:start + 16]))
    for r in range(rows):
        for c in range(columns):
            lines.append(f"xr{r}c{c} BL{c} BLB{c} WL{r} VDDA VSS sibra_bitcell")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--rows", type=int, default=16)
    parser.add_argument("--columns", type=int, default=16)
    parser.add_argument("--name", default="sibra_array", help="subcircuit name")
    parser.add_argument("--out", default="spice/sibra_array.sp")
    args = parser.parse_args()
    print(f"writing {args.out}: {args.name}, {args.rows} x {args.columns} cells")
    Path(args.out).write_text(array(args.rows, args.columns, args.name))
