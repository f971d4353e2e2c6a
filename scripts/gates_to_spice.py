#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;:.=]|\S")
DECLARATIONS = ("input", "output", "inout", "wire")


class NetlistError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell views cannot be found")
    return Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell", *parts)


def kit_cells():
    return kit_file("spice", "sg13g2_stdcell.spice")


def kit_lef():
    return kit_file("lef", "sg13g2_stdcell.lef")


def read_cells(path):
    """Port order of every .subckt in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"the cell library {path} holds no .subckt")
    return cells


def read_outputs(path):
    """Output pins of every MACRO in a LEF library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}")
    outputs = {}
    cell = pin = None
    for line in text.splitlines():
        words = line.replace(";", " ; ").split()
        if len(words) >= 2 and words[0] == "MACRO":
            cell, pin = words[1], None
            outputs[cell] = set()
        elif cell and len(words) >= 2 and words[0] == "PIN":
            pin = words[1]
        elif cell and pin and len(words) >= 2 and words[0] == "DIRECTION":
            if words[1] == "OUTPUT":
                outputs[cell].add(pin)
        elif cell and len(words) >= 2 and words[0] == "END":
            if words[1] == pin:
                pin = None
            elif words[1] == cell:
                cell = None
    if not outputs:
        raise NetlistError(f"the cell library {path} holds no MACRO")
    return outputs


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    if "/*" in text:
        raise NetlistError("unterminated comment")
    return [match.group(0) for match in TOKEN.finditer(text)]


class Reader:
    def __init__(self, words):
        self.words = words
        self.place = 0

    def peek(self):
        return self.words[self.place] if self.place < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError(f"netlist ends early, expected '{expected or 'more'}'")
        if expected is not None and word != expected:
            raise NetlistError(f"expected '{expected}' but found '{word}' (token {self.place})")
        self.place += 1
        return word

    def name(self):
        word = self.peek()
        if word is None:
            raise NetlistError("netlist ends early, expected a name")
        if not re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", word):
            raise NetlistError(f"expected a name but found '{word}' (token {self.place})")
        self.place += 1
        return word[1:] if word.startswith("\\") else word

    def number(self):
        word = self.take()
        if not word.isdigit():
            raise NetlistError(f"expected a number but found '{word}' (token {self.place - 1})")
        return int(word)


def parse(text):
    """One flat module: its ports, declared nets and cell instances."""
    reader = Reader(tokens(text))
    modules = []
    while reader.peek() is not None:
        reader.take("module")
        modules.append(parse_module(reader))
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one flat module, found {len(modules)}")
    return modules[0]


def parse_module(reader):
    module = {"name": reader.name(), "ports": [], "nets": {}, "directions": {}, "instances": []}
    reader.take("(")
    if reader.peek() != ")":
        module["ports"].append(reader.name())
        while reader.peek() == ",":
            reader.take(",")
            module["ports"].append(reader.name())
    reader.take(")")
    reader.take(";")

    while True:
        word = reader.peek()
        if word is None:
            raise NetlistError("netlist ends inside the module, endmodule is missing")
        if word == "endmodule":
            reader.take()
            break
        if word == "assign":
            raise NetlistError("an assign statement is left in the netlist; map it to a buffer")
        if word in DECLARATIONS:
            parse_declaration(reader, module)
        else:
            module["instances"].append(parse_instance(reader))

    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"module port {port} has no direction")
    return module


def parse_declaration(reader, module):
    kind = reader.take()
    bits = None
    if reader.peek() == "[":
        reader.take("[")
        first = reader.number()
        reader.take(":")
        last = reader.number()
        reader.take("]")
        bits = (first, last)
    while True:
        name = reader.name()
        if module["nets"].get(name, bits) != bits:
            raise NetlistError(f"net {name} is declared with two widths")
        module["nets"][name] = bits
        if kind != "wire":
            module["directions"][name] = kind
        if reader.peek() != ",":
            break
        reader.take(",")
    reader.take(";")


def parse_instance(reader):
    cell = reader.name()
    name = reader.name()
    pins = {}
    reader.take("(")
    while reader.peek() != ")":
        if reader.peek() != ".":
            raise NetlistError(f"instance {name} of {cell}: only named pin connections are read, found '{reader.peek()}'")
        reader.take(".")
        pin = reader.name()
        reader.take("(")
        net = None
        if reader.peek() != ")":
            if reader.peek() == "{" or re.fullmatch(r"\d+'.*|\d+", reader.peek()):
                raise NetlistError(f"instance {name} pin {pin}: a constant or concatenation is not a net; tie it with a tie cell")
            net = reader.name()
            if reader.peek() == "[":
                reader.take("[")
                net = (net, reader.number())
                reader.take("]")
        reader.take(")")
        if pin in pins:
            raise NetlistError(f"instance {name} connects pin {pin} twice")
        pins[pin] = net
        if reader.peek() == ",":
            reader.take(",")
        elif reader.peek() != ")":
            raise NetlistError(f"instance {name}: expected ',' or ')' after pin {pin}, found '{reader.peek()}'")
    reader.take(")")
    reader.take(";")
    return {"cell": cell, "name": name, "pins": pins}


def bit_range(bits):
    low, high = sorted(bits)
    return range(low, high + 1)


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def net_name(module, net, is_port):
    """SPICE node of a net or net bit. Port bits are NAME<index>, A[0] -> A0."""
    base, index = net if isinstance(net, tuple) else (net, None)
    if base not in module["nets"]:
        raise NetlistError(f"net {base} is not declared")
    bits = module["nets"][base]
    if bits is None and index is not None:
        raise NetlistError(f"net {base} is a single bit but is indexed [{index}]")
    if bits is not None and index is None:
        if bits[0] != bits[1]:
            raise NetlistError(f"bus {base} is connected whole; only single bits are read")
        # Yosys writes a one-bit vector such as a counter's [0:0] without its index
        index = bits[0]
    if index is not None and index not in bit_range(bits):
        raise NetlistError(f"net {base}[{index}] is outside [{bits[0]}:{bits[1]}]")
    if index is None:
        return spice_name(base)
    return spice_name(base) + (str(index) if is_port else f"_{index}")


def read_wiring(text):
    """Total wiring capacitance in pF of every net of a SPEF file, by Verilog net.

    A net named NAME[3] in the SPEF is bit 3 of bus NAME; an escaped NAME\\[3\\] is the escaped
    Verilog identifier NAME[3] that Yosys writes for a single bit.
    """
    names = {}
    wiring = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*") and not words[0][1:].isdigit():
            section = words[0]
        if section == "*NAME_MAP" and words[0][1:].isdigit():
            if len(words) != 2:
                raise NetlistError(f"SPEF line {number}: cannot read the name map entry '{line}'")
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            if len(words) != 3:
                raise NetlistError(f"SPEF line {number}: cannot read '{line}'")
            name = names.get(words[1], words[1])
            if name.startswith("*"):
                raise NetlistError(f"SPEF line {number}: {words[1]} is not in the name map")
            try:
                capacitance = float(words[2])
            except ValueError:
                raise NetlistError(f"SPEF line {number}: the capacitance of {name} is not a number")
            if capacitance < 0:
                raise NetlistError(f"SPEF line {number}: {name} has a negative capacitance")
            bit = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", name)
            net = (bit.group(1), int(bit.group(2))) if bit else name.replace("\\", "")
            if net in wiring:
                raise NetlistError(f"SPEF line {number}: net {name} is given twice")
            wiring[net] = capacitance
    if not wiring:
        raise NetlistError("the SPEF file holds no *D_NET")
    return wiring


def order_ports(port_nodes, order):
    """The port nodes in the order given, which must name each of them exactly once."""
    missing = [node for node in port_nodes if node not in order]
    unknown = [node for node in order if node not in port_nodes]
    twice = sorted({node for node in order if order.count(node) > 1})
    if missing or unknown or twice:
        problems = []
        if missing:
            problems.append(f"the order leaves out {', '.join(missing)}")
        if unknown:
            problems.append(f"the module has no port {', '.join(unknown)}")
        if twice:
            problems.append(f"the order names {', '.join(twice)} twice")
        raise NetlistError("port order does not match the module: " + "; ".join(problems))
    return list(order)


def convert(verilog_text, cells, source="the gate netlist", outputs=None, order=None, wiring=None):
    """SPICE subcircuit of a flat gate netlist and the count of its cell instances.

    outputs maps a cell to its output pins, which may be left unconnected (a clock tree's
    dummy loads); each such pin gets a node of its own. Cells with supply pins alone (filler,
    tap and decap cells) carry no signal and are left out. order, if given, is the subcircuit's
    port order as SPICE nodes. wiring maps nets to their wiring capacitance in pF, each of which
    becomes one capacitor to VSS.
    """
    module = parse(verilog_text)
    ports = []
    for port in module["ports"]:
        bits = module["nets"][port]
        ports += [port] if bits is None else [(port, index) for index in bit_range(bits)]
    port_nodes = [net_name(module, port, True) for port in ports]
    clash = {node for node in port_nodes if port_nodes.count(node) > 1} | set(port_nodes) & set(SUPPLIES)
    if clash:
        raise NetlistError(f"port nodes clash: {', '.join(sorted(clash))}")
    if order is not None:
        port_nodes = order_ports(port_nodes, order)

    lines = []
    reached = set()
    names = set()
    outputs = outputs or {}
    for instance in module["instances"]:
        cell, name, pins = instance["cell"], instance["name"], instance["pins"]
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in the cell library")
        order_of_pins = cells[cell]
        extra = [pin for pin in pins if pin not in order_of_pins or pin in SUPPLIES]
        if extra:
            raise NetlistError(f"instance {name}: cell {cell} has no signal pin {', '.join(extra)}")
        if all(pin in SUPPLIES for pin in order_of_pins):
            continue
        element = "X" + spice_name(name)
        nodes = []
        for pin in order_of_pins:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            if pins.get(pin) is None:
                if pin not in outputs.get(cell, ()):
                    raise NetlistError(f"instance {name}: pin {pin} of {cell} is unconnected")
                nodes.append(f"{element}_{pin}_open")
                continue
            base = pins[pin][0] if isinstance(pins[pin], tuple) else pins[pin]
            node = net_name(module, pins[pin], base in module["directions"])
            reached.add(node)
            nodes.append(node)
        if element.lower() in names:
            raise NetlistError(f"two instances become {element}")
        names.add(element.lower())
        lines.append(" ".join([element, *nodes, cell]))

    unreached = [node for node in port_nodes if node not in reached]
    if unreached:
        raise NetlistError(f"no cell reaches module port {', '.join(unreached)}")
    if not lines:
        raise NetlistError("the module holds no cell")

    count = len(lines)

    # lump each net's wiring to VSS
    if wiring:
        lines.append("* wiring capacitance of each net, lumped to VSS")
        for net, capacitance in wiring.items():
            base = net[0] if isinstance(net, tuple) else net
            node = net_name(module, net, base in module["directions"])
            if node not in reached:
                raise NetlistError(f"the wiring names net {node}, which no cell reaches")
            lines.append(f"Cwire_{node} {node} VSS {capacitance * 1000:.6g}f")

    title = f"* {module['name']} transistor view of {source}, generated by scripts/gates_to_spice.py"
    header = f".subckt {module['name']} {' '.join(port_nodes)} {' '.join(SUPPLIES)}"
    return "\n".join([title, header, *lines, f".ends {module['name']}", ""]), count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a flat Yosys gate netlist to a SPICE subcircuit of standard cells.")
    parser.add_argument("verilog", help="gate netlist from Yosys write_verilog")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE cell library (default: the kit's sg13g2_stdcell.spice)")
    parser.add_argument("--lef", help="LEF library that gives the cells' output pins (default: the kit's sg13g2_stdcell.lef)")
    parser.add_argument("--ports", help="port order of the subcircuit as SPICE nodes, separated by spaces (default: the module's)")
    parser.add_argument("--spef", help="SPEF file whose net capacitances are added, each lumped to VSS")
    options = parser.parse_args(argv)

    try:
        library = Path(options.cells) if options.cells else kit_cells()
        print(f"gates_to_spice: reading cells from {library}")
        cells = read_cells(library)
        lef = Path(options.lef) if options.lef else kit_lef()
        print(f"gates_to_spice: reading output pins from {lef}")
        outputs = read_outputs(lef)
        print(f"gates_to_spice: reading {options.verilog}")
        try:
            text = Path(options.verilog).read_text()
        except OSError as error:
            raise NetlistError(f"cannot read {options.verilog}: {error.strerror}")
        order = options.ports.split() if options.ports is not None else None
        wiring = None
        if options.spef:
            print(f"gates_to_spice: reading wiring from {options.spef}")
            try:
                wiring = read_wiring(Path(options.spef).read_text())
            except OSError as error:
                raise NetlistError(f"cannot read {options.spef}: {error.strerror}")
        spice, count = convert(text, cells, options.verilog, outputs, order, wiring)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(options.output).parent.mkdir(parents=True, exist_ok=True)
    Path(options.output).write_text(spice)
    print(f"gates_to_spice: wrote {count} cells to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
