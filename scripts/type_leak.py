#!/usr/bin/env python3
# Leakage bench typist

import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16
WIRE_FF = 25


def deck():
    bitlines = [f"bl{c}" for c in range(COLUMNS)]
    complements = [f"blb{c}" for c in range(COLUMNS)]
    lines = ["* SIBRA array leakage at the retention rail",
             "* typed out by scripts/type_leak.py; edit that script, not this file",
             "",
             ".include ../build/cells/sibra_bitcell.spice",
             ".include ../spice/sibra_array.sp",
             "",
             "* retention rail straight onto VDDA, every wordline held low",
             "Vvret vdda 0 {vret}",
             "xarray " + " ".join(bitlines),
             "+ " + " ".join(complements),
             "+ " + " ".join(["0"] * ROWS) + " vdda 0 sibra_array",
             "",
             f"* floating bitlines, each with {WIRE_FF} fF of wire; the operating point sets their level",
             "* from the leakage of their own cells"]
    lines += [f"C{line} {line} 0 {WIRE_FF}f" for line in bitlines + complements]

    # checkerboard, q high where row and column have equal parity
    lines += ["", "* checkerboard"]
    for r in range(ROWS):
        for c in range(COLUMNS):
            high, low = ("q", "qb") if (r + c) % 2 == 0 else ("qb", "q")
            lines.append(f".ic v(xarray.xr{r}c{c}.{high})={{vret}} v(xarray.xr{r}c{c}.{low})=0")

    lines += ["",
              ".control",
              "set num_threads=1",
              "save vvret#branch v(xarray.xr0c0.q) v(xarray.xr0c1.q) v(xarray.xr15c15.q) v(xarray.xr15c14.q)",
              "tran 0.5n 30n",
              "let failures = 0",
              "",
              "* check that the checkerboard held",
              "let last = length(v(xarray.xr0c0.q)) - 1",
              "let rail = v(xarray.xr0c0.q)[0]",
              "if v(xarray.xr0c0.q)[last] < 0.9 * rail or v(xarray.xr15c15.q)[last] < 0.9 * rail",
              "  echo error: a cell storing one lost its state",
              "  let failures = failures + 1",
              "end",
              "if v(xarray.xr0c1.q)[last] > 0.1 * rail or v(xarray.xr15c14.q)[last] > 0.1 * rail",
              "  echo error: a cell storing zero lost its state",
              "  let failures = failures + 1",
              "end",
              "",
              "* average the rail current once the state has settled, sentinel first",
              "let i_rail = 1",
              "meas tran i_rail avg vvret#branch from=10n to=30n",
              "if i_rail > 0",
              "  echo error: no current drawn from VRET",
              "  let failures = failures + 1",
              "end",
              "let i_array_nA = -1e9 * i_rail",
              "",
              "if failures = 0",
              "  echo i_array_nA = $&i_array_nA",
              "  shell python3 -c \"import os; s = open('/proc/$$/stat').read().split(); "
              "print(chr(10) + 'cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))\"",
              "  echo figure source: schematic",
              "  echo SIBRA_RUN_COMPLETE",
              "end",
              ".endc",
              "",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="benches/leak.sp")
    args = parser.parse_args()
    print(f"writing {args.out}: {ROWS} x {COLUMNS} cells in checkerboard")
    Path(args.out).write_text(deck())
