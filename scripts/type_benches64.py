#!/usr/bin/env python3
# SIBRA-64 bench typist

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sibra import reduced  # noqa: E402
from type_benches import (BITS, CPU_TIME, OUTPUTS, PERIOD_NS, cell_state, clock_source, edge_ns,  # noqa: E402
                          latest, measure, read_checks)
from type_benches import Stimulus as MacroStimulus, deck_head as macro_head, wlen_idle  # noqa: E402
from type_benches import wlen_margin as macro_wlen_margin  # noqa: E402

MUX = reduced.MUX
SCRIPT = "scripts/type_benches64.py"

INCLUDE_DIR = "build/benches"
ARRAY_INCLUDE = f"../{INCLUDE_DIR}/sibra64_array_reduced.sp"

# Keep the step at 1 ns or less between the edges. With 5 ns, a step from the idle half of a
# cycle into an address edge was rejected and every retry diverged (the pattern at typ stopped
# at 330.2 ns on a time step too small), while 1 ns costs a few percent more time points.
MAX_STEP_NS = 1.0

# The pattern stops 16 ns after its last edge, the read strobe is 15 ns after an edge and the
# cell check 15.5 ns, so every measure of the last cycle falls inside the transient.
STOP_AFTER_EDGE_NS = 16.0
CELL_CHECK_NS = 15.5

INCLUDES = [
    "../build/ctrl/sibra64_ctrl_routed.spice",
    "../build/cells/sibra64_ainv.spice",
    "../build/cells/sibra64_pnand2.spice",
    "../build/cells/sibra64_nand3.spice",
    "../build/cells/sibra64_pdrv.spice",
    "../build/cells/sibra64_rsdrv.spice",
    "../build/cells/sibra64_cwdrv.spice",
    "../build/cells/sibra64_lwl.spice",
    "../build/cells/sibra64_wlen.spice",
    "../build/cells/sibra64_sadly.spice",
    "../build/cells/sibra64_predrv.spice",
    "../build/cells/sibra64_precharge.spice",
    "../build/cells/sibra64_mux.spice",
    "../build/cells/sibra_sa.spice",
    "../build/cells/sibra64_header.spice",
    ARRAY_INCLUDE,
    "../spice/sibra64_rowdec.sp",
    "../spice/sibra64_wordlines.sp",
    "../spice/sibra64_colio.sp",
    "../spice/sibra64_macro.sp"]

# Supplies of the parts, as the macro names its 0 V sources
PARTS = [("control", "controller and clock"), ("timing", "timing chains"), ("row", "wordline and decoder"),
         ("bitline", "bitlines"), ("column", "sense and write"), ("array", "array and header")]


def location(word):
    """(row, column select) of a word: A[8:3] is the row, A[2:0] the column of each group of eight."""
    return divmod(word, MUX)


def checkerboard(word, inverse=False):
    """Word data that puts a checkerboard on the array: bit k of word w sits in column 8k + w % 8."""
    row, select = location(word)
    return 0xFF if cell_state(row, select, inverse) else 0x00


class Stimulus(MacroStimulus):
    """sibra's stimulus with A[8:0]: A[2:0] picks the column of each group of eight."""

    ADDRESS_BITS = 9
    MUX = MUX

    def __init__(self):
        super().__init__()
        self.words = []

    def cycle(self, cs=0, we=0, word=0, data=0, sleep=0, expect=None, launch_edge=None):
        self.words.append(word)
        return super().cycle(cs, we, word, data, sleep, expect, launch_edge)

    def pause(self, cycles):
        self.words += self.words[-1:] * cycles
        super().pause(cycles)


def storage_node(row, column, side="q"):
    """A storage node as the decks name it: the array is a schematic of bit cell instances, so the names are hierarchical."""
    return f"xdut.xarray.xr{row}c{column}.{side}"


def preload(inverse=False, level="{vdd}"):
    """.ic lines for every storage node that the reduced array keeps.

    Whole cells take the checkerboard (or its inverse). The loads of each column are lumped
    into one, as sibra/reduced.py builds them, whose node of the side that stores one is held high.
    """
    lines = []
    for row, column in sorted(reduced.whole_cells()):
        one = cell_state(row, column, inverse)
        q, qb = (level, "0") if one else ("0", level)
        lines.append(f".ic v({storage_node(row, column, 'q')})={q} v({storage_node(row, column, 'qb')})={qb}")
    lines += [f".ic v(xdut.xarray.xcl{column}.qb)={level}" for column in range(reduced.COLUMNS)]
    return lines


def include(name, lines, includes):
    """Put a typed-out list into an include file and return the line of the deck that reads it."""
    includes[name] = [f"* typed out by {SCRIPT}"] + lines
    return f".include ../{INCLUDE_DIR}/{name}"


def deck_head(title, stimulus):
    """sibra's deck head with SIBRA-64's netlists and macro."""
    notes = ["* vdd and vret come from the corner that runs this deck. sibra/macro64.py runs it with the",
             "* array that sibra/reduced.py builds from the signed-off netlists in place of the include below."]
    macro = ["xdut CLK RST_N CS WE A0 A1 A2 A3 A4 A5 A6 A7 A8 D0 D1 D2 D3 D4 D5 D6 D7 SLEEP",
             "+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 READY VDD VRET VSS VSSA sibra64_macro"]
    return macro_head(title, stimulus, clock_source(stimulus.edges), SCRIPT, notes, INCLUDES, macro)


def write_margins(stimulus):
    """Control lines for the shortest time from a written cell's nodes crossing to its wordline falling below VDD/2.

    Each write of the bench flips every cell of its word (the data is the inverse of what the
    cell held). The crossing is that of q and qb, taken as the first time that q - qb changes sign.
    """
    lines = ["let margin = 1"]
    for edge, word, data in stimulus.written:
        row, select = location(word)
        window = f"from={edge_ns(edge):.12g}n to={edge_ns(edge) + PERIOD_NS / 2:.12g}n"
        lines += measure(f"twl{edge}", f"when v(xdut.WL{word})=$&vh fall=1 {window}")
        for bit in range(BITS):
            column = MUX * bit + select
            name = f"tflip{edge}_{bit}"
            kind = "rise" if (data >> bit) & 1 else "fall"
            lines += measure(name, f"when v({storage_node(row, column, 'q')})=v({storage_node(row, column, 'qb')}) "
                                   f"{kind}=1 {window}")
            lines.append(f"let margin = min(margin, twl{edge} - {name})")
    lines += [f"echo write margin: taken on {len(stimulus.written)} writes of {BITS} cells",
              "let t_write_margin_ps = margin * 1e12"]
    return lines


def sense_timing(stimulus):
    """Control lines for the local wordline's fall after SAE and the data-line split at SAE, over every read.

    Each read's SAE is taken at its rise through VDD/2, the split on the data lines of every
    slice at that crossing, and the accessed word's local wordline at its fall through VDD/2.
    The split is found at the crossing itself (find ... when), since a time passed through a
    vector as $& keeps six digits, 10 ps a microsecond into the bench.
    """
    lines = [f"let split_{bit} = v(xdut.xslice{bit}.dl) - v(xdut.xslice{bit}.dlb)" for bit in range(BITS)]
    lines += ["let wl_late = -1", "let split = 10"]
    for edge, word, _ in stimulus.reads:
        window = f"from={edge_ns(edge):.12g}n to={edge_ns(edge) + PERIOD_NS / 2:.12g}n"
        lines += measure(f"tsae{edge}", f"when v(xdut.SAE)=$&vh rise=1 {window}")
        lines += measure(f"twl{edge}", f"when v(xdut.WL{word})=$&vh fall=1 {window}")
        lines.append(f"let wl_late = max(wl_late, twl{edge} - tsae{edge})")
        for bit in range(BITS):
            name = f"split{edge}_{bit}"
            lines += measure(name, f"find split_{bit} when v(xdut.SAE)=$&vh rise=1 {window}")
            lines.append(f"let split = min(split, abs({name}))")
    lines += [f"echo sense timing: taken on {len(stimulus.reads)} reads of {BITS} slices",
              "let t_wl_after_sae_ps = wl_late * 1e12", "let split_min_mV = split * 1e3"]
    return lines


def switching_lines(stimulus, edge, word):
    """Nodes that an access at edge switches, each with the way it moves.

    EN rises when the edge before took no access. The controller registers the address at
    every edge and decodes the column select from it in the active state, so a row select moves
    when the row changes and a column select when the column changes: the old line falls and
    the new one rises.
    """
    accessed = {access for access, _ in stimulus.accesses}
    before = stimulus.words[edge - 1] if edge > 0 else 0
    lines = [] if edge - 1 in accessed else [("EN", "rise")]
    old_row, old_select = location(before)
    row, select = location(word)
    if old_row != row:
        lines += [(f"RS{old_row}", "fall"), (f"RS{row}", "rise")]
    if old_select != select:
        lines += [(f"COL{old_select}", "fall"), (f"COL{select}", "rise")]
    return lines


def wlen_margin(stimulus):
    """Control lines for the shortest time from the latest switching select line or EN to WLEN rising, and the nodes they read."""
    return macro_wlen_margin(stimulus, lambda edge, _: switching_lines(stimulus, edge, stimulus.words[edge]),
                             "a select line")


def cell_checks(stimulus, inverse):
    """Control lines that count whole cells off their expected data late in every access cycle.

    A cell starts from the preload and takes the data of each write to its word. Each cycle is
    checked CELL_CHECK_NS after its edge, when the access and the precharge after it are over,
    and within the transient after the last edge.
    """
    state = {position: cell_state(*position, inverse) for position in reduced.whole_cells()}
    writes = {edge: (word, data) for edge, word, data in stimulus.written}
    lines = ["let cell_errors = 0"]
    checks = 0
    for edge, _ in stimulus.accesses:
        if edge in writes:
            word, data = writes[edge]
            row, select = location(word)
            for bit in range(BITS):
                if (row, MUX * bit + select) in state:
                    state[(row, MUX * bit + select)] = bool((data >> bit) & 1)
        at_ns = edge_ns(edge) + CELL_CHECK_NS
        for (row, column), one in sorted(state.items()):
            lines += ["let qv = -1", f"meas tran qv find v({storage_node(row, column)}) at={at_ns:.12g}n",
                      "if qv eq -1", "  let fails = fails + 1", "end",
                      f"let cell_errors = cell_errors + (abs(qv - vd * {int(one)}) gt vd / 2)"]
            checks += 1
    return lines + [f"echo cell checks: {len(state)} whole cells after each of {len(stimulus.accesses)} accesses, {checks} in all"]


def control(save, stop_ns, body, figures, source, max_step_ns=MAX_STEP_NS):
    """The control block: the transient from initial conditions, body, then the figures if every measure ran."""
    return ["", ".control", "set num_threads=1", f"save {' '.join(save)}",
            f"tran 1n {stop_ns:.12g}n 0 {max_step_ns:.12g}n uic", "let vd = v(VDD)[0]", "let vh = vd / 2",
            "let errors = 0", "let fails = 0"] + body + [
        "", "* print the figures only if every measure found its value",
        "if fails eq 0", "  echo figures follow", f"  print {' '.join(figures)}", "else",
        "  echo error: $&fails measures found nothing so no figure is printed", "end",
        f"echo figure source: {source}", "rusage traniter tranpoints", CPU_TIME, "echo cpu_s = $cpu",
        "echo SIBRA_RUN_COMPLETE", ".endc", ".end"]


SOURCE = ("periphery schematic with estimated wire loads, reduced array from the extracted bit cell and the schematic "
          "64 x 64 array (sibra/reduced.py) and controller routed (kit standard cells, SPEF wiring capacitance to VSS)")


def pattern(includes):
    stimulus = Stimulus()
    stimulus.cycle()

    # Q set opposite to the first read of the pattern, from the preloaded inverse
    words = reduced.whole_words()
    first = words[0]
    stimulus.read(first, checkerboard(first, inverse=True))
    last = checkerboard(first, inverse=True)
    for inverse in (False, True):

        # write every whole word
        for word in words:
            stimulus.write(word, checkerboard(word, inverse))

        # idle with the address moving to another row and column, where a late EN would open a wordline
        stimulus.idle(word=0)

        # read every whole word with Q holding the opposite data where it can
        left = list(words)
        while left:
            word = next((w for w in left if checkerboard(w, inverse) != last), left[0])
            left.remove(word)
            last = checkerboard(word, inverse)
            stimulus.read(word, last)

    stop_ns = edge_ns(stimulus.edges - 1) + STOP_AFTER_EDGE_NS
    margin, margin_nodes = wlen_margin(stimulus)
    rows = sorted({location(word)[0] for word in words})
    save = (["VDD", "xdut.SAE"] + OUTPUTS + margin_nodes + [f"xdut.WL{word}" for word in words]
            + [f"xdut.xslice{bit}.{line}" for bit in range(BITS) for line in ("dl", "dlb")]
            + sorted({storage_node(*position, side) for position in reduced.whole_cells() for side in ("q", "qb")
                      if position[0] in rows}))
    body = [include("sibra64_pattern_reads.inc", read_checks(stimulus, 15.0), includes),
            f"echo reads checked: {len(stimulus.reads)} of {BITS} bits",
            include("sibra64_pattern_margins.inc", write_margins(stimulus), includes),
            include("sibra64_pattern_timing.inc", sense_timing(stimulus) + margin + wlen_idle(stimulus), includes),
            include("sibra64_pattern_cells.inc", cell_checks(stimulus, inverse=True), includes)]
    lines = deck_head("SIBRA-64 pattern bench", stimulus)
    lines += ["", "* inverse checkerboard on the whole cells, ones on the loads",
              include("sibra64_checkerboard_inverse.inc", preload(inverse=True), includes)]
    lines += control(save, stop_ns, body, ["errors", "t_write_margin_ps", "t_wl_after_sae_ps", "split_min_mV",
                                           "t_wlen_margin_ps", "wlen_idle_peak_mV", "cell_errors"], SOURCE)
    return lines


# Whole words of the power bench's writes, in order. Each read takes the word written two
# cycles before it, so the row moves at every cycle and every third word is one of row 63 with
# a column select of its own: all three predecode groups switch at 10 of the 16 moves and the
# column select at 11. A word written twice takes the other data the second time.
POWER_WRITES = [510, 7, 503, 508, 255, 15, 505, 503, 7]


def power(includes):
    """Alternating writes and reads of whole words at 50 MHz, the row moving at every cycle, the power of each part over the access cycles."""
    stimulus = Stimulus()
    stimulus.cycle()

    # Q set from the preloaded checkerboard, then the first word written ahead of the window
    first = POWER_WRITES[1]
    stimulus.read(first, checkerboard(first))
    data = [0xA5, 0x5A]
    stimulus.write(POWER_WRITES[0], data[1])

    # write a word, then read the one written before it
    start = stimulus.edges
    for index, word in enumerate(POWER_WRITES[1:]):
        stimulus.write(word, data[index % 2])
        stimulus.read(POWER_WRITES[index], data[(index + 1) % 2])
    stop_edge = stimulus.edges
    places = [location(word) for word in stimulus.words[start - 1:stop_edge]]
    moves = [sum(1 for before, after in zip(places, places[1:]) if before[part] != after[part]) for part in (0, 1)]
    window = f"from={edge_ns(start):.12g}n to={edge_ns(stop_edge):.12g}n"
    accesses = (stop_edge - start) // 2

    body = [include("sibra64_power_reads.inc", read_checks(stimulus, 15.0), includes),
            f"echo reads checked: {len(stimulus.reads)} of {BITS} bits",
            f"echo power window: {stop_edge - start} cycles, {accesses} writes and {accesses} reads, "
            f"the row moving at {moves[0]} of them and the column select at {moves[1]}"]
    body += measure("i_vdd", f"avg i(vdd) {window}")
    body += measure("i_vret", f"avg i(vret) {window}")
    body += ["let p_uW = -1e6 * vd * i_vdd - 1e6 * v(VRET)[0] * i_vret"]
    figures = ["errors", "p_uW"]
    for part, _ in PARTS:
        body += measure(f"i_{part}", f"avg i(v.xdut.v{part}) {window}")
        body.append(f"let p_{part}_uW = 1e6 * vd * i_{part}")
        figures.append(f"p_{part}_uW")
    body += ["let p_parts_uW = " + " + ".join(f"p_{part}_uW" for part, _ in PARTS)]
    figures.append("p_parts_uW")

    # energy of each access cycle from both supplies, averaged over the reads and over the writes
    writes = set(stimulus.writes)
    totals = {True: [], False: []}
    for edge in range(start, stop_edge):
        cycle = f"from={edge_ns(edge):.12g}n to={edge_ns(edge + 1):.12g}n"
        body += measure(f"q_vdd{edge}", f"integ i(vdd) {cycle}")
        body += measure(f"q_vret{edge}", f"integ i(vret) {cycle}")
        body.append(f"let e{edge} = -vd * q_vdd{edge} - v(VRET)[0] * q_vret{edge}")
        totals[edge in writes].append(f"e{edge}")
    for name, is_write in (("e_write_pJ", True), ("e_read_pJ", False)):
        body.append(f"let {name} = 1e12 * ({' + '.join(totals[is_write])}) / {len(totals[is_write])}")
        figures.append(name)

    save = ["VDD", "VRET"] + OUTPUTS + ["vdd#branch", "vret#branch"] + [f"v.xdut.v{part}#branch" for part, _ in PARTS]
    lines = deck_head("SIBRA-64 power bench", stimulus)
    lines += ["", "* checkerboard on the whole cells, ones on the loads",
              include("sibra64_checkerboard.inc", preload(), includes)]
    lines += control(save, edge_ns(stop_edge) + 1, body, figures, SOURCE)
    return lines


BENCHES = {"sibra64_pattern.sp": pattern, "sibra64_power.sp": power}


def main():
    parser = argparse.ArgumentParser(description="Type out the SIBRA-64 macro decks and their include files.")
    parser.add_argument("--out", default="benches", help="folder for the decks")
    parser.add_argument("--includes", default=INCLUDE_DIR, help="folder for the include files")
    arguments = parser.parse_args()

    includes = {}
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, build in BENCHES.items():
        lines = build(includes)
        (out / name).write_text("\n".join(lines) + "\n")
        print(f"wrote {out / name}, {len(lines)} lines")
    folder = Path(arguments.includes)
    folder.mkdir(parents=True, exist_ok=True)
    for name, lines in includes.items():
        (folder / name).write_text("\n".join(lines) + "\n")
        print(f"wrote {folder / name}, {len(lines)} lines")


if __name__ == "__main__":
    main()
