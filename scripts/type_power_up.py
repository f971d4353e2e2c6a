#!/usr/bin/env python3
# Power-up preload and checks

import argparse
from pathlib import Path

ROWS = 16
COLUMNS = 16
IMBALANCE_V = 0.05
RETENTION_CHECK_NS = 380
END_CHECK_NS = 690


def cell(row, column):
    return f"xdut.xarray.xr{row}c{column}"


def lines():
    text = ["* SIBRA power-up preload and cell checks",
            "* typed out by scripts/type_power_up.py; edit that script, not this file", ""]

    # tip every cell off its balance point
    text.append("* checkerboard of 50 mV imbalances, so that no cell starts exactly balanced")
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("q", "qb") if (row + column) % 2 else ("qb", "q")
            text.append(f".ic v({cell(row, column)}.{high})={IMBALANCE_V:g} v({cell(row, column)}.{low})=0")

    # save only the storage nodes and the rails
    text += ["", "* nodes that the checks read"]
    nodes = [f"v({cell(row, column)}.{side})" for row in range(ROWS) for column in range(COLUMNS) for side in ("q", "qb")]
    for start in range(0, len(nodes), 8):
        text.append(".save " + " ".join(nodes[start:start + 8]))

    # both nodes of every cell at the end of each phase
    text += ["", f"* every cell at {RETENTION_CHECK_NS} ns (VRET alone) and {END_CHECK_NS} ns (both rails)"]
    for when, time_ns in (("ret", RETENTION_CHECK_NS), ("end", END_CHECK_NS)):
        for row in range(ROWS):
            for column in range(COLUMNS):
                for side in ("q", "qb"):
                    text.append(f".meas tran {side}_{when}_r{row}c{column} find v({cell(row, column)}.{side}) at={time_ns}n")
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Type out the preload and checks of benches/power_up.sp.")
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(lines())
    print(f"type_power_up: wrote {ROWS * COLUMNS} cells to {args.target}")


if __name__ == "__main__":
    main()
