# Hold static noise margin

import argparse
import bisect
import math
import os
import re
import sys
import time
from pathlib import Path

from sibra import corners, netlist, qcrit
from sibra.ngspice import COMPLETE_MARKER, Ngspice, SimulationError

ROOT = corners.ROOT
CELL_NETLIST = ROOT / "build" / "cells" / f"{netlist.CELL}.spice"
OPEN_CELL = f"{netlist.CELL}_open"
OPEN_PORT = "VIN"
SWEEP_STEP_V = 0.001
DATA_FILE = "butterfly.txt"

# Least share of the rail that both curves must cover in the rotated frame
MIN_OVERLAP = 0.5

# Gap below this share of the rail counts as a crossing of the two curves
ZERO_SHARE = 1e-4


class SnmError(ValueError):
    pass


def open_loop(text, node="q", port=OPEN_PORT, name=OPEN_CELL, cell=netlist.CELL):
    """The cell renamed to name, with the gates of the inverter driven from node moved onto a new port."""
    cut = []

    # move the gate of each MOSFET that node drives
    def move_gate(line, found):
        element, nodes, model = found
        if not ("nmos" in model or "pmos" in model) or len(nodes) != 4 or nodes[1] != node.lower():
            return line
        words = line.split()
        words[2] = port
        cut.append((element, model))
        return " ".join(words)

    opened = netlist.edit_cell(text, name, port, move_gate, cell)
    kinds = {("pmos" in model) for _, model in cut}
    if kinds != {True, False} or len(cut) != 2:
        raise netlist.NetlistError(f"expected an NMOS and a PMOS gated by {node} in {cell}, found {[n for n, _ in cut]}")
    return opened, [element for element, _ in cut]


def rail_from_header(text):
    match = re.search(r"(?im)^\s*\.param\s+vret\s*=\s*([-+.\deE]+)\s*$", text)
    if not match:
        raise SnmError("the model header sets no vret parameter")
    return float(match[1])


def sample_label(text):
    """'nominal' for a header without mismatch models, otherwise the sample's seed."""
    mismatch = re.search(r"(?im)^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", text)
    seed = re.search(r"(?im)^\s*\.options?\b.*\bseed\s*=\s*(\d+)", text)
    if not mismatch:
        return "nominal, no mismatch"
    if not seed:
        raise SnmError("the model header has mismatch models but sets no seed, so the sample cannot be repeated")
    return f"mismatch sample, seed {seed[1]}"


def deck(header, cell, vret, block=None):
    """The sweep deck of the centre tile of block, whose loop is opened at its q."""
    block = block or qcrit.Neighbourhood()
    points = round(vret / SWEEP_STEP_V)
    ports = ["bl"] * block.columns + ["blb"] * block.columns + ["wl"] * block.rows + ["vdda", "0", "vin"]
    q, qb = (f"xcell.{block.centre_node(side)}" for side in ("q", "qb"))

    # Neighbours share only the held bitlines and the rails with the centre, so in DC their data
    # does not reach it. Their q nodes are set low, so that none of them starts metastable.
    nodeset = [f"v(xcell.{block.node(row, column, 'q')})=0 v(xcell.{block.node(row, column, 'qb')})={{vret}}"
               for row, column in block.neighbours()]
    return f"""* SIBRA hold SNM, loop opened at q of the centre tile
.include {header}
.include {cell}

* block at the retention rail, wordlines low, bitlines at the rail
Vdda vdda 0 {{vret}}
Vbl bl 0 {{vret}}
Vblb blb 0 {{vret}}
Vwl wl 0 0
Vin vin 0 0
xcell {' '.join(ports)} {block.cell}_open
.nodeset {' '.join(nodeset)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vin 0 {vret:.6g} {vret / points:.6g}
wrdata {DATA_FILE} v({qb}) v({q})
echo {COMPLETE_MARKER}
.endc

.end
"""


def read_butterfly(path):
    """Curve A (input, qb) of the opened inverter and curve B (q, qb) of the other one."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"sweep data {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or (number == 1 and not re.match(r"[-+.\d]", words[0])):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SnmError(f"{path} line {number} is garbled: {line.strip()!r}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise SnmError(f"{path} line {number} holds no three finite numbers: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 10:
        raise SnmError(f"{path} holds {len(rows)} points, too few for a butterfly")
    curve_a = [(vin, qb) for vin, qb, _ in rows]
    curve_b = [(q, qb) for _, qb, q in rows]
    return curve_a, curve_b


def rotated(curve, tolerance=1e-6):
    """The curve as (x - y, x) pairs with x - y rising; a falling VTC gives a rising x - y."""
    pairs = sorted(((x - y, x) for x, y in curve), key=lambda pair: pair[0])
    order = [x - y for x, y in curve]
    if order[0] > order[-1]:
        order.reverse()
    if any(later < earlier - tolerance for earlier, later in zip(order, order[1:])):
        raise SnmError("a transfer curve is not monotonic")
    kept = [pairs[0]]
    for pair in pairs[1:]:
        if pair[0] > kept[-1][0] + 1e-12:
            kept.append(pair)
    return [h for h, _ in kept], [x for _, x in kept]


def interpolate(hs, xs, h):
    k = bisect.bisect_left(hs, h)
    if k <= 0:
        return xs[0]
    if k >= len(hs):
        return xs[-1]
    share = (h - hs[k - 1]) / (hs[k] - hs[k - 1])
    return xs[k - 1] + share * (xs[k] - xs[k - 1])


def lobes(curve_a, curve_b, points=4001):
    """Sides of the largest squares in the two lobes, (q low, q high), in volts.

    Along a line of slope one, the side of a square with its corners on the two curves
    equals the difference of their x values, so the largest square in each lobe is the
    largest difference on its side of the metastable point.
    """
    for curve in (curve_a, curve_b):
        if len(curve) < 10:
            raise SnmError("a transfer curve has too few points")
    ha, xa = rotated(curve_a)
    hb, xb = rotated(curve_b)
    low, high = max(ha[0], hb[0]), min(ha[-1], hb[-1])
    span = max(ha[-1] - ha[0], hb[-1] - hb[0])
    if span <= 0 or high - low < MIN_OVERLAP * span:
        raise SnmError("the two transfer curves do not cover the same range")

    grid = [low + (high - low) * k / (points - 1) for k in range(points)]
    gap = [interpolate(ha, xa, h) - interpolate(hb, xb, h) for h in grid]

    # split the gap into runs of one sign, treating noise near zero as a crossing
    noise = ZERO_SHARE * span
    signs = [0 if abs(value) < noise else (1 if value > 0 else -1) for value in gap]
    runs, start = [], None
    for k, sign in enumerate(signs + [0]):
        if start is not None and sign != signs[start]:
            runs.append((start, k - 1))
            start = None
        if start is None and sign != 0:
            start = k

    # A lobe is closed by crossings on both sides. A run that reaches the end of the common
    # range is the open side of a monostable pair, so it holds no square.
    closed = [(first, last) for first, last in runs if first > 0 and last < points - 1]
    if not closed:
        return 0.0, 0.0
    if len(closed) > 2:
        raise SnmError(f"the butterfly has {len(closed)} lobes, not two")
    sides = [max(abs(gap[k]) for k in range(first, last + 1)) for first, last in closed]
    if len(closed) == 2:
        return sides[0], sides[1]

    # the lobe nearer q low lies at the smaller x - y
    first, last = closed[0]
    middle = grid[(first + last) // 2]
    return (sides[0], 0.0) if middle < 0.5 * (low + high) else (0.0, sides[0])


def signoff_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    present = [name for name in names if os.environ.get(name)]
    if not present:
        return None
    if len(present) != len(names):
        missing = sorted(set(names) - set(present))
        raise SnmError(f"signoff environment is incomplete: {', '.join(missing)} not set")
    return {name: Path(os.environ[name]) for name in names}


def own_header(corner_name, temp, target):
    corner = corners.find(corner_name)
    lines = corners.header_lines(corner)
    if temp is not None:
        lines = [f".temp {temp:g}" if line.startswith(".temp ") else line for line in lines]
    target.write_text(f"* generated by sibra.snm: models for corner {corner_name}\n" + "\n".join(lines) + "\n")


def measure(folder, header, paths, block=None):
    """Run the opened centre tile and return (lobe q low, lobe q high) in volts, the CPU time, the sample's label
    and the figure source."""
    block = block or qcrit.Neighbourhood()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_text = Path(header).read_text()
    vret = rail_from_header(header_text)
    label = sample_label(header_text)
    print(f"snm: {label}")

    # open the loop at the centre's q
    flat, source = qcrit.read_neighbourhood(paths, block)
    opened, cut = open_loop(flat, node=block.centre_node("q"), name=f"{block.cell}_open", cell=block.cell)
    print(f"snm: centre tile xr{block.centre[0]}c{block.centre[1]} of {block.cell}, "
          f"gates of {', '.join(cut)} moved onto {OPEN_PORT}")
    (folder / "cell_open.spice").write_text(opened)

    # sweep the opened input across the rail
    (folder / DATA_FILE).unlink(missing_ok=True)
    (folder / "snm.sp").write_text(deck(Path(header).resolve(), (folder / "cell_open.spice").resolve(), vret, block))
    runner = Ngspice(folder)
    print(f"snm: sweeping {OPEN_PORT} from 0 to {vret:g} V in {folder}")
    runner.run("snm.sp")
    curve_a, curve_b = read_butterfly(folder / DATA_FILE)
    return lobes(curve_a, curve_b), runner.cpu_s, label, source


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.snm")
    parser.add_argument("--corner", default="typ", help="corner of signoff/sibra.limits.toml when run outside signoff")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's")
    parser.add_argument("--netlist", type=Path, nargs="+", default=[CELL_NETLIST, qcrit.NEIGHBOURHOOD_SCHEMATIC],
                        help="netlists that define sibra_nbhd, outside signoff (default: the schematic's)")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    args = parser.parse_args(argv)
    started = time.process_time()

    try:
        environment = signoff_environment()
        if environment:
            folder = environment["SIGNOFF_DIR"]
            header = environment["SIGNOFF_HEADER"]
            paths = [environment["SIGNOFF_NETLIST"]]
            print(f"snm: signoff run, corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}")
        else:
            tag = args.corner if args.temp is None else f"{args.corner}_{args.temp:g}C"
            folder = args.folder or ROOT / "build" / "snm" / tag
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            own_header(args.corner, args.temp, header)
            paths = args.netlist
            print(f"snm: corner {args.corner} from {corners.LIMITS.name}, netlists {', '.join(map(str, paths))}")
        (q_low, q_high), ngspice_cpu, label, source = measure(folder, header, paths)
    except (SnmError, SimulationError, netlist.NetlistError, corners.CornerError, qcrit.QcritError, OSError) as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1

    print(f"hold_snm_mV = {1000 * min(q_low, q_high):.2f}")
    print(f"lobe_q0_mV = {1000 * q_low:.2f}")
    print(f"lobe_q1_mV = {1000 * q_high:.2f}")
    print(f"cpu_s = {ngspice_cpu + time.process_time() - started:.2f}")
    print(f"figure source: {source}")
    print(f"figure: {label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
