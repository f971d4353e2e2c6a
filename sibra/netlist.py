# Bit-cell netlist edits

import re
from pathlib import Path

CELL = "sibra_bitcell"
NEIGHBOURHOOD = "sibra_nbhd"
MIM_MODEL = "cap_cmim"

# Nodes of an element line by its first letter; a subcircuit takes all but its last word
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2, "b": 2,
                 "s": 4, "w": 2, "e": 4, "g": 4, "m": 4}


class NetlistError(ValueError):
    pass


def read_cell(path, name=CELL):
    """The netlist text with xschem's commented subcircuit markers restored, continuations joined and .end dropped."""
    return read_netlist([path], name)


def read_netlist(paths, name=CELL):
    """read_cell over one or more files, joined in order; the result must define subcircuit name."""
    lines = []
    for path in paths:
        lines += netlist_lines(path)
    text = "\n".join(lines) + "\n"
    if not re.search(rf"(?im)^\s*\.subckt\s+{name}\b", text):
        raise NetlistError(f"{', '.join(str(path) for path in paths)} defines no subcircuit {name}")
    return text


def netlist_lines(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"cell netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        # restore xschem's commented markers
        line = re.sub(r"^\*\*(\.(?:subckt|ends)\b)", r"\1", line, flags=re.IGNORECASE)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif re.match(r"^\s*\.end\s*$", line, re.IGNORECASE):
            continue
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nodes, model) of an element line, or None for anything else."""
    words = line.split()
    if not words or words[0][0] in "*.+$;" or not words[0][0].isalpha():
        return None
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    kind = words[0][0].lower()
    if kind in "xm" and len(positional) >= 3:
        return words[0], [node.lower() for node in positional[1:-1]], positional[-1].lower()
    if kind == "c" and len(positional) >= 4 and not re.match(r"[-+.\d{']", positional[3]):
        return words[0], [node.lower() for node in positional[1:3]], positional[3].lower()
    if kind in "crl" and len(positional) >= 3:
        return words[0], [node.lower() for node in positional[1:3]], ""
    return None


def remove_mims(text):
    """The netlist with every cap_cmim device taken out, and the names of those devices."""
    kept, removed = [], []
    for line in text.splitlines():
        found = device(line)
        if found and found[2] == MIM_MODEL:
            removed.append(found[0])
            continue
        kept.append(line)
    if not removed:
        raise NetlistError(f"the netlist holds no {MIM_MODEL} device to remove")
    return "\n".join(kept) + "\n", removed


def cell_ports(text, cell=CELL):
    match = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise NetlistError(f"no subcircuit {cell}")
    return [port for port in match[1].split() if "=" not in port]


def subcircuit(text, cell):
    """The lines of one subcircuit, from its .subckt line to its .ends line."""
    lines, inside = [], False
    for line in text.splitlines():
        if re.match(rf"(?i)^\s*\.subckt\s+{cell}\s", line):
            inside = True
        if inside:
            lines.append(line)
            if re.match(r"(?i)^\s*\.ends\b", line):
                return lines
    raise NetlistError(f"no subcircuit {cell}" if not lines else f"subcircuit {cell} has no .ends")


def element_nodes(line):
    """(name, nodes, the words after the nodes) of an element line, or None for anything else."""
    words = line.split()
    if not words or not words[0][0].isalpha():
        return None
    kind = words[0][0].lower()
    if kind == "x":
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise NetlistError(f"subcircuit instance without nodes: {line.strip()!r}")
        count = len(positional) - 2
    elif kind in ELEMENT_NODES:
        count = ELEMENT_NODES[kind]
    else:
        raise NetlistError(f"element {words[0]} of an unknown kind cannot be flattened")
    if len(words) < count + 1:
        raise NetlistError(f"element {words[0]} has fewer than {count} nodes")
    return words[0], words[1:count + 1], words[count + 1:]


def without(text, cell):
    """The netlist with subcircuit cell taken out, if it holds one."""
    try:
        block = subcircuit(text, cell)
    except NetlistError:
        return text
    lines = text.splitlines()
    start = lines.index(block[0])
    return "\n".join(lines[:start] + lines[start + len(block):]) + "\n"


def replace_subcircuit(text, cell, new):
    """The netlist with subcircuit cell replaced by the text new."""
    block = subcircuit(text, cell)
    lines = text.splitlines()
    start = lines.index(block[0])
    return "\n".join(lines[:start] + new.rstrip("\n").splitlines() + lines[start + len(block):]) + "\n"


def flatten(text, cell=NEIGHBOURHOOD, leaf=CELL):
    """Subcircuit cell with every instance of leaf replaced by the leaf's elements, and whether it held any.

    An inner node of instance xr1c1 becomes xr1c1_q, as in the extracted layout, and its elements
    take the instance's name after their first letter (XMN1 becomes Xxr1c1_MN1). A cell that is
    already flat comes back as it is.
    """
    block = subcircuit(text, cell)
    instances = []
    for line in block[1:-1]:
        found = device(line)
        if found and line.split()[0][0].lower() == "x" and found[2] == leaf:
            instances.append(line)
    if not instances:
        return "\n".join(block) + "\n", False

    ports = [port.lower() for port in cell_ports(text, leaf)]
    body = subcircuit(text, leaf)[1:-1]

    # Keep the leaf's own models and parameters, once
    lines = [block[0]] + [line for line in body if line.lstrip().startswith(".")]
    for line in block[1:-1]:
        if line not in instances:
            lines.append(line)
            continue
        found = device(line)
        instance, nets = found[0], found[1]
        if len(nets) != len(ports):
            raise NetlistError(f"{instance} has {len(nets)} nodes for the {len(ports)} ports of {leaf}")
        mapping = dict(zip(ports, nets))
        lines.append(f"* {instance}")
        for element in body:
            parsed = element_nodes(element)
            if parsed is None:
                continue
            name, nodes, rest = parsed
            nodes = [mapping.get(node.lower(), f"{instance}_{node}") for node in nodes]
            lines.append(" ".join([f"{name[0]}{instance}_{name[1:]}", *nodes, *rest]))
    lines.append(block[-1])
    return "\n".join(lines) + "\n", True


def edit_cell(text, name, port, edit, cell=CELL):
    """The cell renamed to name with port added last, each of its device lines replaced by edit(line, device(line))."""
    lines, inside = [], False
    for line in text.splitlines():
        header = re.match(rf"(?i)^(\s*\.subckt\s+){cell}(\s+.*)$", line)
        if header:
            inside = True
            lines.append(f"{header[1]}{name}{header[2].rstrip()} {port}")
            continue
        if inside and re.match(r"(?i)^\s*\.ends\b", line):
            inside = False
            lines.append(f".ends {name}")
            continue
        found = device(line) if inside else None
        lines.append(edit(line, found) if found else line)
    return "\n".join(lines) + "\n"


def offset_cell(text, node="q", port="VOFF", name=f"{CELL}_offset", cell=CELL):
    """The cell renamed to name, with the source of the pull-up PMOS on node moved from VDDA to a new port."""
    moved = []

    # move the PMOS channel end that sits on VDDA, keeping its well there
    def move_source(line, found):
        element, nodes, model = found
        if "pmos" not in model or len(nodes) != 4 or {nodes[0], nodes[2]} != {node.lower(), "vdda"}:
            return line
        words = line.split()
        words[1 if nodes[0] == "vdda" else 3] = port
        moved.append(element)
        return " ".join(words)

    text = edit_cell(text, name, port, move_source, cell)
    if not moved:
        raise NetlistError(f"no PMOS joins {node} to VDDA in {cell}")
    return text, moved
