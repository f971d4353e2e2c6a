# Bit-cell netlist edits

import re
from pathlib import Path

CELL = "sibra_bitcell"
MIM_MODEL = "cap_cmim"


class NetlistError(ValueError):
    pass


def read_cell(path):
    """The netlist text with xschem's commented subcircuit markers restored, continuations joined and .end dropped."""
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
    text = "\n".join(lines) + "\n"
    if not re.search(rf"(?im)^\s*\.subckt\s+{CELL}\b", text):
        raise NetlistError(f"{path} defines no subcircuit {CELL}")
    return text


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


def cell_ports(text):
    match = re.search(rf"(?im)^\s*\.subckt\s+{CELL}\s+(.*)$", text)
    if not match:
        raise NetlistError(f"no subcircuit {CELL}")
    return [port for port in match[1].split() if "=" not in port]


def edit_cell(text, name, port, edit):
    """The cell renamed to name with port added last, each of its device lines replaced by edit(line, device(line))."""
    lines, inside = [], False
    for line in text.splitlines():
        header = re.match(rf"(?i)^(\s*\.subckt\s+){CELL}(\s+.*)$", line)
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


def offset_cell(text, node="q", port="VOFF", name=f"{CELL}_offset"):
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

    text = edit_cell(text, name, port, move_source)
    if not moved:
        raise NetlistError(f"no PMOS joins {node} to VDDA in {CELL}")
    return text, moved
