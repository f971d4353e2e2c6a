# SIBRA-64 reduced array

import argparse
import re
import sys
from pathlib import Path

from sibra import netlist

ARRAY = "sibra64_array"
LOAD = "sibra64_load"
ROWS = 64
COLUMNS = 64
MUX = 8

# The critical row, farthest from the sense amplifiers, and the rows that the benches also
# access in the columns of the critical word (column select 7, farthest from the decoder)
CRITICAL_ROW = 63
CRITICAL_SELECT = 7
WORD_ROWS = (0, 1, 31, 62)

# Rows that some bench accesses. Their load cells stay one by one, since their access devices
# open onto the bitlines with the wordline; the loads of every other row never see their
# wordline rise, so each column's share of them is lumped into one wider cell load, and each
# such row's share into one wordline load.
ACCESSED_ROWS = (CRITICAL_ROW,) + WORD_ROWS
COLUMN_LOAD = "sibra64_column_load"
ROW_LOAD = "sibra64_row_load"

INSTANCE = re.compile(r"^x[rR](\d+)[cC](\d+)\s", re.IGNORECASE)


def whole_cells():
    """(row, column) of every cell that the reduced array keeps whole."""
    cells = {(CRITICAL_ROW, column) for column in range(COLUMNS)}
    cells |= {(row, MUX * bit + CRITICAL_SELECT) for row in WORD_ROWS for bit in range(COLUMNS // MUX)}
    return cells


def whole_words():
    """Word addresses held whole: all eight of row 63 and select 7 of rows 0, 1, 31 and 62."""
    words = [CRITICAL_ROW * MUX + select for select in range(MUX)]
    words += [row * MUX + CRITICAL_SELECT for row in WORD_ROWS]
    return sorted(words)


def subcircuit(text, name):
    """The lines of subcircuit name in text, from .subckt to .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise netlist.NetlistError(f"the netlist defines no complete subcircuit {name}")


def ports(lines):
    return [word.lower() for word in lines[0].split()[2:] if "=" not in word]


def storage_nodes(cell_lines):
    """(q, qb): the inner nodes of the access devices on BL and on BLB, the devices gated by WL."""
    found = {}
    for line in cell_lines[1:-1]:
        device = netlist.device(line)
        if not device or not device[0].lower().startswith(("x", "m")) or len(device[1]) != 4:
            continue
        drain, gate, source, _ = device[1]
        if gate != "wl":
            continue
        for line_node, inner in ((drain, source), (source, drain)):
            if line_node in ("bl", "blb"):
                found[line_node] = inner
    if set(found) != {"bl", "blb"}:
        raise netlist.NetlistError("the bit cell has no access device gated by WL on both BL and BLB")
    return found["bl"], found["blb"]


def load_devices(cell_lines, zero_side="q", wordline_low=False, factor=1):
    """The element lines of a load: both access devices, the pull-up and node of the side that stores one.

    The side that stores zero is tied to VSS, so its access device leaks its bitline as a cell
    with that data does, and with wordline_low the wordline is tied to VSS as well. Every
    capacitor of the cell stays. A factor above one makes the lines that many loads in one.
    """
    q, qb = storage_nodes(cell_lines)
    zero, one = (q, qb) if zero_side == "q" else (qb, q)
    low = {zero, "wl"} if wordline_low else {zero}
    lines = []
    for line in cell_lines[1:-1]:
        device = netlist.device(line)
        if not device:
            continue
        name, nodes, model = device
        if len(nodes) == 4 and name.lower().startswith(("x", "m")) and "mos" in model:
            drain, gate, source, _ = nodes
            pull_up = "pmos" in model and one in (drain, source) and "vdda" in (drain, source)
            if not (gate == "wl" or pull_up):
                continue
        mapped = [("vss" if node in low else node) for node in nodes]
        if len(set(mapped)) == 1:
            continue
        lines.append(rename_nodes(line, nodes, mapped) if factor == 1 else scaled(line, nodes, mapped, factor, model))
    return lines


def load_cell(cell_lines, zero_side="q"):
    """The load of one cell, as a subcircuit with the bit cell's ports."""
    names = ports(cell_lines)
    for port in ("bl", "blb", "wl", "vdda", "vss"):
        if port not in names:
            raise netlist.NetlistError(f"the bit cell has no port {port}")
    return ([f".subckt {LOAD} {' '.join(cell_lines[0].split()[2:])}",
             f"* load of a bit cell storing {'0' if zero_side == 'q' else '1'} on q, made by sibra/reduced.py "
             f"from the bit cell netlist"]
            + load_devices(cell_lines, zero_side) + [f".ends {LOAD}"])


def scaled(line, nodes, mapped, factor, model):
    """An element line on mapped nodes with factor times its strength: m for a MOSFET, width for a MIM, value for a capacitor."""
    words = line.split()
    head = [words[0]] + mapped
    rest = words[1 + len(nodes):]
    if model == "":
        return " ".join(head + [f"{float(rest[0]) * factor:.6g}"] + rest[1:])
    if model == netlist.MIM_MODEL:
        rest = [f"w={float(word[2:].rstrip('u')) * factor:.6g}u" if word.lower().startswith("w=") else word for word in rest]
        return " ".join(head + rest)
    rest = [word for word in rest if not word.lower().startswith("m=")]
    return " ".join(head + rest + [f"m={factor}"])


def column_load(cell_lines, rows, zero_side="q"):
    """The loads of rows cells of one column whose wordlines stay low, as one load rows times as strong."""
    return ([f".subckt {COLUMN_LOAD} BL BLB VDDA VSS",
             f"* loads of {rows} cells of a column with their wordlines low, made by sibra/reduced.py from the bit cell netlist"]
            + load_devices(cell_lines, zero_side, wordline_low=True, factor=rows) + [f".ends {COLUMN_LOAD}"])


def row_load(cell_lines, columns):
    """The wordline load of a row that stays low: its access gates and its capacitors to the wordline, the far nodes on VSS."""
    lines = [f".subckt {ROW_LOAD} WL VSS",
             f"* wordline load of {columns} cells, made by sibra/reduced.py from the bit cell netlist"]
    for line in cell_lines[1:-1]:
        device = netlist.device(line)
        if not device or "wl" not in device[1]:
            continue
        name, nodes, model = device
        mapped = [(node if node == "wl" else "vss") for node in nodes]
        lines.append(scaled(line, nodes, mapped, columns, model))
    lines.append(f".ends {ROW_LOAD}")
    return lines


def rename_nodes(line, nodes, mapped):
    words = line.split()
    return " ".join([words[0]] + mapped + words[1 + len(nodes):])


def reduce(text, zero_side="q", lumped=True):
    """Netlist text with the bit cell, its loads and the reduced sibra64_array, from a netlist holding both.

    With lumped, the loads of the rows that no bench accesses become one load a column and one a row.
    """
    cell = subcircuit(text, netlist.CELL)
    array = subcircuit(text, ARRAY)
    keep = whole_cells()
    quiet_rows = [row for row in range(ROWS) if lumped and row not in ACCESSED_ROWS]
    lines = [f"* {ARRAY} reduced by sibra/reduced.py: {len(keep)} whole cells, {ROWS * COLUMNS - len(keep)} loads"
             + (f", those of the {len(quiet_rows)} rows that no bench accesses lumped by column and by row"
                if quiet_rows else ""), ""]
    lines += cell + [""] + load_cell(cell, zero_side) + [""]
    if quiet_rows:
        lines += column_load(cell, len(quiet_rows), zero_side) + [""] + row_load(cell, COLUMNS) + [""]

    # the array's own lines, with each cell that is not kept whole turned into its load
    seen = set()
    for line in joined(array):
        match = INSTANCE.match(line)
        if not match:
            lines.append(line)
            continue
        row, column = int(match[1]), int(match[2])
        seen.add((row, column))
        words = line.split()
        if words[-1].lower() != netlist.CELL:
            raise netlist.NetlistError(f"array instance {words[0]} is not a {netlist.CELL}")
        if row in quiet_rows:
            continue
        if (row, column) not in keep:
            words[-1] = LOAD
        lines.append(" ".join(words))
    if len(seen) != ROWS * COLUMNS:
        raise netlist.NetlistError(f"{ARRAY} holds {len(seen)} cells, not {ROWS * COLUMNS}")

    # lumped loads, ahead of the .ends
    if quiet_rows:
        ends = lines.pop()
        lines += [f"xcl{column} BL{column} BLB{column} VDDA VSS {COLUMN_LOAD}" for column in range(COLUMNS)]
        lines += [f"xrl{row} WL{row} VSS {ROW_LOAD}" for row in quiet_rows]
        lines.append(ends)
    return "\n".join(lines) + "\n"


def joined(lines):
    result = []
    for line in lines:
        if line.startswith("+") and result:
            result[-1] += " " + line[1:].strip()
        else:
            result.append(line)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.reduced",
                                     description="Write the reduced SIBRA-64 array from netlists that hold the bit cell and the whole array.")
    parser.add_argument("netlists", nargs="+", help="netlist files, read in order")
    parser.add_argument("--out", required=True, help="reduced array to write")
    parser.add_argument("--whole-loads", action="store_true", help="keep every load cell on its own, none lumped")
    arguments = parser.parse_args(argv)
    try:
        text = netlist.read_netlist(arguments.netlists, ARRAY)
        result = reduce(text, lumped=not arguments.whole_loads)
    except netlist.NetlistError as error:
        print(f"reduced: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(result)
    print(f"reduced: wrote {arguments.out}: {result.splitlines()[0].lstrip('* ')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
