# Critical charge bench

import argparse
import dataclasses
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

from sibra import corners, netlist, ngspice

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build" / "cells" / "sibra_bitcell.spice"
NEIGHBOURHOOD_SCHEMATIC = ROOT / "spice" / "sibra_nbhd.sp"

PULSE_S = 200e-12
PEAK_AT_S = 100e-12
SETTLE_S = 1e-9
WINDOW_S = {"active": 10e-9, "retention": 100e-9}
WINDOW_DOUBLINGS = 3
BITLINE_LOAD_F = 25e-15
SOURCE_OHM = 100
BRACKET_FC = (0.1, 60.0)
STEPS = 11
DECIDED_SHARE = 0.5
MAX_STEP_S = 200e-12
PULSE_POINTS = 20
MODES = {"active": "vdd", "retention": "vret"}

# Data of the eight neighbours, on their q nodes: each of them low or high, or the same as or the
# opposite of the centre's q. The plates of the neighbours' q nodes face the centre's q, and
# those of their qb nodes its qb. All four were tried at fast, -40 C: the gain is the same, and
# the same data gives the highest critical charge of the capacitor-free block, or an equal one,
# in every case, so it is the default (doc/notes/retention-gain-neighbourhood.rst).
NEIGHBOUR_DATA = ("low", "high", "same", "opposite")
WORST_DATA = "same"


class QcritError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    name: str
    node: str
    stores_one: bool

    @property
    def partner(self):
        return "qb" if self.node == "q" else "q"

    def initial(self, rail):
        """Initial voltages of (struck node, partner)."""
        return (rail, "0") if self.stores_one else ("0", rail)


CASES = {
    "q1": Case("q1", "q", True),
    "q0": Case("q0", "q", False),
    "qb1": Case("qb1", "qb", True),
    "qb0": Case("qb0", "qb", False),
}


@dataclasses.dataclass(frozen=True)
class Neighbourhood:
    """The centre tile of a block of rows x columns tiles, whose neighbours hold data."""
    cell: str = netlist.NEIGHBOURHOOD
    rows: int = 3
    columns: int = 3
    data: str = WORST_DATA

    def __post_init__(self):
        if self.data not in NEIGHBOUR_DATA:
            raise QcritError(f"neighbour data {self.data!r} is not one of {', '.join(NEIGHBOUR_DATA)}")
        if self.rows < 1 or self.columns < 1 or self.rows % 2 == 0 or self.columns % 2 == 0:
            raise QcritError(f"a {self.rows} x {self.columns} block has no centre tile")

    @property
    def centre(self):
        return self.rows // 2, self.columns // 2

    @staticmethod
    def node(row, column, side):
        """A storage node of the flat block, named as in the extracted layout."""
        return f"xr{row}c{column}_{side}"

    def centre_node(self, side):
        return self.node(*self.centre, side)

    def neighbours(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if (row, column) != self.centre]

    def neighbour_q_high(self, case):
        """Whether every neighbour's q rests high while the centre is struck in case."""
        centre_q_high = case.stores_one == (case.node == "q")
        return {"low": False, "high": True, "same": centre_q_high, "opposite": not centre_q_high}[self.data]

    def lines(self, index):
        """Bitline and wordline nodes of probe index, in port order."""
        return ([f"bl{index}_{column}" for column in range(self.columns)],
                [f"blb{index}_{column}" for column in range(self.columns)],
                [f"wl{index}_{row}" for row in range(self.rows)])


@dataclasses.dataclass(frozen=True)
class Target:
    """A cell and a case to bisect.

    ports and lines add nodes and sources of the probe's own, with # standing for the probe's number;
    levels overrides the initial (struck, partner) voltages.
    """
    case: str
    cell: str = None
    ports: tuple = ()
    lines: tuple = ()
    levels: tuple = None


@dataclasses.dataclass
class Probe:
    """One cell instance of a deck, struck with one charge."""
    key: object
    target: Target
    charge_fc: float = 0.0

    @property
    def case(self):
        return CASES[self.target.case]


@dataclasses.dataclass
class Bench:
    folder: Path
    header: Path
    mode: str
    includes: tuple = ()
    window_s: float = None
    timeout_s: float = 300

    # Source value of the shared wordline, and a capacitance that floats the bitlines from the rail
    wordline: str = "0"
    bitline_load_f: float = None

    # Block of tiles whose centre is struck, or None for a lone cell
    neighbourhood: Neighbourhood = None

    def __post_init__(self):
        if self.mode not in MODES:
            raise QcritError(f"mode {self.mode!r} is not one of {', '.join(MODES)}")
        self.folder = Path(self.folder)
        self.runner = ngspice.Ngspice(self.folder, self.timeout_s)
        self.window_s = self.window_s or WINDOW_S[self.mode]
        self.widest_s = self.window_s
        self.step = 0

    @property
    def rail(self):
        return "{" + MODES[self.mode] + "}"


def strike_source(name, node, charge_fc, stores_one, start_s, rail="vdda", ground="vss"):
    """A triangular current pulse that carries charge_fc: out of a node storing one, into a node storing zero."""
    if charge_fc < 0:
        raise QcritError(f"negative strike charge {charge_fc} fC")
    peak = charge_fc * 1e-15 / PEAK_AT_S
    source, sink = (node, ground) if stores_one else (rail, node)
    points = [(0, 0)]
    for index in range(PULSE_POINTS + 1):
        offset = PULSE_S * index / PULSE_POINTS
        points.append((start_s + offset, peak * (1 - abs(offset - PEAK_AT_S) / PEAK_AT_S)))
    text = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"{name} {source} {sink} pwl({text})"


def judge(struck_mid, partner_mid, struck_end, partner_end, stores_one, rail):
    """True if the cell flipped, False if it held, None if the state is not settled."""
    if rail <= 0:
        raise QcritError(f"rail of {rail} V cannot hold a state")
    states = []
    for struck, partner in ((struck_mid, partner_mid), (struck_end, partner_end)):
        split = struck - partner
        if abs(split) < DECIDED_SHARE * rail:
            return None
        states.append((split > 0) != stores_one)
    return states[1] if states[0] == states[1] else None


def deck_text(bench, probes, window_s, title="sibra qcrit step"):
    stop = SETTLE_S + window_s
    middle = SETTLE_S + window_s / 2
    lines = [f"* {title}", f".include {bench.header}"]
    lines += [f".include {path}" for path in bench.includes]

    # rails and shared sources
    lines += [
        "vvdda vdda 0 " + bench.rail,
        "vvss vss 0 0",
        f"vwl wl_drive 0 {bench.wordline}",
    ]
    if bench.mode == "active":
        lines.append("vbl bl_drive 0 {vdd}")

    # one cell, or one block of tiles, for each probe
    block = bench.neighbourhood
    ic, saved, measures = [], ["v(vdda)"], []
    for index, probe in enumerate(probes):
        instance = f"xp{index}"
        case = probe.case
        own = [item.replace("#", str(index)) for item in probe.target.ports]
        if block:
            bitlines, bitlines_bar, wordlines = block.lines(index)
            cell = probe.target.cell or block.cell
            struck, partner = (f"{instance}.{block.centre_node(side)}" for side in (case.node, case.partner))
        else:
            bitlines, bitlines_bar, wordlines = [f"bl{index}"], [f"blb{index}"], [f"wl{index}"]
            cell = probe.target.cell or netlist.CELL
            struck, partner = f"{instance}.{case.node}", f"{instance}.{case.partner}"
        ports = [*bitlines, *bitlines_bar, *wordlines, "vdda", "vss", *own]
        lines.append(f"{instance} {' '.join(ports)} {cell}")
        for wordline in wordlines:
            lines.append(f"r{wordline} {wordline} wl_drive {SOURCE_OHM}")
        for line in (*bitlines, *bitlines_bar):
            if bench.bitline_load_f is not None:
                lines.append(f"c{line} {line} vss {bench.bitline_load_f:g}")
                ic.append(f"v({line})={bench.rail}")
            elif bench.mode == "active":
                lines.append(f"r{line} {line} bl_drive {SOURCE_OHM}")
            else:
                lines.append(f"c{line} {line} vss {BITLINE_LOAD_F:g}")
        lines += [line.replace("#", str(index)) for line in probe.target.lines]

        lines.append(strike_source(f"istrike{index}", struck, probe.charge_fc, case.stores_one, SETTLE_S))
        struck_level, partner_level = probe.target.levels or case.initial(bench.rail)
        ic += [f"v({struck})={struck_level}", f"v({partner})={partner_level}"]

        # set the neighbours' data
        if block:
            high = block.neighbour_q_high(case)
            q_level, qb_level = (bench.rail, "0") if high else ("0", bench.rail)
            for row, column in block.neighbours():
                ic += [f"v({instance}.{block.node(row, column, 'q')})={q_level}",
                       f"v({instance}.{block.node(row, column, 'qb')})={qb_level}"]
        saved += [f"v({struck})", f"v({partner})"]
        for label, node in (("a", struck), ("b", partner)):
            measures.append(f"meas tran p{index}_mid_{label} find v({node}) at={middle:.6e}")
            measures.append(f"meas tran p{index}_end_{label} find v({node}) at={stop:.6e}")

    # initial state, then one transient
    lines.append(".ic " + " ".join(ic))
    lines.append(".options method=gear reltol=1e-4")
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saved),
        f"tran 10p {stop + 0.1e-9:.6e} 0 {MAX_STEP_S:.3e}",
        *measures,
        f"meas tran rail_v find v(vdda) at={stop:.6e}",
        "echo " + ngspice.COMPLETE_MARKER,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_step(text, probes):
    """Flipped (True), held (False) or unsettled (None) for each probe, from a complete step log."""
    ngspice.check_log(text)
    names = ["rail_v"] + [f"p{index}_{when}_{label}" for index in range(len(probes))
                          for when in ("mid", "end") for label in ("a", "b")]
    values = ngspice.figures(text, names)
    rail = values["rail_v"]
    return [judge(values[f"p{index}_mid_a"], values[f"p{index}_mid_b"],
                  values[f"p{index}_end_a"], values[f"p{index}_end_b"], probe.case.stores_one, rail)
            for index, probe in enumerate(probes)]


def run_step(bench, probes):
    """Run one deck of probes, widening the window while any probe is unsettled."""
    window = bench.window_s
    for _ in range(WINDOW_DOUBLINGS + 1):
        bench.step += 1
        deck = bench.folder / f"step{bench.step:03d}.sp"
        deck.write_text(deck_text(bench, probes, window))
        try:
            verdicts = read_step(bench.runner.run(deck), probes)
        except ngspice.SimulationError as error:
            raise QcritError(f"{deck}: {error}") from None
        bench.widest_s = max(bench.widest_s, window)
        unsettled = [str(probe.key) for probe, verdict in zip(probes, verdicts) if verdict is None]
        flipped = sum(1 for verdict in verdicts if verdict)
        print(f"{deck.name}: {len(probes)} probes, {window * 1e9:g} ns window, {flipped} flipped"
              + (f", {len(unsettled)} unsettled" if unsettled else ""), flush=True)
        if not unsettled:
            return verdicts
        window *= 2
    raise QcritError(f"{deck}: {', '.join(unsettled)} still unsettled after a {window / 2e-9:g} ns window")


def bisect(decide, keys, low=BRACKET_FC[0], high=BRACKET_FC[1], steps=STEPS):
    """Geometric bisection of the charge for every key at once.

    decide takes a list of (key, charge in fC) and returns a verdict for each: True flipped, False held.
    """
    keys = list(keys)
    if not keys:
        raise QcritError("nothing to bisect")
    if not 0 < low < high:
        raise QcritError(f"bad charge bracket {low} to {high} fC")
    if steps < 1:
        raise QcritError("bisection needs at least one step")

    # check both ends of the bracket in one run
    verdicts = list(decide([(key, low) for key in keys] + [(key, high) for key in keys]))
    if len(verdicts) != 2 * len(keys):
        raise QcritError(f"{len(verdicts)} verdicts for {2 * len(keys)} probes")
    for key, held, flipped in zip(keys, verdicts[:len(keys)], verdicts[len(keys):]):
        if held is not False:
            raise QcritError(f"{key}: the cell does not hold after {low:g} fC, so the search is undecided")
        if flipped is not True:
            raise QcritError(f"{key}: the cell does not flip after {high:g} fC, so the search is undecided")

    # halve the log bracket a fixed number of times
    bounds = {key: [low, high] for key in keys}
    for _ in range(steps):
        middle = [(key, math.sqrt(lower * upper)) for key, (lower, upper) in bounds.items()]
        verdicts = list(decide(middle))
        if len(verdicts) != len(middle):
            raise QcritError(f"{len(verdicts)} verdicts for {len(middle)} probes")
        for (key, charge), verdict in zip(middle, verdicts):
            if verdict not in (True, False):
                raise QcritError(f"{key}: no verdict at {charge:.4g} fC")
            bounds[key][1 if verdict else 0] = charge
    return {key: math.sqrt(lower * upper) for key, (lower, upper) in bounds.items()}


def resolution(low=BRACKET_FC[0], high=BRACKET_FC[1], steps=STEPS):
    """Width of the final bracket as a share of the estimate."""
    return (high / low) ** (0.5 ** steps) - 1


def measure(bench, targets=None, **limits):
    """Critical charge in fC of each target, a {key: Target} map; by default the four cases of the cell."""
    if targets is None:
        targets = {name: Target(name) for name in CASES}
    for key, target in targets.items():
        if target.case not in CASES:
            raise QcritError(f"{key}: unknown case {target.case!r}")

    def decide(charges):
        return run_step(bench, [Probe(key, targets[key], charge) for key, charge in charges])

    return bisect(decide, targets, **limits)


def worst(values):
    """(name, value) of the smallest figure."""
    if not values:
        raise QcritError("no figures to pick the worst from")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def gain(hardened, bare):
    """Worst hardened case over worst bare case."""
    hardened_worst, bare_worst = worst(hardened)[1], worst(bare)[1]
    if bare_worst <= 0:
        raise QcritError(f"bare critical charge of {bare_worst} fC gives no gain")
    return hardened_worst / bare_worst


def device_set(text):
    """Devices of the bit cell's subcircuit, as comparable tuples."""
    found, inside = set(), False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", netlist.CELL]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        element = netlist.device(line) if inside else None
        if element:
            settings = tuple(sorted(word.lower() for word in line.split() if "=" in word))
            found.add((element[0].lower(), tuple(element[1]), element[2], settings))
    return found


def figure_source(path, schematic=SCHEMATIC):
    """'schematic' when the cell's devices are those of the xschem netlist, otherwise 'extracted'."""
    if not Path(schematic).is_file():
        raise QcritError(f"{schematic} is missing, so the figure source cannot be told")
    same = device_set(netlist.read_cell(path)) == device_set(netlist.read_cell(schematic))
    return "schematic" if same else "extracted"


def device_key(line, rename=None):
    """A device line as a comparable tuple without its name, drain and source in either order."""
    found = netlist.device(line)
    if not found or not found[2]:
        return None
    nodes = [(rename or {}).get(node, node) for node in found[1]]
    settings = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
    if len(nodes) == 4 and "mos" in found[2]:
        ends = sorted([(nodes[0], settings.pop("ad", ""), settings.pop("pd", "")),
                       (nodes[2], settings.pop("as", ""), settings.pop("ps", ""))])
        nodes = [nodes[1], nodes[3], *ends]
    return found[2], tuple(nodes), tuple(sorted(settings.items()))


def cell_devices(text, cell=netlist.CELL):
    """Sorted device keys of one subcircuit."""
    keys = (device_key(line) for line in netlist.subcircuit(text, cell)[1:-1])
    return sorted(key for key in keys if key)


def centre_devices(flat, block):
    """Sorted device keys of the block's centre tile, its nodes named as in the lone cell."""
    row, column = block.centre
    prefix = f"xr{row}c{column}_"
    rename = {f"bl{column}": "bl", f"blb{column}": "blb", f"wl{row}": "wl"}
    keys = []
    for line in netlist.subcircuit(flat, block.cell)[1:-1]:
        found = netlist.device(line)
        if not found or not found[2] or not any(node.startswith(prefix) for node in found[1]):
            continue
        local = dict(rename, **{node: node[len(prefix):] for node in found[1] if node.startswith(prefix)})
        keys.append(device_key(line, local))
    if not keys:
        raise QcritError(f"{block.cell} holds no devices of its centre tile xr{row}c{column}")
    return sorted(keys)


def read_neighbourhood(paths, block, schematic=None):
    """(netlist with the block flat and without the lone bit cell, figure source) from netlists that define the block.

    A block typed out of bit cell instances is flattened here, so that its nodes carry the extracted
    layout's names, and its figures are the schematic's when its bit cell is. A flat block is an
    extracted layout, and when the netlists also define the lone bit cell, its centre tile must hold
    exactly that cell's devices.
    """
    schematic = schematic or SCHEMATIC
    text = netlist.read_netlist(paths, block.cell)
    block_text, typed = netlist.flatten(text, block.cell)
    flat = netlist.without(netlist.replace_subcircuit(text, block.cell, block_text), netlist.CELL)
    if typed:
        row, column = block.centre
        if not re.search(rf"(?im)^\*\s+xr{row}c{column}$", flat):
            raise QcritError(f"{block.cell} has no centre tile xr{row}c{column}")
        if not Path(schematic).is_file():
            raise QcritError(f"{schematic} is missing, so the figure source cannot be told")
        same = cell_devices(text) == cell_devices(netlist.read_cell(schematic))
        return flat, "schematic" if same else "extracted tile in a typed-out neighbourhood"
    centre = centre_devices(flat, block)
    if re.search(rf"(?im)^\s*\.subckt\s+{netlist.CELL}\b", text) and centre != cell_devices(text):
        raise QcritError(f"the centre tile of {block.cell} does not hold the devices of {netlist.CELL}")
    return flat, "extracted"


def setting(name):
    value = os.environ.get(name)
    return value if value else None


def prepare(mode, corner_name, folder=None, vdd=None, temp=None, netlist_paths=None):
    """(folder, header, cell netlists, description) for signoff or for a standalone run."""
    header, cell_netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    if header or cell_netlist:
        if not (header and cell_netlist):
            raise QcritError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
        folder = Path(setting("SIGNOFF_DIR") or ".")
        rail = setting("SIGNOFF_VDD") if mode == "active" else setting("SIGNOFF_VRET")
        where = (f"signoff corner {setting('SIGNOFF_CORNER') or '?'}, {MODES[mode]} {rail or 'from the header'} V, "
                 f"{setting('SIGNOFF_TEMP') or '?'} C")
        for path in (header, cell_netlist):
            if not Path(path).is_file():
                raise QcritError(f"{path} is missing")
        return folder.resolve(), Path(header).resolve(), [Path(cell_netlist).resolve()], where

    # write our own header for a standalone run
    label = f"{mode}-{corner_name}"
    label += f"-{vdd:g}V" if vdd is not None else ""
    label += f"-{temp:g}C" if temp is not None else ""
    folder = Path(folder or ROOT / "build" / "qcrit" / label)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    corner = corners.find(corner_name)
    if vdd is not None:
        corner = dataclasses.replace(corner, vdd=vdd)
    if temp is not None:
        corner = dataclasses.replace(corner, temp=temp)
    header.write_text(f"* models for corner {corner_name}\n" + "\n".join(corners.header_lines(corner)) + "\n")
    paths = [Path(path) for path in netlist_paths] if netlist_paths else [SCHEMATIC, NEIGHBOURHOOD_SCHEMATIC]
    for path in paths:
        if not path.is_file():
            raise QcritError(f"{path} is missing: run make {path.resolve().relative_to(ROOT)}")
    rail = corner.vdd if mode == "active" else corner.vret
    where = f"corner {corner_name}, {MODES[mode]} {rail:g} V, {corner.temp:g} C"
    return folder.resolve(), header.resolve(), [path.resolve() for path in paths], where


def write_netlist(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def report(label, values):
    for name in CASES:
        if name in values:
            print(f"qcrit_{label}{name}_fC = {values[name]:.4g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.qcrit",
                                     description="Bisect the critical charge of the centre tile of a 3 x 3 block.")
    parser.add_argument("--mode", choices=sorted(MODES), required=True)
    parser.add_argument("--corner", default="typ", help="corner of signoff/sibra.limits.toml for a standalone run")
    parser.add_argument("--vdd", type=float, help="supply of a standalone run in V (default: the corner's)")
    parser.add_argument("--temp", type=float, help="temperature of a standalone run in C (default: the corner's)")
    parser.add_argument("--folder", help="run folder of a standalone run")
    parser.add_argument("--netlist", nargs="+", help="netlists of a standalone run that define sibra_nbhd "
                        "(default: the schematic bit cell and spice/sibra_nbhd.sp)")
    parser.add_argument("--neighbours", choices=NEIGHBOUR_DATA, default=WORST_DATA,
                        help=f"data on the neighbours' q nodes (default: {WORST_DATA})")
    args = parser.parse_args(argv)
    started = time.time()

    try:
        folder, header, paths, where = prepare(args.mode, args.corner, args.folder, args.vdd, args.temp, args.netlist)
        block = Neighbourhood(data=args.neighbours)
        flat, source = read_neighbourhood(paths, block)
        print(f"qcrit {args.mode}: {where}", flush=True)
        print(f"cell netlist: {', '.join(str(path) for path in paths)}", flush=True)
        print(f"struck tile: xr{block.centre[0]}c{block.centre[1]}, the centre of {block.cell} "
              f"({block.rows} x {block.columns} tiles)", flush=True)
        print(f"neighbours: q nodes {args.neighbours}" + (" to the centre's q" if args.neighbours in ("same", "opposite") else ""),
              flush=True)
        print(f"figure source: {source}" + (" (the cell is not drawn yet)" if source == "schematic" else ""), flush=True)

        # hardened block
        hardened_path = write_netlist(folder, "block.spice", flat)
        bench = Bench(folder, header, args.mode, includes=(hardened_path,), neighbourhood=block)
        print(f"bisecting 4 cases, {STEPS} steps, bracket {BRACKET_FC[0]:g} to {BRACKET_FC[1]:g} fC "
              f"(final width {100 * resolution():.2f}%)", flush=True)
        hardened = measure(bench)
        report("", hardened)
        worst_case, worst_value = worst(hardened)
        print(f"qcrit_min_fC = {worst_value:.4g}")
        print(f"worst case: {worst_case}")
        result = {"mode": args.mode, "where": where, "source": source, "netlist": [str(path) for path in paths],
                  "neighbours": args.neighbours, "qcrit_fC": hardened, "qcrit_min_fC": worst_value,
                  "worst_case": worst_case}

        # same block without any of its MIM capacitors
        if args.mode == "retention":
            bare_text, removed = netlist.remove_mims(flat)
            print(f"bare cell: {len(removed)} cap_cmim removed from the {block.rows * block.columns} tiles", flush=True)
            bare_path = write_netlist(folder, "block_bare.spice", bare_text)
            bare_bench = Bench(folder / "bare", header, args.mode, includes=(bare_path,), neighbourhood=block)
            bare = measure(bare_bench)
            report("bare_", bare)
            bare_case, bare_value = worst(bare)
            print(f"qcrit_bare_min_fC = {bare_value:.4g}")
            print(f"bare worst case: {bare_case}")
            print(f"gain = {gain(hardened, bare):.3f}")
            result.update(qcrit_bare_fC=bare, qcrit_bare_min_fC=bare_value, bare_worst_case=bare_case,
                          gain=gain(hardened, bare))
            bench.runner.cpu_s += bare_bench.runner.cpu_s
            bench.runner.runs += bare_bench.runner.runs
            bench.widest_s = max(bench.widest_s, bare_bench.widest_s)
    except (QcritError, netlist.NetlistError, corners.CornerError, ngspice.SimulationError) as error:
        print(f"qcrit failed: {error}", file=sys.stderr)
        return 1

    # CPU time of ngspice and of this script
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s = bench.runner.cpu_s + own.ru_utime + own.ru_stime
    print(f"window_ns = {bench.widest_s * 1e9:g}")
    print(f"ngspice_runs = {bench.runner.runs}")
    print(f"cpu_s = {cpu_s:.1f}")
    result.update(cpu_s=cpu_s, wall_s=time.time() - started, ngspice_runs=bench.runner.runs)
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"result: {folder / 'result.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
