# SIBRA-64 reduced array

import argparse
import re
import sys
from pathlib import Path

from sibra import netlist

ARRAY = "sibra64_array"
LOAD = "sibra64_load"
WORDLINES = "sibra64_wordlines"
LOCAL_WORDLINE = "sibra64_lwl"
ROW_DECODER = "sibra64_rowdec"
ROW_GATE = "sibra64_nand3"
ROW_DRIVER = "sibra64_rsdrv"
ROWS = 64
COLUMNS = 64
MUX = 8

# The critical row, farthest from the sense amplifiers, and the rows that the benches also
# access in the columns of the critical word (column select 7, farthest from the decoder)
CRITICAL_ROW = 63
CRITICAL_SELECT = 7
WORD_ROWS = (0, 1, 31, 62)

# Rows that some bench accesses. Each cell sits on the local wordline of its own word, so only
# the whole cells ever see their wordline rise, and every other cell of a column is lumped
# into one load. The tracks and local gates of all eight words of these rows stay whole.
ACCESSED_ROWS = (CRITICAL_ROW,) + WORD_ROWS
COLUMN_LOAD = "sibra64_column_load"

INSTANCE = re.compile(r"^x[rR](\d+)[cC](\d+)\s", re.IGNORECASE)
GATE = re.compile(r"^xl(\d+)\s", re.IGNORECASE)
ROW_STAGE = re.compile(r"^x(nw|rs)(\d+)\s", re.IGNORECASE)
ROW_SELECT = "rs"
WORDLINE_NET = re.compile(r"wl(\d+)")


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
    multiplier = [int(word[2:]) for word in rest if word.lower().startswith("m=")]
    rest = [word for word in rest if not word.lower().startswith("m=")]
    return " ".join(head + rest + [f"m={factor * (multiplier[0] if multiplier else 1)}"])


def column_load(cell_lines, rows, zero_side="q"):
    """The loads of rows cells of one column whose wordlines stay low, as one load rows times as strong."""
    name = f"{COLUMN_LOAD}{rows}"
    return ([f".subckt {name} BL BLB VDDA VSS",
             f"* loads of {rows} cells of a column with their wordlines low, made by sibra/reduced.py from the bit cell netlist"]
            + load_devices(cell_lines, zero_side, wordline_low=True, factor=rows) + [f".ends {name}"])


def rename_nodes(line, nodes, mapped):
    words = line.split()
    return " ".join([words[0]] + mapped + words[1 + len(nodes):])


def reduce(text, zero_side="q", lumped=True):
    """Netlist text with the bit cell, its loads and the reduced sibra64_array, from a netlist holding both.

    With lumped, the cells that are not whole become one load a column, and only the tracks of
    the local wordlines of the accessed rows stay; without, each becomes its own load on its
    own wordline.
    """
    cell = subcircuit(text, netlist.CELL)
    array = subcircuit(text, ARRAY)
    keep = whole_cells()
    wordline_port = ports(cell).index("wl")
    loads = {column: ROWS - sum(1 for _, whole_column in keep if whole_column == column) for column in range(COLUMNS)}

    # Keep the whole cells, and turn the others into loads or drop them into their column's load
    body, seen, tracks, dropped = [], set(), 0, 0
    for line in joined(array):
        match = INSTANCE.match(line)
        if not match:
            wordline = track(line)
            if lumped and wordline is not None and wordline // MUX not in ACCESSED_ROWS:
                dropped += 1
                continue
            tracks += wordline is not None
            body.append(line)
            continue
        row, column = int(match[1]), int(match[2])
        seen.add((row, column))
        words = line.split()
        if words[-1].lower() != netlist.CELL:
            raise netlist.NetlistError(f"array instance {words[0]} is not a {netlist.CELL}")
        if (row, column) in keep:
            local = WORDLINE_NET.fullmatch(words[1 + wordline_port].lower())
            if lumped and not (local and int(local[1]) // MUX in ACCESSED_ROWS):
                raise netlist.NetlistError(f"whole cell {words[0]} sits on {words[1 + wordline_port]}, "
                                           f"not a local wordline of rows {', '.join(map(str, ACCESSED_ROWS))}")
            body.append(line)
            continue
        if not lumped:
            words[-1] = LOAD
            body.append(" ".join(words))
    if len(seen) != ROWS * COLUMNS:
        raise netlist.NetlistError(f"{ARRAY} holds {len(seen)} cells, not {ROWS * COLUMNS}")

    # Put the column loads ahead of the .ends
    if lumped:
        ends = body.pop()
        body += [f"xcl{column} BL{column} BLB{column} VDDA VSS {COLUMN_LOAD}{loads[column]}" for column in range(COLUMNS)]
        body.append(ends)

    # Write the summary, the bit cell and its loads ahead of the array
    lines = [f"* {ARRAY} reduced by sibra/reduced.py: {len(keep)} whole cells, {ROWS * COLUMNS - len(keep)} loads"
             + (f" lumped into {COLUMNS} column loads, the tracks of the {tracks} local wordlines of rows "
                f"{', '.join(map(str, ACCESSED_ROWS))} kept and {dropped} dropped" if lumped else ""), ""]
    lines += cell + [""]
    if lumped:
        for rows in sorted(set(loads.values())):
            lines += column_load(cell, rows, zero_side) + [""]
    else:
        lines += load_cell(cell, zero_side) + [""]
    return "\n".join(lines + body) + "\n"


def track(line):
    """The number of the local wordline that a capacitor line loads, or None."""
    device = netlist.device(line)
    if not device or device[0][0].lower() != "c":
        return None
    numbers = [int(local[1]) for local in map(WORDLINE_NET.fullmatch, device[1]) if local]
    return numbers[0] if numbers else None


def gate_roles(gate_lines):
    """(inputs, output) of the local wordline cell: the ports that gate a device, and the one inner node that does."""
    names = ports(gate_lines)
    for port in ("vdd", "vss"):
        if port not in names:
            raise netlist.NetlistError(f"{LOCAL_WORDLINE} has no port {port}")
    gates = set()
    for line in gate_lines[1:-1]:
        device = netlist.device(line)
        if device is None:
            if line.strip() and not line.lstrip().startswith(("*", ".")):
                raise netlist.NetlistError(f"{LOCAL_WORDLINE} line {line.strip()!r} is not an element")
            continue
        name, nodes, model = device
        if name[0].lower() == "c":
            continue
        if name[0].lower() not in "xm" or len(nodes) != 4 or "mos" not in model:
            raise netlist.NetlistError(f"{LOCAL_WORDLINE} element {name} is neither a MOSFET on four nodes nor a capacitor")
        gates.add(nodes[1])
    inputs = [port for port in names if port in gates and port not in ("vdd", "vss")]
    outputs = sorted(gates - set(names))
    if not inputs:
        raise netlist.NetlistError(f"{LOCAL_WORDLINE} has no port that gates a device")
    if len(outputs) != 1:
        raise netlist.NetlistError(f"{LOCAL_WORDLINE} has {len(outputs)} inner nodes that gate a device, not one gate output")
    return inputs, outputs[0]


def gate_load(gate_lines, port, factor):
    """The devices of the local wordline cell gated by port, and its capacitors on port, as one load factor times as strong.

    The gate output sits at VDD, as in a row whose select stays low, and every other inner node
    at VSS, except under a device that joins it to the output.
    """
    inputs, output = gate_roles(gate_lines)
    return input_load(gate_lines, LOCAL_WORDLINE, port, inputs, output, factor,
                      f"inputs of {factor} local wordline gates whose row select stays low")


def input_load(cell_lines, cell, port, inputs, output, factor, what):
    """The devices of cell gated by port, and its capacitors on port, as one load factor times as strong.

    The output sits at VDD, as in a gate that never switches it low, and every other inner node
    at VSS, except under a device that joins it to the output.
    """
    names = ports(cell_lines)
    name = f"{cell}_{port}_load{factor}"
    original = {word.lower(): word for word in cell_lines[0].split()[2:]}
    lines = [f".subckt {name} {original[port]} {original['vdd']} {original['vss']}",
             f"* {what}, made by sibra/reduced.py from the {cell} netlist"]
    for line in cell_lines[1:-1]:
        device = netlist.device(line)
        if not device:
            continue
        element, nodes, model = device
        is_mos = element[0].lower() != "c"
        if (nodes[1] != port) if is_mos else (port not in nodes):
            continue

        # Map the nodes to their levels in a quiet gate
        mapped = []
        for node in nodes:
            if node in inputs and node != port:
                raise netlist.NetlistError(f"{cell} element {element} on {port} also touches {node}, "
                                           "so its load cannot stand alone")
            mapped.append("vdd" if node == output else node if node in (port, "vdd", "vss") else "vss")

        # Put both channel ends of a device from the output to an inner node on VDD. In a quiet
        # gate the device below is off and the inner node charges towards the output; on VSS
        # the lumped device would short VDD to VSS each time its line rises.
        far_end = {nodes[0], nodes[2]} - {output}
        if is_mos and output in (nodes[0], nodes[2]) and far_end and not far_end & set(names):
            mapped[0] = mapped[2] = "vdd"
        lines.append(scaled(line, nodes, mapped, factor, model if is_mos else ""))
    if len(lines) == 2:
        raise netlist.NetlistError(f"{cell} has no device on {port}")
    lines.append(f".ends {name}")
    return lines


def reduce_wordlines(text, select_loads=True):
    """Netlist text with the gate loads and the reduced sibra64_wordlines, from a netlist holding it and sibra64_lwl.

    The local gates of the accessed rows stay whole. Those of every other row never switch
    their output, so their drivers go and each line into them gets one load of their inputs.
    Without select_loads the row select lines of those rows get none, for a decoder that holds
    them low without a driver (reduce_decoder).
    """
    gate = joined(subcircuit(text, LOCAL_WORDLINE))
    bank = subcircuit(text, WORDLINES)
    inputs, _ = gate_roles(gate)
    names = ports(gate)

    # Keep the gates of the accessed rows, and count the others on each net of each input
    body, seen, quiet, loads = [], set(), 0, {}
    for line in joined(bank):
        match = GATE.match(line)
        if not match:
            body.append(line)
            continue
        number = int(match[1])
        seen.add(number)
        words = line.split()
        if words[-1].lower() != LOCAL_WORDLINE or len(words) != len(names) + 2:
            raise netlist.NetlistError(f"bank instance {words[0]} is not a {LOCAL_WORDLINE} on {len(names)} nets")
        if number // MUX in ACCESSED_ROWS:
            body.append(line)
            continue
        quiet += 1
        nets = dict(zip(names, words[1:-1]))
        for port in inputs:
            if port == ROW_SELECT and not select_loads:
                continue
            key = (port, nets[port], nets["vdd"], nets["vss"])
            loads[key] = loads.get(key, 0) + 1
    if len(seen) != ROWS * MUX:
        raise netlist.NetlistError(f"{WORDLINES} holds {len(seen)} local wordline gates, not {ROWS * MUX}")

    # Put one load a net ahead of the .ends
    ends = body.pop()
    models = {}
    for (port, net, vdd, vss), count in sorted(loads.items(), key=lambda item: inputs.index(item[0][0])):
        model = models.setdefault((port, count), gate_load(gate, port, count))[0].split()[1]
        body.append(f"xload_{net.lower()} {net} {vdd} {vss} {model}")
    body.append(ends)

    # Write the summary and the loads ahead of the bank
    counts = " and ".join(f"{sum(1 for key in loads if key[0] == port)} {port.upper()} loads" for port in inputs
                          if any(key[0] == port for key in loads))
    lines = [f"* {WORDLINES} reduced by sibra/reduced.py: {len(seen) - quiet} whole local wordline gates, "
             f"{quiet} lumped into {counts}", ""]
    for load in models.values():
        lines += load + [""]
    return "\n".join(lines + body) + "\n"


def reduce_decoder(text):
    """Netlist text with the input loads and the reduced sibra64_rowdec, from a netlist holding it and sibra64_nand3.

    The row gates and select drivers of the accessed rows stay whole. Those of every other row
    keep their output high and their select low, so they go: each predecode line gets one load
    of the row gate inputs that it drives, and each of their select lines is held low by a
    resistor, as its driver's NMOS holds it.
    """
    gate = joined(subcircuit(text, ROW_GATE))
    decoder = subcircuit(text, ROW_DECODER)
    names = ports(gate)
    inputs = [port for port in names if port not in ("y", "vdd", "vss")]
    if "y" not in names or len(inputs) != 3:
        raise netlist.NetlistError(f"{ROW_GATE} has not the ports A, B, C, Y, VDD and VSS")

    # Keep the stages of the accessed rows, and count the quiet gates on each predecode line
    body, gates, drivers, loads = [], set(), set(), {}
    for line in joined(decoder):
        match = ROW_STAGE.match(line)
        if not match:
            body.append(line)
            continue
        kind, row = match[1].lower(), int(match[2])
        (gates if kind == "nw" else drivers).add(row)
        words = line.split()
        if row in ACCESSED_ROWS:
            body.append(line)
            continue
        if kind == "rs":
            if words[-1].lower() != ROW_DRIVER or len(words) != 6:
                raise netlist.NetlistError(f"decoder instance {words[0]} is not a {ROW_DRIVER} on A, Y, VDD and VSS")
            body.append(f"rhold{row} {words[2]} {words[4]} 1k")
            continue
        if words[-1].lower() != ROW_GATE or len(words) != len(names) + 2:
            raise netlist.NetlistError(f"decoder instance {words[0]} is not a {ROW_GATE} on {len(names)} nets")
        nets = dict(zip(names, words[1:-1]))
        for port in inputs:
            key = (port, nets[port], nets["vdd"], nets["vss"])
            loads[key] = loads.get(key, 0) + 1
    if gates != set(range(ROWS)) or drivers != set(range(ROWS)):
        raise netlist.NetlistError(f"{ROW_DECODER} holds {len(gates)} row gates and {len(drivers)} select drivers, "
                                   f"not {ROWS} of each")

    # Put one load a predecode line ahead of the .ends
    ends = body.pop()
    models = {}
    for (port, net, vdd, vss), count in sorted(loads.items(), key=lambda item: (inputs.index(item[0][0]), item[0][1])):
        model = models.setdefault((port, count), input_load(
            gate, ROW_GATE, port, inputs, "y", count,
            f"inputs of {count} row gates whose output stays high"))[0].split()[1]
        body.append(f"xload_{net.lower()} {net} {vdd} {vss} {model}")
    body.append(ends)

    # Write the summary and the loads ahead of the decoder
    quiet = ROWS - len(ACCESSED_ROWS)
    lines = [f"* {ROW_DECODER} reduced by sibra/reduced.py: the row gates and select drivers of rows "
             f"{', '.join(map(str, sorted(ACCESSED_ROWS)))} whole, {quiet} quiet rows as {len(loads)} "
             f"predecode line loads and {quiet} select lines held low", ""]
    for load in models.values():
        lines += load + [""]
    return "\n".join(lines + body) + "\n"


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
                                     description="Write the reduced SIBRA-64 array, wordline bank or row decoder from the netlists of the whole one and its cell.")
    parser.add_argument("netlists", nargs="+", help="netlist files, read in order")
    parser.add_argument("--out", required=True, help="reduced netlist to write")
    parser.add_argument("--whole-loads", action="store_true", help="keep every load cell on its own, none lumped")
    parser.add_argument("--wordlines", action="store_true",
                        help=f"reduce the wordline bank {WORDLINES} with the cell {LOCAL_WORDLINE} instead of the array")
    parser.add_argument("--no-select-loads", action="store_true",
                        help="with --wordlines, give the row selects of the quiet rows no load, as for a reduced decoder")
    parser.add_argument("--decoder", action="store_true",
                        help=f"reduce the row decoder {ROW_DECODER} with the cell {ROW_GATE} instead of the array")
    arguments = parser.parse_args(argv)
    if arguments.wordlines and arguments.decoder:
        parser.error("--wordlines and --decoder reduce different netlists, so give one")
    if arguments.whole_loads and (arguments.wordlines or arguments.decoder):
        parser.error("--whole-loads applies to the array alone")
    if arguments.no_select_loads and not arguments.wordlines:
        parser.error("--no-select-loads applies to the wordline bank alone")
    try:
        if arguments.wordlines:
            result = reduce_wordlines(netlist.read_netlist(arguments.netlists, WORDLINES),
                                      select_loads=not arguments.no_select_loads)
        elif arguments.decoder:
            result = reduce_decoder(netlist.read_netlist(arguments.netlists, ROW_DECODER))
        else:
            result = reduce(netlist.read_netlist(arguments.netlists, ARRAY), lumped=not arguments.whole_loads)
    except netlist.NetlistError as error:
        print(f"reduced: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(result)
    print(f"reduced: wrote {arguments.out}: {result.splitlines()[0].lstrip('* ')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
