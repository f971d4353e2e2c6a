# Typed-out xschem schematics

from typing import NamedTuple

FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'
HEAD = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# Outer and inner diffusion lengths of the kit's LV devices, in um
OUTER_UM = 0.34
INNER_UM = 0.38


class Mosfet(NamedTuple):
    name: str
    kind: str
    width: str
    drain: str
    gate: str
    source: str
    note: str = ""
    length: str = "0.13u"
    fingers: int = 1
    bulk: str = ""


def inverter(tag, a, y, wn="0.30u", wp="0.45u", note="", length="0.13u"):
    return [Mosfet(f"MN{tag}", "n", wn, y, a, "VSS", note, length), Mosfet(f"MP{tag}", "p", wp, y, a, "VDD", "", length)]


def nand(tag, inputs, y, wn, wp, note=""):
    devices, below = [], y
    for k, name in enumerate(inputs):
        above, below = below, ("VSS" if k == len(inputs) - 1 else f"s{tag}_{k}")
        devices.append(Mosfet(f"MN{tag}{chr(97 + k)}", "n", wn, above, name, below, note if k == 0 else ""))
    devices += [Mosfet(f"MP{tag}{chr(97 + k)}", "p", wp, y, name, "VDD") for k, name in enumerate(inputs)]
    return devices


def nor(tag, inputs, y, wn, wp, note=""):
    devices, below = [], "VDD"
    for k, name in enumerate(inputs):
        above, below = below, (y if k == len(inputs) - 1 else f"s{tag}_{k}")
        devices.append(Mosfet(f"MP{tag}{chr(97 + k)}", "p", wp, below, name, above, note if k == 0 else ""))
    devices += [Mosfet(f"MN{tag}{chr(97 + k)}", "n", wn, y, name, "VSS") for k, name in enumerate(inputs)]
    return devices


def junctions(width, fingers):
    """Source and drain areas (pm2) and perimeters (um) as the kit's model computes them."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (OUTER_UM + (fingers - 1) / 2 * INNER_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + OUTER_UM + (fingers - 1) / 2 * INNER_UM)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * OUTER_UM + (fingers - 2) / 2 * INNER_UM)
    drain_area = finger * INNER_UM / 2 * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * OUTER_UM + (fingers - 2) / 2 * INNER_UM)
    drain_perimeter = (finger + INNER_UM) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def device(x, y, mosfet, index):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(float(mosfet.width.rstrip("u")), mosfet.fingers)
    model = "sg13_lv_nmos" if mosfet.kind == "n" else "sg13_lv_pmos"
    bulk = mosfet.bulk or ("VSS" if mosfet.kind == "n" else "VDD")
    top, bottom = (mosfet.drain, mosfet.source) if mosfet.kind == "n" else (mosfet.source, mosfet.drain)
    lines = [f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={mosfet.name} l={mosfet.length} w={mosfet.width} "
             f"ng={mosfet.fingers} m=1 model={model} spiceprefix=X",
             FORMAT,
             f"as={source_area:.4g}p ad={drain_area:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u}}",
             f"C {{lab_pin.sym}} {x + 20} {y - 30} 0 1 {{name=l{index}a lab={top}}}",
             f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{index}b lab={mosfet.gate}}}",
             f"C {{lab_pin.sym}} {x + 20} {y + 30} 0 1 {{name=l{index}c lab={bottom}}}",
             f"C {{lab_pin.sym}} {x + 20} {y} 0 1 {{name=l{index}d lab={bulk}}}"]
    if mosfet.note:
        lines.append(f"T {{{mosfet.note}}} {x + 60} {y - 10} 0 0 0.15 0.15 {{}}")
    return lines


def schematic(title, script, pins, devices, notes=()):
    lines = HEAD + [f"T {{{title}}} 0 -420 0 0 0.4 0.4 {{}}",
                    f"T {{typed out by {script}; edit the table there}} 0 -370 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{{note}}} 0 {-340 + 30 * k} 0 0 0.2 0.2 {{}}" for k, note in enumerate(notes)]
    lines += [f"C {{iopin.sym}} -300 {-300 + 30 * k} 0 0 {{name=p{k + 1} lab={pin}}}" for k, pin in enumerate(pins)]

    # place eight devices a column
    for index, mosfet in enumerate(devices):
        column, row = divmod(index, 8)
        lines += device(100 + 700 * column, -200 + 140 * row, mosfet, index + 1)
    return "\n".join(lines) + "\n"
