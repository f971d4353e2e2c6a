#!/usr/bin/env python3
# Macro bench typist

import argparse
from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
LAUNCH_NS = 0.2
EDGE_NS = 0.1
SOURCE_OHM = 100
LOAD_FF = 10
ROWS = 16
WORDS = 32
BITS = 8

INCLUDE_DIR = "build/benches"

# Between the edges of a cycle only leakage moves, so the pattern bench lets the step grow to
# 5 ns there; the edges themselves are taken in steps of 15 to 80 ps.
PATTERN_MAX_STEP_NS = 5.0

# Retention state
# A sleep of 1 s lets the floating bitlines settle at every corner; at slow, -40 C, they still
# fell by 8 mV over the last 10 ms of a 100 ms sleep. With the clock stopped nothing switches,
# so a 2 ms largest step costs a few hundred time points.
ARRAY_PROBE = "vssa#branch"
RETENTION_NS = 1e9
RETENTION_MAX_STEP_NS = 2e6
LEAK_WINDOW_NS = 100e6

def input_names(address_bits):
    return ["RST_N", "CS", "WE"] + [f"A{i}" for i in range(address_bits)] + [f"D{i}" for i in range(BITS)] + ["SLEEP"]


INPUTS = input_names(5)
OUTPUTS = [f"Q{i}" for i in range(BITS)]
# Read the CPU time of this ngspice from /proc. The shell command sees ngspice as its parent
# or grandparent, and a "$" would be taken by ngspice, so the walk is spelled without one.
CPU_TIME = ("set cpu = `python3 -c \"import os; d = '/proc/' + str(os.getppid()); "
            "d = d if open(d + '/comm').read().startswith('ngspice') else "
            "'/proc/' + open(d + '/stat').read().split(')')[-1].split()[1]; "
            "print(round(int(open(d + '/schedstat').read().split()[0]) / 1e9, 2))\"`")

INCLUDES = [
    "../build/ctrl/sibra_ctrl_routed.spice",
    "../build/cells/sibra_inv.spice",
    "../build/cells/sibra_nand2.spice",
    "../build/cells/sibra_wldrv.spice",
    "../build/cells/sibra_wlen.spice",
    "../build/cells/sibra_precharge.spice",
    "../build/cells/sibra_wdrv_mux.spice",
    "../build/cells/sibra_sa.spice",
    "../build/cells/sibra_sadly.spice",
    "../build/cells/sibra_header.spice",
    "../build/cells/sibra_bitcell.spice",
    "../spice/sibra_rowdec.sp",
    "../spice/sibra_colio.sp",
    "../spice/sibra_array.sp",
    "../spice/sibra_macro.sp"]


def checkerboard(word, inverse=False):
    """Word data that puts a checkerboard on the array: bit k of word w sits at row w//2, column 2k + w%2."""
    row, column = divmod(word, 2)
    ones = (row + column) % 2 == 1
    return 0xFF if ones != inverse else 0x00


def cell_state(row, column, inverse=False):
    return ((row + column) % 2 == 1) != inverse


def edge_ns(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


class Stimulus:
    """Input levels cycle by cycle: each access is launched just after the edge before the one that takes it.

    A[0] picks the column of each bit pair (MUX = 2) and the address bits above it the row.
    """

    ADDRESS_BITS = 5
    MUX = 2

    def __init__(self):
        self.inputs = input_names(self.ADDRESS_BITS)
        self.levels = {name: [(0.0, 0)] for name in self.inputs}
        self.levels["RST_N"] = [(0.0, 0), (5.0, 1)]
        self.edges = 0
        self.reads = []
        self.writes = []
        self.written = []
        self.accesses = []
        self.rows = []

    def set(self, name, level, at_ns):
        if self.levels[name][-1][1] != level:
            self.levels[name].append((at_ns, level))

    def cycle(self, cs=0, we=0, word=0, data=0, sleep=0, expect=None, launch_edge=None):
        """Inputs for the next edge; expect is the word that a read must return."""
        launch = edge_ns(self.edges - 1) + LAUNCH_NS if launch_edge is None else launch_edge
        launch = max(launch, 6.0)
        self.set("CS", cs, launch)
        self.set("WE", we, launch)
        self.set("SLEEP", sleep, launch)
        for bit in range(self.ADDRESS_BITS):
            self.set(f"A{bit}", (word >> bit) & 1, launch)
        for bit in range(BITS):
            self.set(f"D{bit}", (data >> bit) & 1, launch)
        edge = self.edges
        if expect is not None:
            self.reads.append((edge, word, expect))
        if cs and not sleep:
            self.accesses.append((edge, word // self.MUX))
            if we:
                self.writes.append(edge)
                self.written.append((edge, word, data))
        self.rows.append(word // self.MUX)
        self.edges += 1
        return edge

    def write(self, word, data):
        return self.cycle(cs=1, we=1, word=word, data=data)

    def read(self, word, expect):
        return self.cycle(cs=1, we=0, word=word, expect=expect)

    def idle(self, **levels):
        return self.cycle(**levels)

    def pause(self, cycles):
        """Cycles with every input held, over which the clock source is stopped."""
        self.rows += self.rows[-1:] * cycles
        self.edges += cycles

    def sources(self):
        lines = []
        for name in self.inputs:
            points = ["0 0"]
            for at_ns, level in self.levels[name][1:]:
                before = "0" if level else "{vdd}"
                after = "{vdd}" if level else "0"
                points.append(f"{at_ns:.12g}n {before} {at_ns + EDGE_NS:.12g}n {after}")
            if self.levels[name][0][1]:
                points[0] = "0 {vdd}"
            lines.append(f"v{name.lower()} {name.lower()}_src 0 pwl({' '.join(points)})")
            lines.append(f"r{name.lower()} {name.lower()}_src {name} {SOURCE_OHM}")
        return lines


def clock_source(edges, stop=None):
    """A 50 MHz clock, or a piecewise one that stops low over the span stop = (first edge, edges skipped)."""
    if stop is None:
        return [f"vclk clk_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:.12g}n {EDGE_NS:.12g}n {EDGE_NS:.12g}n "
                f"{PERIOD_NS / 2 - EDGE_NS:.12g}n {PERIOD_NS:.12g}n)", f"rclk clk_src CLK {SOURCE_OHM}"]
    first, skipped = stop
    points = ["0 0"]
    for edge in list(range(min(first, edges))) + list(range(first + skipped, edges)):
        rise = edge_ns(edge)
        fall = rise + PERIOD_NS / 2
        points.append(f"{rise:.12g}n 0 {rise + EDGE_NS:.12g}n {{vdd}} {fall:.12g}n {{vdd}} {fall + EDGE_NS:.12g}n 0")
    return [f"vclk clk_src 0 pwl({' '.join(points)})", f"rclk clk_src CLK {SOURCE_OHM}"]


def storage_node(row, column, side="q", instance="xdut.xarray"):
    """A storage node of the array as the decks name it.

    The decks simulate the array's extracted netlist, which is flat: the node q of cell xr0c0 is
    the net xr0c0_q of the array (the schematic's names, with the level's dot as an underscore).
    signoff renames a deck's nodes so only in a cell that the deck instantiates itself, and the
    macro decks reach the array one level deeper, through the macro, so they name the flat nets.
    """
    return f"{instance}.xr{row}c{column}_{side}"


def preload(inverse=False, level="{vdd}", instance="xdut.xarray"):
    """.ic lines that put a checkerboard (or its inverse) on every storage node.

    The transient starts from them with no operating point (see deck_head). An operating point
    without them left all 256 cells balanced at mid-rail, and the transient stopped with a time
    step too small when they resolved together.
    """
    lines = []
    for row in range(ROWS):
        for column in range(16):
            one = cell_state(row, column, inverse)
            q, qb = (level, "0") if one else ("0", level)
            lines.append(f".ic v({storage_node(row, column, 'q', instance)})={q} "
                         f"v({storage_node(row, column, 'qb', instance)})={qb}")
    return lines


def include(name, lines, includes):
    """Put a typed-out list into an include file and return the line of the deck that reads it."""
    includes[name] = ["* typed out by scripts/type_benches.py"] + lines
    return f".include ../{INCLUDE_DIR}/{name}"


MACRO = ["xdut CLK RST_N CS WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP",
         "+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra_macro"]


def deck_head(title, stimulus, clock_lines, script="scripts/type_benches.py", notes=None, includes=INCLUDES,
              macro=MACRO):
    # No .param for vdd or vret: signoff writes the corner's (or the row's) supply before and
    # after the deck, so a value here would never be the one simulated.
    lines = [title, f"* typed out by {script}; edit that script, not this deck", ""]
    lines += notes or ["* vdd and vret come from the corner that runs this deck"]
    lines += [f".include {path}" for path in includes]
    lines += ["", "* supplies", "vdd VDD 0 {vdd}", "vret VRET 0 {vret}", "vss VSS 0 0", "vssa VSSA 0 0", "",
              "* macro with its output loads"] + macro
    lines += [f"cq{bit} Q{bit} VSS {LOAD_FF}f" for bit in range(BITS)]
    lines += ["cready READY VSS 10f", "", "* clock and inputs through their source resistance"]
    lines += clock_lines + stimulus.sources()

    # The transient starts from initial conditions (uic), with no operating point: the array
    # rail and the header gates in the active state here, the storage nodes in preload().
    # Every other node starts at 0 V and settles while RST_N holds the controller reset
    # (5 ns); the first clock edge comes at 10 ns. The operating point with the 512 storage
    # nodes held took 82 s of an 88 s, 20 ns run at typ (dynamic gmin stepping, schematic),
    # and did not converge at ss, -40 C without a guess for the header.
    lines += ["", "* initial conditions of the active state",
              ".ic v(xdut.VDDA)={vdd} v(xdut.xheader.gv)=0 v(xdut.xheader.gr)={vdd}"]
    return lines


def read_checks(stimulus, strobe_ns):
    """Control lines that count wrong Q bits of every read, strobed strobe_ns after its edge.

    The strobe times are typed out: a time passed through a vector as $& keeps six digits, too
    few for a read 100 ms into the wake bench.
    """
    lines = []
    for edge, word, expect in stimulus.reads:
        at_ns = edge_ns(edge) + strobe_ns
        lines.append(f"* word {word} read at edge {edge}, expected 0x{expect:02X}")
        for bit in range(BITS):
            level = "vd" if (expect >> bit) & 1 else "0"
            lines += ["let qv = -1", f"meas tran qv find v(Q{bit}) at={at_ns:.12g}n",
                      "if qv eq -1", "  let fails = fails + 1", "end",
                      f"let errors = errors + (abs(qv - {level}) gt vd / 2)"]
    return lines


def cell_checks(at_ns, inverse=False, level="vd"):
    """Control lines that count storage nodes off the checkerboard at at_ns, a one being level."""
    lines = []
    for row in range(ROWS):
        for column in range(16):
            one = 1 if cell_state(row, column, inverse) else 0
            lines += ["let qv = -1",
                      f"meas tran qv find v({storage_node(row, column)}) at={at_ns:.12g}n",
                      "if qv eq -1", "  let fails = fails + 1", "end",
                      f"let errors = errors + (abs(qv - {level} * {one}) gt {level} / 2)"]
    return lines


def measure(name, command):
    """Control lines for one measure, counted in fails when it finds nothing."""
    return [f"let {name} = -1", f"meas tran {name} {command}", f"if {name} eq -1",
            f"  echo measure {name} found nothing", "  let fails = fails + 1", "end"]


def latest(names, result):
    """Control lines that set result to the largest of names."""
    lines = [f"let {result} = {names[0]}"]
    for name in names[1:]:
        lines += [f"if {name} gt {result}", f"  let {result} = {name}", "end"]
    return lines


def access_times(edges, bits=range(BITS)):
    """Control lines for clock to output of each bit at each listed edge, and their maximum."""
    lines, names = [], []
    for edge, rising in edges:
        t_clk = edge_ns(edge)
        lines += measure(f"tclk{edge}", f"when v(CLK)=$&vh rise=1 from={t_clk - 1:.12g}n")
        for bit in bits:
            kind = "rise" if rising else "fall"
            name = f"tq{edge}_{bit}"
            lines += measure(name, f"when v(Q{bit})=$&vh {kind}=1 from={t_clk:.12g}n to={t_clk + 12:.12g}n")
            lines.append(f"let d{name} = {name} - tclk{edge}")
            names.append(f"d{name}")
    return lines, names


def control(save, stop_ns, body, figures, step_ns=1.0, max_step_ns=None):
    """The control block: the transient from initial conditions, body, then the figures if every measure ran."""
    max_step = step_ns if max_step_ns is None else max_step_ns
    return ["", ".control", "set num_threads=1", f"save {' '.join(save)}",
            f"tran {step_ns:.12g}n {stop_ns:.12g}n 0 {max_step:.12g}n uic", "let vd = v(VDD)[0]", "let vh = vd / 2",
            "let errors = 0", "let fails = 0"] + \
        body + ["", "* print the figures only if every measure found its value",
                "if fails eq 0", f"  print {' '.join(figures)}", "else",
                "  echo error: $&fails measures found nothing so no figure is printed", "end",
                ("echo figure source: periphery schematic with estimated wire loads, array extracted (C only) "
                 "and controller routed (kit standard cells, SPEF wiring capacitance to VSS, no wire resistance)"),
                CPU_TIME, "echo cpu_s = $cpu", ".endc", ".end"]


def precharge_gap(stimulus):
    """Control lines for the shortest time from the accessed wordline below 0.3 V to PRE_N below VDD - 0.3 V."""
    lines = ["let pre_gap = 1"]
    for edge, row in stimulus.accesses:
        fall = edge_ns(edge) + PERIOD_NS / 2
        window = f"from={fall - 0.5:.12g}n to={fall + PERIOD_NS / 2:.12g}n"
        lines += measure(f"twl{edge}", f"when v(xdut.WL{row})=0.3 fall=1 {window}")
        lines += measure(f"tpre{edge}", f"when v(xdut.PRE_N)=$&vpre fall=1 {window}")
        lines += [f"if tpre{edge} - twl{edge} lt pre_gap", f"  let pre_gap = tpre{edge} - twl{edge}", "end"]
    return ["let vpre = vd - 0.3"] + lines + ["let t_pre_gap_ps = pre_gap * 1e12"]


def switching_lines(stimulus, edge, row):
    """Nodes of the macro that an access switches at its edge, each with the way it moves.

    EN rises when the edge before took no access. The decoder's predecoded lines pa0-pa3
    (A[2:1]) and db0-db3 (A[4:3]) move when the row's part of the address changes: the old
    line falls and the new one rises. The controller registers the address at every edge and
    clears it in reset.
    """
    enabled = {access for access, _ in stimulus.accesses}
    before = stimulus.rows[edge - 1] if edge > 0 else 0
    lines = [] if edge - 1 in enabled else [("EN", "rise")]
    for group, old, new in (("pa", before % 4, row % 4), ("db", before // 4, row // 4)):
        if old != new:
            lines += [(f"xdec.{group}{old}", "fall"), (f"xdec.{group}{new}", "rise")]
    return lines


def wlen_margin(stimulus, switching_of=None, moving="a row line"):
    """Control lines for the shortest time from the latest of EN and the switching lines to WLEN, and the nodes they read.

    Each line is taken at its last crossing of VDD/2 in the first half of the cycle, WLEN at its
    first. Accesses in which nothing switches have no race and are not measured. switching_of
    gives the lines of an access from its edge and row, the row lines of this macro by default.
    """
    switching_of = switching_of or (lambda edge, row: switching_lines(stimulus, edge, row))
    lines, nodes, measured = ["let margin = 1"], {"xdut.WLEN"}, 0
    for edge, row in stimulus.accesses:
        switching = switching_of(edge, row)
        if not switching:
            continue
        window = f"from={edge_ns(edge):.12g}n to={edge_ns(edge) + PERIOD_NS / 2:.12g}n"
        lines += measure(f"twlen{edge}", f"when v(xdut.WLEN)=$&vh rise=1 {window}")
        names = []
        for node, kind in switching:
            names.append(f"tline{edge}_{len(names)}")
            lines += measure(names[-1], f"when v(xdut.{node})=$&vh {kind}=last {window}")
            nodes.add(f"xdut.{node}")
        lines += latest(names, f"tsettled{edge}")
        lines += [f"let margin = min(margin, twlen{edge} - tsettled{edge})"]
        measured += 1
    if not measured:
        raise ValueError(f"no access of the bench switches EN or {moving}, so the WLEN margin has nothing to measure")
    lines += [f"echo wlen margin: taken on {measured} accesses that switch EN or {moving}",
              "let t_wlen_margin_ps = margin * 1e12"]
    return lines, sorted(nodes)


def wlen_idle(stimulus):
    """Control lines for the highest WLEN over the cycles without an access that follow one.

    EN falls at such an edge a clock-to-Q behind the tree, while the row address may move, so a
    late EN would let WLEN pulse onto a moving row (second review, R2.2).
    """
    accessed = {edge for edge, _ in stimulus.accesses}
    edges = [edge for edge in range(1, stimulus.edges) if edge - 1 in accessed and edge not in accessed]
    if not edges:
        raise ValueError("no cycle without an access follows an access, so WLEN has no idle cycle to watch")
    lines = ["let wlen_idle = 0"]
    for edge in edges:
        window = f"from={edge_ns(edge):.12g}n to={edge_ns(edge) + PERIOD_NS:.12g}n"
        lines += measure(f"wlen_max{edge}", f"max v(xdut.WLEN) {window}")
        lines += [f"let wlen_idle = max(wlen_idle, wlen_max{edge})"]
    return lines + [f"echo wlen idle: taken on {len(edges)} cycle{'s' if len(edges) > 1 else ''} without an access", "let wlen_idle_peak_mV = 1000 * wlen_idle"]


def write_drop(stimulus):
    """Control lines for the largest drop of VDDA below VDD over the cycles that write."""
    lines = ["let vdda_low = vd"]
    for edge in stimulus.writes:
        window = f"from={edge_ns(edge):.12g}n to={edge_ns(edge) + PERIOD_NS:.12g}n"
        lines += measure(f"vdda_min{edge}", f"min v(xdut.VDDA) {window}")
        lines += [f"let vdda_low = min(vdda_low, vdda_min{edge})"]
    return lines + ["let vdda_write_drop_mV = 1000 * (vd - vdda_low)"]


def pattern(includes):
    stimulus = Stimulus()
    stimulus.idle()

    # Q set opposite to the first read of the pattern, from the preloaded inverse
    stimulus.cycle(cs=1, word=1, expect=checkerboard(1, inverse=True))
    last = checkerboard(1, inverse=True)
    for inverse in (False, True):

        # write every word, both words of a row back to back with opposite data
        for word in range(WORDS):
            stimulus.write(word, checkerboard(word, inverse))

        # read every word with Q holding the opposite data
        left = list(range(WORDS))
        while left:
            word = next(w for w in left if checkerboard(w, inverse) != last)
            left.remove(word)
            last = checkerboard(word, inverse)
            stimulus.read(word, last)

    stop_ns = edge_ns(stimulus.edges - 1) + 16
    body = [include("pattern_reads.inc", read_checks(stimulus, 15.0), includes),
            f"echo reads checked: {len(stimulus.reads)} of {BITS} bits"]
    lines = deck_head("SIBRA pattern bench", stimulus, clock_source(stimulus.edges))
    lines += ["", "* inverse checkerboard preloaded",
              include("checkerboard_inverse.inc", preload(inverse=True), includes)]

    # The default tolerance (reltol 1e-3, trtol 7) takes each sense latch's decision in three
    # or four steps of at most 72 ps at fs, -40 C. reltol = 2e-3 took it in two steps of up
    # to 143 ps there and misread two words, and trtol = 20 misread Q0 at typ
    # (doc/notes/sense-latch-tolerance.rst), so the deck keeps the default.
    lines += control(["VDD"] + OUTPUTS, stop_ns, body, ["errors"], max_step_ns=PATTERN_MAX_STEP_NS)
    return lines


# read path of bit 7 of word 31: row 15, the far column of the last slice
WAVE = ["CLK", "xdut.WLEN", "xdut.WL15", "xdut.BL15", "xdut.BLB15", "xdut.xslice7.DL", "xdut.xslice7.DLB",
        "xdut.SAE", "Q7"]


def access(includes):
    stimulus = Stimulus()
    stimulus.idle()
    critical = 31

    # reads of the critical word after a read of the opposite data, falling and rising
    stimulus.write(critical, 0x00)
    stimulus.write(critical - 1, 0xFF)
    stimulus.read(critical - 1, 0xFF)
    fall = stimulus.read(critical, 0x00)
    stimulus.write(critical, 0xFF)
    stimulus.write(critical - 1, 0x00)
    stimulus.read(critical - 1, 0x00)
    rise = stimulus.read(critical, 0xFF)
    stimulus.idle()

    measures, names = access_times([(fall, False), (rise, True)])
    margin, margin_nodes = wlen_margin(stimulus)
    stop_ns = edge_ns(stimulus.edges) + 2
    body = [include("access_times.inc", measures + latest(names, "t_access") + precharge_gap(stimulus) +
                    write_drop(stimulus) + margin + wlen_idle(stimulus), includes),
            include("access_reads.inc", read_checks(stimulus, 15.0), includes),
            "let t_access_ns = t_access * 1e9",
            "", "* keep the waves of the read path for the datasheet's read plot",
            "wrdata access_wave.txt " + " ".join(f"v({node})" for node in WAVE)]
    lines = deck_head("SIBRA read access bench", stimulus, clock_source(stimulus.edges))
    lines += ["", "* checkerboard preloaded", include("checkerboard.inc", preload(), includes)]

    # Tighten the tolerance for the timing figure. At the default the access time reads
    # 4% longer (1.772 against 1.706 ns at typ, 1.08 V).
    lines += ["", ".options reltol=1e-4"]
    save = ["CLK", "VDD", "xdut.PRE_N", "xdut.VDDA", f"xdut.WL{critical // 2}"] + margin_nodes + OUTPUTS
    save += [node for node in WAVE if node not in save]
    lines += control(save, stop_ns, body, ["t_access_ns", "t_pre_gap_ps", "vdda_write_drop_mV", "t_wlen_margin_ps",
                                           "wlen_idle_peak_mV", "errors"], step_ns=0.5)
    return lines


def wake(includes):
    stimulus = Stimulus()
    stimulus.idle()
    critical = 31
    before = checkerboard(critical - 1)

    # Q opposite to the critical word
    stimulus.read(critical - 1, before)

    # sleep entry with a write of opposite data at the entry edge
    entry = stimulus.cycle(cs=1, we=1, word=critical, data=0xFF ^ checkerboard(critical), sleep=1)
    stimulus.idle(sleep=1)

    # a long sleep with the clock stopped, so that the floating lines settle
    stopped = stimulus.edges
    skipped = round(RETENTION_NS / PERIOD_NS)
    stimulus.pause(skipped)

    # wake: edge 0 samples SLEEP low, edge 1 carries a write that must not happen, edge 2 reads
    edge0 = stimulus.idle(sleep=0)
    stimulus.cycle(cs=1, we=1, word=5, data=0xFF ^ checkerboard(5))
    edge2 = stimulus.read(critical, checkerboard(critical))
    stimulus.idle()
    stimulus.idle()

    kind = "fall" if before else "rise"
    settled = edge_ns(entry + 1)

    # Times after edge 0 as trig-targ differences: a measure keeps seven digits, too few for an
    # absolute time 100 ms into the run.
    clock = f"trig v(CLK) val=$&vh rise=1 td={edge_ns(edge0) - 1:.12g}n"
    measures = measure("twlen", f"{clock} targ v(xdut.WLEN) val=$&vh rise=1 td={edge_ns(edge0) - 1:.12g}n")
    names = []
    for bit in range(BITS):
        measures += measure(f"tq{bit}", f"{clock} targ v(Q{bit}) val=$&vh {kind}=1 td={edge_ns(edge2):.12g}n")
        names.append(f"tq{bit}")
    measures += latest(names, "tq_last")
    measures += measure("vdda_high", f"max v(xdut.VDDA) from={settled:.12g}n to={edge_ns(edge0):.12g}n")
    measures += measure("vdda_low", f"min v(xdut.VDDA) from={settled:.12g}n to={edge_ns(edge0):.12g}n")
    measures += measure("vdda_wake", f"find v(xdut.VDDA) at={edge_ns(edge2) - 0.05:.12g}n")
    stop_ns = edge_ns(stimulus.edges) + 2
    body = [include("wake_times.inc", measures, includes),
            include("wake_reads.inc", read_checks(stimulus, 15.0), includes),
            include("wake_cells.inc", cell_checks(edge_ns(edge2) + 15.0), includes),
            "let vr = v(VRET)[0]",
            "let vdda_ret_err_mV = 1000 * max(abs(vdda_high - vr), abs(vdda_low - vr))",
            "let vdda_wake_err_pct = 100 * abs(vd - vdda_wake) / vd",
            "let t_wake_ns = tq_last * 1e9", "let t_first_wlen_ns = twlen * 1e9",
            "let edge_first_wlen = floor(t_first_wlen_ns / 20 + 0.5)",
            f"echo wake: retain from {edge_ns(entry):g} ns with VDDA checked from {settled:g} ns and the "
            f"clock stopped {skipped} cycles to edge 0 at {edge_ns(edge0) / 1e6:.12g} ms"]
    lines = deck_head("SIBRA wake bench", stimulus, clock_source(stimulus.edges, (stopped, skipped)))
    lines += ["", "* checkerboard preloaded", include("checkerboard.inc", preload(), includes)]
    save = ["CLK", "VDD", "VRET", "xdut.WLEN", "xdut.VDDA"] + OUTPUTS + \
        [storage_node(row, column) for row in range(ROWS) for column in range(16)]
    lines += control(save, stop_ns, body, ["t_wake_ns", "t_first_wlen_ns", "edge_first_wlen", "vdda_ret_err_mV",
                                           "vdda_wake_err_pct", "errors"], max_step_ns=RETENTION_MAX_STEP_NS)
    return lines


def power(includes):
    stimulus = Stimulus()
    stimulus.idle()
    stimulus.write(0, 0xA5)
    stimulus.write(1, 0x5A)
    start = stimulus.edges

    # alternate reads and writes of words of distinct bits, each read returning a word written before it
    data = [0xA5, 0x5A]
    for step in range(4):
        stimulus.read(step, data[step % 2])
        stimulus.write(2 + step, data[step % 2])
    stimulus.idle()
    end = start + 8
    stop_ns = edge_ns(stimulus.edges) + 2
    measures = measure("i_vdd", f"avg i(vdd) from={edge_ns(start):.12g}n to={edge_ns(end):.12g}n")
    measures += measure("i_vret", f"avg i(vret) from={edge_ns(start):.12g}n to={edge_ns(end):.12g}n")
    measures += measure("v_ret", f"avg v(VRET) from={edge_ns(start):.12g}n to={edge_ns(end):.12g}n")
    body = measures + [include("power_reads.inc", read_checks(stimulus, 15.0), includes),
                       "let p_uW = -(i_vdd * vd + i_vret * v_ret) * 1e6",
                       f"echo power: average over edges {start} to {end - 1} (8 cycles at 50 MHz)",
                       f"echo reads checked: {len(stimulus.reads)} words of distinct bits (0xA5 and 0x5A)"]
    lines = deck_head("SIBRA power bench", stimulus, clock_source(stimulus.edges))
    lines += ["", "* checkerboard preloaded", include("checkerboard.inc", preload(), includes)]
    lines += control(["CLK", "VDD", "VRET", "vdd#branch", "vret#branch"] + OUTPUTS, stop_ns, body, ["p_uW", "errors"],
                     step_ns=0.5)
    return lines


def leak(includes):
    stimulus = Stimulus()

    # sleep entry from the active state: edge 0 raises READY, edge 1 samples SLEEP high
    stimulus.idle()
    entry = stimulus.idle(sleep=1)
    stop_ns = edge_ns(entry) + RETENTION_NS
    start_ns = stop_ns - LEAK_WINDOW_NS
    columns = [f"BL{c}" for c in range(16)] + [f"BLB{c}" for c in range(16)]
    data_lines = [f"xslice{bit}.{line}" for bit in range(BITS) for line in ("DL", "DLB")]
    measures = []
    for source, name in (("vdd#branch", "i_vdd"), ("vret#branch", "i_vret"), (ARRAY_PROBE, "i_vss")):
        measures += measure(name, f"avg {source} from={start_ns:.12g}n to={stop_ns:.12g}n")
    measures += measure("vdda", f"find v(xdut.VDDA) at={stop_ns:.12g}n")

    # lowest and highest level of each group, and its largest drift over the window
    for group, lines in (("bl", columns), ("dl", data_lines)):
        measures += [f"let {group}_low = 10", f"let {group}_high = 0", f"let {group}_drift = 0"]
        for line in lines:
            name = line.replace(".", "_")
            measures += measure(f"v_{name}", f"find v(xdut.{line}) at={stop_ns:.12g}n")
            measures += measure(f"s_{name}", f"find v(xdut.{line}) at={start_ns:.12g}n")
            measures += [f"let {group}_low = min({group}_low, v_{name})",
                         f"let {group}_high = max({group}_high, v_{name})",
                         f"let {group}_drift = max({group}_drift, abs(v_{name} - s_{name}))"]
    body = [include("leak_levels.inc", measures, includes),
            include("leak_cells.inc", cell_checks(stop_ns, level="vdda"), includes),
            "let i_vdd_nA = -1e9 * i_vdd",
            "let i_vret_nA = -1e9 * i_vret",
            "let i_array_nA = 1e9 * i_vss",
            "let bl_drift_mV = 1000 * bl_drift",
            "let dl_drift_mV = 1000 * dl_drift",
            f"echo leak: retain from {edge_ns(entry):g} ns with currents and drifts taken over the last "
            f"{LEAK_WINDOW_NS / 1e6:g} of {RETENTION_NS / 1e6:g} ms",
            "if bl_drift_mV lt 1 and dl_drift_mV lt 1",
            "  echo leak: bitlines and data lines settled (under 1 mV of drift)",
            "else",
            "  echo leak: bitlines or data lines still moving at the end of the sleep",
            "end"]
    lines = deck_head("SIBRA retention leakage bench", stimulus, clock_source(stimulus.edges, (stimulus.edges, 0)))
    lines += ["", "* checkerboard preloaded", include("checkerboard.inc", preload(), includes)]

    # The bitlines and data lines float from the last precharge and settle over the sleep.
    lines += ["", "* bitlines and data lines floating from the last precharge"]
    lines += control(["VDD", "VRET", "vdd#branch", "vret#branch", ARRAY_PROBE, "xdut.VDDA"] +
                     [f"xdut.{line}" for line in columns + data_lines] +
                     [storage_node(row, column) for row in range(ROWS) for column in range(16)],
                     stop_ns, body, ["i_array_nA", "i_vdd_nA", "i_vret_nA", "vdda", "bl_low", "bl_high", "bl_drift_mV",
                                     "dl_low", "dl_high", "dl_drift_mV", "errors"],
                     step_ns=1.0, max_step_ns=RETENTION_MAX_STEP_NS)
    return lines


BENCHES = {"pattern": pattern, "access": access, "wake": wake, "power": power, "leak": leak}

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", default=list(BENCHES))
    parser.add_argument("--out", default="benches")
    parser.add_argument("--includes", default=INCLUDE_DIR)
    args = parser.parse_args()
    includes = {}
    for name in args.names:
        path = Path(args.out) / f"{name}.sp"
        lines = BENCHES[name](includes)
        print(f"writing {path}: {len(lines)} lines")
        Path(args.out).mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
    Path(args.includes).mkdir(parents=True, exist_ok=True)
    for name, lines in includes.items():
        print(f"writing {Path(args.includes) / name}: {len(lines)} lines")
        (Path(args.includes) / name).write_text("\n".join(lines) + "\n")
