# Real-number model bench

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from sibra import netlist, ngspice, qcrit

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "sibra_ctrl.sv"
ACCESS_DECK = ROOT / "benches" / "access.sp"
STDCELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SOURCES = [RTL, MODEL / "sibra_core.sv", MODEL / "sibra_model.sv"]

CONTROLLER = "build/ctrl/sibra_ctrl_routed.spice"
CONTROLLER_PORTS = (["CLK", "RST_N", "CS", "WE"] + [f"A{bit}" for bit in range(5)] + [f"D{bit}" for bit in range(8)]
                    + ["SLEEP", "AR1", "AR2", "AR3", "AR4", "EN", "COL0", "COL1"] + [f"DW{bit}" for bit in range(8)]
                    + ["WEN", "ISO", "RET", "READY", "CLK_WL", "VDD", "VSS"])
PERIPHERY = ["build/cells/sibra_inv.spice", "build/cells/sibra_nand2.spice",
             "build/cells/sibra_wldrv.spice", "build/cells/sibra_wlen.spice", "build/cells/sibra_precharge.spice",
             "build/cells/sibra_wdrv_mux.spice", "build/cells/sibra_sa.spice", "build/cells/sibra_sadly.spice",
             "spice/sibra_rowdec.sp", "spice/sibra_colio.sp"]

# The access bench reads word 31: row 15, and column 15 for bit 7 at the far end of the row
ROWS = 16
COLUMNS = 16
BITS = 8
CRITICAL_ROW = 15
CRITICAL_BIT = 7

# Split that the sense amplifier is timed for, at the data lines
V_SPLIT = 0.1
SOURCE_OHM = 100
EDGE_S = 100e-12
LOAD_Q = "10f"
TEST_CURRENT_A = 20e-6
PERIOD_S = 3e-9
FIRST_EDGE_S = 1e-9
SENSE_READS_S = (1e-9, 6e-9, 11e-9)

# Wire loads of the macro, the same as spice/sibra_macro.sp
WIRES = {"WLEN": "22f", "PRE_N": "32f", "SAE": "32f", "COL0": "32f", "COL1": "32f", "WEN": "32f"}

# Strike phases and the four cases of each, as sibra.qcrit names them
PHASES = ("idle", "read", "half", "retention")
CASES = tuple(qcrit.CASES)

# The half-selected bitline sets a critical-charge deck and is no parameter of the model
BLOCK_ONLY = ("c_half_fF",)

ACCESS_GUARD_S = 3600
BLOCK_GUARD_S = 600


class ModelError(RuntimeError):
    pass


# Access time equation

def bitline_ns(parameters):
    """WLEN to the split V_SPLIT at the data lines: the wordline, then C_BL x V_SPLIT / I_READ."""
    if parameters["i_read_uA"] <= 0:
        raise ModelError(f"read current of {parameters['i_read_uA']} uA cannot split the bitlines")
    return parameters["t_wl_ns"] + parameters["c_bl_fF"] * parameters["v_split_V"] / parameters["i_read_uA"]


def access_ns(parameters, edge="rise"):
    """Clock to Q of a read whose Q moves on edge (rise or fall).

    The sense chain starts at WLEN in parallel with the wordline, so the larger of the bitline and
    SAE paths counts, never their sum.
    """
    if edge not in ("rise", "fall"):
        raise ModelError(f"edge {edge!r} is neither rise nor fall")
    return (parameters["t_wlen_ns"] + max(bitline_ns(parameters), parameters["t_sae_ns"])
            + parameters[f"t_sense_{edge}_ns"] + parameters[f"t_out_{edge}_ns"])


def error_pct(model, transistor):
    if not transistor > 0:
        raise ModelError(f"transistor figure {transistor} cannot be compared")
    return 100 * abs(model - transistor) / transistor


# Deck text

def kit_stdcells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set, so the kit's standard cells cannot be found")
    path = Path(root) / STDCELLS
    if not path.is_file():
        raise ModelError(f"the kit's standard-cell netlist {path} is missing")
    return path


def built(relative):
    path = ROOT / relative
    if not path.is_file():
        raise ModelError(f"{relative} is missing: run make all")
    return path


def head(title, header, cells, periphery=True, stdcells=False):
    lines = [f"* {title}", f".include {header}", f".include {cells}"]
    if stdcells:
        lines.append(f".include {kit_stdcells()}")
    if periphery:
        lines += [f".include {built(path)}" for path in PERIPHERY]
    lines += ["", "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    return lines


def driven(name, value):
    """A source through the benches' source resistance."""
    node = name.lower()
    return [f"v{node} {node}_src 0 {value}", f"r{node} {node}_src {name} {SOURCE_OHM}"]


def ramp(start_s, edge_s, rising=True):
    """PWL points of one full-swing edge."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{start_s:.6e} {low} {start_s + edge_s:.6e} {high}"


def tail(measures, stop_s, step_s=10e-12, max_step_s=50e-12, save=(), uic=False):
    # Use the access bench's tolerance, so that block and macro times compare
    lines = ["", ".options reltol=1e-4", ".control", "set num_threads=1"]
    if save:
        lines.append("save " + " ".join(save))
    lines.append(f"tran {step_s:.3e} {stop_s:.6e} 0 {max_step_s:.3e}" + (" uic" if uic else ""))
    lines += ["let vd = v(VDD)[0]", "let vh = vd / 2", "print vd"] + measures
    lines += [f"echo {ngspice.COMPLETE_MARKER}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(name, node, level, edge, after_s):
    return f"meas tran {name} when v({node})={level} {edge}=1 from={after_s:.6e}"


def storage_ic(instance="xarray"):
    """Checkerboard on the flat extracted array, as the macro benches preload it."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            one = (row + column) % 2 == 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({instance}.xr{row}c{column}_q)={q} v({instance}.xr{row}c{column}_qb)={qb}")
    return lines


def array_instance(bitlines, wordlines, rail="VDD"):
    return ["xarray " + " ".join(bitlines[:COLUMNS]), "+ " + " ".join(bitlines[COLUMNS:]),
            "+ " + " ".join(wordlines) + f" {rail} VSS sibra_array"]


WORDLINES = [f"WL{row}" for row in range(ROWS)]
def controller(path):
    """The routed controller's netlist, checked for the port order that the WLEN deck connects."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "sibra_ctrl":
            if words[2:] != CONTROLLER_PORTS:
                raise ModelError(f"{Path(path).name}: sibra_ctrl has the ports {' '.join(words[2:])}, "
                                 f"not {' '.join(CONTROLLER_PORTS)}")
            return path
    raise ModelError(f"{Path(path).name} holds no sibra_ctrl")


def wlen_deck(header, cells):
    """Clock to WLEN through the routed controller and sibra_wlen on its clock leaf, loaded as in the macro."""
    lines = head("SIBRA model block: clock to WLEN", header, cells, stdcells=True)
    lines.insert(lines.index(""), f".include {controller(built(CONTROLLER))}")

    # Drive the clock, the reset and a read of word 31 at every edge
    lines += driven("CLK", f"pulse(0 {{vdd}} {FIRST_EDGE_S:.6e} {EDGE_S:.6e} {EDGE_S:.6e} "
                           f"{PERIOD_S / 2 - EDGE_S:.6e} {PERIOD_S:.6e})")
    lines += driven("RST_N", "pwl(0 0 0.4n 0 0.5n {vdd})")
    for name in ["CS"] + [f"A{bit}" for bit in range(5)]:
        lines += driven(name, "{vdd}")
    for name in ["WE", "SLEEP"] + [f"D{bit}" for bit in range(BITS)]:
        lines += driven(name, "0")

    # The whole controller runs, so that EN and WLEN start from its clock tree as in the macro
    ports = CONTROLLER_PORTS
    lines += ["xctrl " + " ".join(ports[:25]), "+ " + " ".join(ports[25:]) + " sibra_ctrl",
              "xwlen CLK_WL EN ISO WLEN PRE_N VDD VSS sibra_wlen"]

    # Load WLEN with its next stages: the decoder, the SAE chain and the write-enable NAND2 of each
    # write driver, which has the sizes and input order of sibra_nand2. PRE_N does not feed WLEN and
    # keeps its wire alone.
    lines += ["xdec AR1 AR2 AR3 AR4 WLEN " + " ".join(WORDLINES) + " VDD VSS sibra_rowdec",
              "xsadly WLEN WEN ISO SAE VDD VSS sibra_sadly"]
    lines += [f"xwe{bit} WEN WLEN wen_n{bit} VDD VSS sibra_nand2" for bit in range(BITS)]
    lines += [f"cwl{row} WL{row} VSS 30f" for row in range(ROWS)]
    lines += [f"c{name.lower()} {name} VSS {value}" for name, value in WIRES.items()]

    # Time edge 2, a read that follows the read of edge 1. Edge 0 raises READY, so EN first rises at
    # edge 1.
    edge = FIRST_EDGE_S + 2 * PERIOD_S
    return "\n".join(lines) + tail(wlen_measures(edge), edge + 1.2e-9, max_step_s=50e-12,
                                   save=("CLK", "WLEN", "EN", "VDD"))


def wlen_measures(edge_s):
    after = edge_s - 0.5e-9
    return [crossing("tclk", "CLK", "$&vh", "rise", after), crossing("twlen", "WLEN", "$&vh", "rise", after),
            "let v10 = 0.1 * vd", "let v90 = 0.9 * vd",
            crossing("twlen10", "WLEN", "$&v10", "rise", after), crossing("twlen90", "WLEN", "$&v90", "rise", after),
            f"meas tran en_v find v(EN) at={edge_s + 1e-9:.6e}"]


def wlen_source(edge_s, rises_s, high_s):
    points = ["0 0"]
    for rise in rises_s:
        points += [ramp(rise, edge_s), ramp(rise + high_s, edge_s, rising=False)]
    return f"vwlen WLEN 0 pwl({' '.join(points)})"


def decoder_deck(header, cells, edge_s):
    """WLEN to wordline 15 through the decoder, with the extracted array on the wordlines."""
    lines = head("SIBRA model block: WLEN to the selected wordline", header, cells)
    lines += [wlen_source(edge_s, [1.5e-9], 3e-9)]
    for bit in range(1, 5):
        lines += driven(f"AR{bit}", "{vdd}")
    lines += ["xdec AR1 AR2 AR3 AR4 WLEN " + " ".join(WORDLINES) + " VDD VSS sibra_rowdec"]

    # Hold the bitlines at their precharge level
    lines += array_instance(["VDD"] * (2 * COLUMNS), WORDLINES)
    lines += storage_ic()
    measures = [crossing("twlen", "WLEN", "$&vh", "rise", 1e-9),
                crossing("twl", f"WL{CRITICAL_ROW}", "$&vh", "rise", 1e-9)]
    return "\n".join(lines) + tail(measures, 3e-9, save=("WLEN", f"WL{CRITICAL_ROW}", "VDD"), uic=True)


def bitline_deck(header, cells):
    """Bitline capacitance: a test current drawn from the selected and the unselected bitline of one slice."""
    lines = head("SIBRA model block: bitline and data-line capacitance", header, cells)
    selected, unselected = 2 * CRITICAL_BIT + 1, 2 * CRITICAL_BIT
    bitlines = [f"BL{c}" if c in (selected, unselected) else "VDD" for c in range(COLUMNS)]
    bitlines += [f"BLB{c}" if c in (selected, unselected) else "VDD" for c in range(COLUMNS)]
    lines += array_instance(bitlines, ["VSS"] * ROWS)
    lines += storage_ic()

    # Select column 15 in one slice and release precharge at 0.6 ns
    lines += [f"xslice BL{unselected} BLB{unselected} BL{selected} BLB{selected} PRE_N COL0 COL1 D WE WLEN SAE Q "
              "VDD VSS sibra_colio", f"cq Q VSS {LOAD_Q}"]
    lines += driven("PRE_N", f"pwl(0 0 {ramp(0.6e-9, EDGE_S)})")
    lines += driven("COL1", "{vdd}")
    for name in ("COL0", "D", "WE", "WLEN", "SAE"):
        lines += driven(name, "0")
    lines += [f"c{name.lower()} {name} VSS {WIRES[name]}" for name in ("PRE_N", "COL0", "COL1")]
    lines += [f".ic v(BL{c})={{vdd}} v(BLB{c})={{vdd}}" for c in (selected, unselected)]
    lines += [".ic v(xslice.DL)={vdd} v(xslice.DLB)={vdd}"]

    # Draw the test currents from 1.5 ns
    start = 1.5e-9
    current = f"pwl(0 0 {start:.6e} 0 {start + 10e-12:.6e} {TEST_CURRENT_A:.6e})"
    lines += [f"itest_sel BL{selected} 0 {current}", f"itest_half BL{unselected} 0 {current}"]
    save = ("VDD", "xslice.DL", "xslice.DLB", f"BL{selected}", f"BL{unselected}")
    return "\n".join(lines) + tail(bitline_measures(start), 4e-9, save=save, uic=True), start


def bitline_measures(start_s):
    """Times for the data-line split and the unselected bitline to move by V_SPLIT from their levels at start_s.

    Releasing precharge kicks a floating bitline above VDD, so each is counted from its own level.
    """
    unselected = 2 * CRITICAL_BIT
    return ["let split = v(xslice.DLB) - v(xslice.DL)",
            f"meas tran split0 find split at={start_s:.6e}",
            f"let vsel = split0 + {V_SPLIT}",
            f"meas tran tsel when split=$&vsel rise=1 from={start_s:.6e}",
            f"meas tran vhalf0 find v(BL{unselected}) at={start_s:.6e}",
            f"let vhalf = vhalf0 - {V_SPLIT}",
            f"meas tran thalf when v(BL{unselected})=$&vhalf fall=1 from={start_s:.6e}"]


def sense_deck(header, cells, edge_s):
    """WLEN to SAE through the timing chain, SAE to the output latch, and the latch to Q into 10 fF."""
    lines = head("SIBRA model block: sense enable, sense amplifier and output", header, cells)

    # Read three times: Q set low, then Q rising, then Q falling
    lines += [wlen_source(edge_s, SENSE_READS_S, 2.5e-9)]
    lines += driven("WEN", "0") + driven("ISO", "0")
    lines += ["xsadly WLEN WEN ISO SAE VDD VSS sibra_sadly", f"csae SAE VSS {WIRES['SAE']}"]

    # Split the data lines by V_SPLIT before each read and restore them after it
    low = f"{{vdd-{V_SPLIT}}}"
    split = {"dl": [(0.4e-9, low), (4.4e-9, "{vdd}"), (10.4e-9, low), (14.4e-9, "{vdd}")],
             "dlb": [(5.4e-9, low), (9.4e-9, "{vdd}")]}
    for line, steps in split.items():
        points = ["0 {vdd}"]
        level = "{vdd}"
        for at, value in steps:
            points.append(f"{at:.6e} {level} {at + EDGE_S:.6e} {value}")
            level = value
        lines.append(f"v{line} {line}_src 0 pwl({' '.join(points)})")
    for bit in range(BITS):
        lines += [f"r{bit}dl dl_src dl{bit} {SOURCE_OHM}", f"r{bit}dlb dlb_src dlb{bit} {SOURCE_OHM}",
                  f"xsa{bit} dl{bit} dlb{bit} SAE Q{bit} VDD VSS sibra_sa", f"cq{bit} Q{bit} VSS {LOAD_Q}"]
    lines += [f".ic v(xsa{bit}.hold)={{vdd}} v(xsa{bit}.hold_n)=0" for bit in range(BITS)]
    probe = f"xsa{CRITICAL_BIT}"
    save = ("VDD", "WLEN", "SAE", f"{probe}.hold_n", f"Q{CRITICAL_BIT}")
    return "\n".join(lines) + tail(sense_measures(SENSE_READS_S), 14e-9, save=save)


def sense_measures(rises_s):
    """Crossings of the read with Q rising (rises_s[1]) and the read with Q falling (rises_s[2])."""
    probe = f"xsa{CRITICAL_BIT}"
    measures = []
    for label, rise, edge, latch in (("rise", rises_s[1], "rise", "fall"), ("fall", rises_s[2], "fall", "rise")):
        after = rise - 0.5e-9
        measures += [crossing(f"twlen_{label}", "WLEN", "$&vh", "rise", after),
                     crossing(f"tsae_{label}", "SAE", "$&vh", "rise", after),
                     crossing(f"thold_{label}", f"{probe}.hold_n", "$&vh", latch, after),
                     crossing(f"tq_{label}", f"Q{CRITICAL_BIT}", "$&vh", edge, after)]
    return measures


def cell_deck(header, cells):
    """Read current of both sides into bitlines held at VDD, and retention leakage of both states."""
    lines = head("SIBRA model block: cell read current and retention leakage", header, cells, periphery=False)

    # Read through BL (q low) and BLB (qb low)
    lines += ["vwlr wlr 0 pwl(0 0 " + ramp(0.5e-9, EDGE_S) + ")"]
    for index, (q, qb) in enumerate((("0", "{vdd}"), ("{vdd}", "0"))):
        lines += [f"xread{index} blr{index} blbr{index} wlr VDD VSS sibra_bitcell",
                  f"vblr{index} blr{index} 0 {{vdd}}", f"vblbr{index} blbr{index} 0 {{vdd}}",
                  f".ic v(xread{index}.q)={q} v(xread{index}.qb)={qb}"]

    # Hold each retention cell on its own rail and bitline source, wordline low
    for index, (q, qb) in enumerate((("{vret}", "0"), ("0", "{vret}"))):
        lines += [f"xleak{index} bll{index} bll{index} VSS rail{index} VSS sibra_bitcell",
                  f"vrail{index} rail{index} 0 {{vret}}", f"vbll{index} bll{index} 0 {{vret}}",
                  f".ic v(xleak{index}.q)={q} v(xleak{index}.qb)={qb}"]
    save = ["VDD", "rail0", "vblr0#branch", "vblbr1#branch"]
    save += [f"{name}{index}#branch" for name in ("vrail", "vbll") for index in range(2)]
    save += [f"xleak{index}.q" for index in range(2)]
    return "\n".join(lines) + tail(cell_measures(), 31e-9, step_s=50e-12, max_step_s=500e-12, save=save)


def cell_measures():
    """Read currents 1.5 ns after the wordline rises; leakage averaged once the retention cells have settled."""
    measures = ["meas tran iread_bl find i(vblr0) at=2e-09", "meas tran iread_blb find i(vblbr1) at=2e-09",
                "meas tran vret_v find v(rail0) at=2e-09"]
    for index in range(2):
        measures += [f"meas tran irail{index} avg i(vrail{index}) from=1e-08 to=3e-08",
                     f"meas tran ibl{index} avg i(vbll{index}) from=1e-08 to=3e-08",
                     f"meas tran vq{index} find v(xleak{index}.q) at=3e-08"]
    return measures


def array_leak_deck(header, cells):
    """The extracted array at the retention rail, bitlines held at the rail, checkerboard: the transistors' figure."""
    lines = head("SIBRA model check: array retention leakage", header, cells, periphery=False)
    lines += ["vrail VDDA 0 {vret}", "vbl bl 0 {vret}"]
    lines += array_instance(["bl"] * (2 * COLUMNS), ["VSS"] * ROWS, rail="VDDA")
    lines += storage_ic()
    measures = ["meas tran irail avg i(vrail) from=1e-08 to=3e-08", "meas tran ibl avg i(vbl) from=1e-08 to=3e-08",
                "meas tran vq1 find v(xarray.xr0c1_q) at=3e-08", "meas tran vq0 find v(xarray.xr0c0_q) at=3e-08"]
    save = ("VDD", "vrail#branch", "vbl#branch", "xarray.xr0c1_q", "xarray.xr0c0_q")
    return "\n".join(lines) + tail(measures, 31e-9, step_s=0.5e-9, max_step_s=0.5e-9, save=save)


# Block results

def values(text, names):
    """Figures of a complete, clean block log; a missing, failed or garbled one raises."""
    try:
        ngspice.check_log(text)
        found = ngspice.figures(text, names)
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ModelError(f"no finite value for {', '.join(bad)}")
    return found


def positive(name, value):
    if not value > 0:
        raise ModelError(f"{name} = {value:.4g} is not positive")
    return value


def read_wlen(text):
    found = values(text, ["vd", "tclk", "twlen", "twlen10", "twlen90", "en_v"])
    if found["en_v"] < 0.9 * found["vd"]:
        raise ModelError(f"EN sits at {found['en_v']:.3g} V, so no read was taken")
    edge_s = positive("WLEN edge", (found["twlen90"] - found["twlen10"]) / 0.8)
    return {"vdd_V": found["vd"], "t_wlen_ns": positive("t_wlen_ns", 1e9 * (found["twlen"] - found["tclk"]))}, edge_s


def read_decoder(text):
    found = values(text, ["twlen", "twl"])
    return {"t_wl_ns": positive("t_wl_ns", 1e9 * (found["twl"] - found["twlen"]))}


def read_bitline(text, start_s):
    """Capacitance that the test current discharges by V_SPLIT, counted from the middle of its 10 ps ramp."""
    found = values(text, ["tsel", "thalf"])
    begin = start_s + 5e-12
    return {"c_bl_fF": positive("c_bl_fF", 1e15 * TEST_CURRENT_A * (found["tsel"] - begin) / V_SPLIT),
            "c_half_fF": positive("c_half_fF", 1e15 * TEST_CURRENT_A * (found["thalf"] - begin) / V_SPLIT)}


def read_sense(text):
    names = [f"{kind}_{edge}" for edge in ("rise", "fall") for kind in ("twlen", "tsae", "thold", "tq")]
    found = values(text, names)
    result = {"t_sae_ns": positive("t_sae_ns", 1e9 * max(found["tsae_rise"] - found["twlen_rise"],
                                                         found["tsae_fall"] - found["twlen_fall"]))}
    for edge in ("rise", "fall"):
        result[f"t_sense_{edge}_ns"] = positive(f"t_sense_{edge}_ns", 1e9 * (found[f"thold_{edge}"] - found[f"tsae_{edge}"]))
        result[f"t_out_{edge}_ns"] = positive(f"t_out_{edge}_ns", 1e9 * (found[f"tq_{edge}"] - found[f"thold_{edge}"]))
    return result


def read_cell(text):
    """Read current, the smaller of the two sides, and the mean retention leakage of a cell storing one and zero."""
    names = ["iread_bl", "iread_blb"] + [f"{name}{index}" for name in ("irail", "ibl", "vq") for index in range(2)]
    names.append("vret_v")
    found = values(text, names)

    # Check directions: a source that feeds a cell has a negative branch current
    for name in names[:2] + names[2:6]:
        if found[name] >= 0:
            raise ModelError(f"{name} = {found[name]:.4g} A flows the wrong way")
    if found["vq0"] < 0.9 * found["vret_v"] or found["vq1"] > 0.1 * found["vret_v"]:
        raise ModelError(f"a retention cell lost its state (q at {found['vq0']:.3g} and {found['vq1']:.3g} V)")
    leak = [-(found[f"irail{index}"] + found[f"ibl{index}"]) for index in range(2)]
    return {"i_read_uA": 1e6 * min(-found["iread_bl"], -found["iread_blb"]), "vret_V": found["vret_v"],
            "i_leak_cell_pA": positive("i_leak_cell_pA", 1e12 * sum(leak) / 2)}


def read_array_leak(text):
    found = values(text, ["irail", "ibl", "vq0", "vq1"])
    if found["vq1"] < 0.5 or found["vq0"] > 0.1:
        raise ModelError(f"the array lost its checkerboard (q at {found['vq1']:.3g} and {found['vq0']:.3g} V)")
    return positive("i_array_nA", -1e9 * (found["irail"] + found["ibl"]))


def read_access(text):
    found = values(text, ["t_access_ns", "errors"])
    if found["errors"] != 0:
        raise ModelError(f"the transistor access deck read {found['errors']:g} wrong bits")
    return positive("t_access_ns", found["t_access_ns"])


# Block runs

def subcircuit(text, name):
    """One .subckt block of a netlist."""
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*\n?", text)
    if not match:
        raise ModelError(f"the netlist defines no subcircuit {name}")
    return match[0]


def access_deck(header, cells):
    """benches/access.sp on the corner's header and cells, its other includes made absolute."""
    if not ACCESS_DECK.is_file():
        raise ModelError(f"{ACCESS_DECK} is missing")
    lines = ACCESS_DECK.read_text().splitlines()
    result = [lines[0], f".include {header}", f".include {cells}", f".include {kit_stdcells()}"]
    ends = 0
    for line in lines[1:]:
        match = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if match:
            path = (ACCESS_DECK.parent / match[1]).resolve()
            if path.name in ("sibra_bitcell.spice", "sibra_array.sp"):
                continue
            if not path.is_file():
                raise ModelError(f"{path} is missing: run make all")
            result.append(f".include {path}")
        elif line.strip().lower() == ".endc":
            result += [f"echo {ngspice.COMPLETE_MARKER}", line]
            ends += 1
        else:
            result.append(line)
    if ends != 1:
        raise ModelError(f"{ACCESS_DECK.name} has {ends} .endc lines, not one")
    return "\n".join(result) + "\n"


class Blocks:
    """Runs the block decks of one corner in one folder."""

    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.header = Path(header)
        self.cells = Path(cells)
        self.runner = ngspice.Ngspice(self.folder, BLOCK_GUARD_S)
        self.cpu = {}

    def run(self, name, text, guard_s=BLOCK_GUARD_S):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        self.runner.timeout_s = guard_s
        before = self.runner.cpu_s
        try:
            log = self.runner.run(deck)
        except ngspice.SimulationError as error:
            raise ModelError(f"block {name}: {error}") from None
        self.cpu[name] = self.runner.cpu_s - before
        print(f"block {name}: {self.cpu[name]:.1f} s of CPU", flush=True)
        return log

    def parameters(self):
        """Every timing and leakage parameter of the model, from its own block run."""
        result, edge_s = read_wlen(self.run("wlen", wlen_deck(self.header, self.cells)))
        print(f"block wlen: WLEN edge {1e12 * edge_s:.0f} ps, used on the inputs of the decoder and SAE decks")
        result.update(read_decoder(self.run("decoder", decoder_deck(self.header, self.cells, edge_s))))
        text, start_s = bitline_deck(self.header, self.cells)
        result.update(read_bitline(self.run("bitline", text), start_s))
        result.update(read_sense(self.run("sense", sense_deck(self.header, self.cells, edge_s))))
        result.update(read_cell(self.run("cell", cell_deck(self.header, self.cells))))
        result["v_split_V"] = V_SPLIT
        return result

    def array_leak_nA(self):
        return read_array_leak(self.run("array_leak", array_leak_deck(self.header, self.cells)))

    def access_ns(self):
        return read_access(self.run("access", access_deck(self.header, self.cells), ACCESS_GUARD_S))


# Critical charge of each phase

def wordline_rising(at_s):
    """A wordline that rises to VDD over 50 ps, ending as the strike starts."""
    return f"pwl(0 0 {at_s - 50e-12:.6e} 0 {at_s:.6e} {{vdd}})"


def phase_benches(folder, header, cell_path, timings):
    """The bench of each phase: idle with precharged bitlines, a read and a half-selected cell with the
    wordline rising as the strike starts and the bitlines floating from VDD on their own capacitance,
    and retention at the 0.8 V rail."""
    folder = Path(folder)
    read_wordline = wordline_rising(qcrit.SETTLE_S)
    return {
        "idle": qcrit.Bench(folder / "idle", header, "active", includes=(cell_path,)),
        "read": qcrit.Bench(folder / "read", header, "active", includes=(cell_path,), wordline=read_wordline,
                            bitline_load_f=timings["c_bl_fF"] * 1e-15),
        "half": qcrit.Bench(folder / "half", header, "active", includes=(cell_path,), wordline=read_wordline,
                            bitline_load_f=timings["c_half_fF"] * 1e-15),
        "retention": qcrit.Bench(folder / "retention", header, "retention", includes=(cell_path,)),
    }


def critical_charges(folder, header, cells, timings):
    folder = Path(folder)
    cell_path = folder / "cell.spice"
    cell_path.write_text(subcircuit(Path(cells).read_text(), netlist.CELL))
    result, cpu = {}, 0.0
    for phase, bench in phase_benches(folder / "qcrit", header, cell_path, timings).items():
        try:
            charges = qcrit.measure(bench)
        except (qcrit.QcritError, ngspice.SimulationError) as error:
            raise ModelError(f"critical charge, {phase}: {error}") from None
        cpu += bench.runner.cpu_s
        print(f"qcrit {phase}: {bench.runner.runs} runs, {bench.runner.cpu_s:.1f} s of CPU", flush=True)
        for case in CASES:
            result[f"qcrit_{phase}_{case}_fC"] = charges[case]
    return result, cpu, qcrit.figure_source(cell_path)


# Icarus runs

def model_parameters(parameters):
    return {name: value for name, value in parameters.items() if name not in BLOCK_ONLY}


def parameter_file(parameters, path):
    names = sorted(parameters)
    lines = ["// parameters of one model run, written by sibra.model", "`define SIBRA_PARAMETERS \\"]
    lines += [f"    .{name.upper()}({parameters[name]:.9g}){', ' if index < len(names) - 1 else ''}\\"
              for index, name in enumerate(names)]
    lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, top, plusargs=(), guard_s=600):
    """Compile the model with the parameters in folder, run top, and return (output, CPU seconds)."""
    folder = Path(folder)
    if not (folder / "parameters.svh").is_file():
        raise ModelError(f"{folder / 'parameters.svh'} is missing")
    for source in SOURCES + [MODEL / f"{top}.sv"]:
        if not source.is_file():
            raise ModelError(f"{source} is missing")
    binary = folder / f"{top}.vvp"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    commands = [["iverilog", "-g2012", "-I", str(folder), "-s", top, "-o", str(binary)]
                + [str(source) for source in SOURCES + [MODEL / f"{top}.sv"]],
                ["vvp", "-n", str(binary)] + list(plusargs)]
    output = ""
    for command in commands:
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=guard_s)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise ModelError(f"{command[0]} ran past its guard of {guard_s} s") from None
        output = done.stdout + done.stderr
        if done.returncode != 0:
            raise ModelError(f"{' '.join(command[:2])} {top} failed with code {done.returncode}: {output.strip()[-400:]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{top}.log").write_text(output)
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def model_values(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ModelError(f"garbled model output {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def run_model(folder, parameters):
    """The model's read access, critical charges and array leakage with one set of parameters."""
    parameter_file(parameters, Path(folder) / "parameters.svh")
    output, cpu = simulate(folder, "access_tb")
    access = model_values(output, ["t_access_ns", "t_access_rise_ns", "t_access_fall_ns", "errors"])
    if access["errors"] != 0:
        raise ModelError(f"the model read {access['errors']:g} wrong words")
    charges = [f"model_qcrit_{phase}_{case}_fC" for phase in PHASES for case in CASES]
    output, more = simulate(folder, "strike_tb")
    strikes = model_values(output, charges + ["model_i_array_nA", "strike_errors"])
    if strikes["strike_errors"] != 0:
        raise ModelError(f"the strike bench counted {strikes['strike_errors']:g} errors")
    return access, strikes, cpu + more


# Bench

def worst(values_by_case):
    return min(values_by_case.values())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.model",
                                     description="Derive the model's parameters from block runs and compare it with the transistors.")
    parser.parse_args(argv)
    started = time.process_time()
    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        if not (header and cells):
            raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run it through signoff sim (make model-check)")
        for path in (header, cells):
            if not Path(path).is_file():
                raise ModelError(f"{path} is missing")
        print(f"model: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, in {folder}", flush=True)

        # Derive the parameters from block runs
        blocks = Blocks(folder, header, cells)
        parameters = blocks.parameters()
        charges, qcrit_cpu, source = critical_charges(folder, header, cells, parameters)
        parameters.update(charges)
        (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

        # Run the model, then the transistors that it is compared with
        access, strikes, icarus_cpu = run_model(folder, model_parameters(parameters))
        array_nA = blocks.array_leak_nA()
        transistor_ns = blocks.access_ns()
    except (ModelError, netlist.NetlistError, qcrit.QcritError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    # Print the parameters
    for name in sorted(parameters):
        print(f"{name} = {parameters[name]:.6g}")
    print(f"t_bitline_ns = {bitline_ns(parameters):.6g}")
    path = "bitline" if bitline_ns(parameters) > parameters["t_sae_ns"] else "SAE"
    print(f"critical path: the {path} path sets the sense time")

    # Compare the access times
    model_ns = access["t_access_ns"]
    print(f"t_access_model_ns = {model_ns:.6g}")
    print(f"t_access_model_rise_ns = {access['t_access_rise_ns']:.6g}")
    print(f"t_access_model_fall_ns = {access['t_access_fall_ns']:.6g}")
    print(f"t_access_equation_ns = {max(access_ns(parameters, 'rise'), access_ns(parameters, 'fall')):.6g}")
    print(f"t_access_transistor_ns = {transistor_ns:.6g}")
    print(f"access_err_pct = {error_pct(model_ns, transistor_ns):.4g}")

    # Print critical charge and leakage, model beside transistors
    spread = []
    for phase in PHASES:
        transistor = worst({case: parameters[f"qcrit_{phase}_{case}_fC"] for case in CASES})
        model = worst({case: strikes[f"model_qcrit_{phase}_{case}_fC"] for case in CASES})
        spread.append(error_pct(model, transistor))
        print(f"qcrit_{phase}_min_fC = {transistor:.4g}")
        print(f"model_qcrit_{phase}_min_fC = {model:.4g}")
    print(f"qcrit_err_pct = {max(spread):.3g}")
    print(f"i_array_nA = {array_nA:.4g}")
    print(f"model_i_array_nA = {strikes['model_i_array_nA']:.4g}")
    print(f"leak_err_pct = {error_pct(strikes['model_i_array_nA'], array_nA):.3g}")

    # Name the sources and the CPU time
    print("figure source: model for t_access_model_*, model_qcrit_* and model_i_array_nA; periphery schematic with "
          "the extracted array and cell for the parameters, t_access_transistor_ns and i_array_nA")
    print(f"critical charge source: {source} cell")
    own = time.process_time() - started
    cpu = blocks.runner.cpu_s + qcrit_cpu + icarus_cpu + own
    print(f"cpu_blocks_s = {sum(seconds for name, seconds in blocks.cpu.items() if name != 'access'):.1f}")
    print(f"cpu_access_s = {blocks.cpu['access']:.1f}")
    print(f"cpu_qcrit_s = {qcrit_cpu:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
