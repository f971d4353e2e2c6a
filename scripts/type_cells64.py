#!/usr/bin/env python3
# SIBRA-64 leaf schematics

import sys
from pathlib import Path

from type_colcells import column_gate, keepers, write_data
from xschem_cells import Mosfet, inverter, nand, nor, schematic

SCRIPT = f"scripts/{Path(__file__).name}"
COLUMNS = 8
SAE_STAGES = 4
SAE_MATCH_STAGES = 15
WRITE_STAGES = 16


def driver(tag, a, y, wn, wp, fingers_n, fingers_p, note=""):
    """An inverter with wide, folded devices."""
    return [Mosfet(f"MN{tag}", "n", wn, y, a, "VSS", note, fingers=fingers_n),
            Mosfet(f"MP{tag}", "p", wp, y, a, "VDD", "", fingers=fingers_p)]


def chain(tag, start, stages, note):
    """An inverter chain from start; returns the devices and the last node."""
    nodes = [start] + [f"{tag.lower()}{k}" for k in range(1, stages + 1)]
    devices = []
    for k in range(stages):
        devices += inverter(f"{tag}{k + 1}", nodes[k], nodes[k + 1], note=note if k == 0 else "")
    return devices, nodes[-1]


# Every row change charges the predecode lines of the groups that move, 16 NAND3 inputs on each,
# so the decode path is the smallest that still lets the old select fall and the new one rise
# ahead of WLEN with every address bit moving; two more replica stages in sibra64_wlen cover it.
ADDRESS_COMPLEMENT = inverter("1", "A", "Y", "0.40u", "0.80u", "two predecode NAND2 inputs, about 4 fF")
PREDECODE_NAND = nand("", ["A", "B"], "Y", "1.00u", "0.60u", "the 6.5 um predecode driver, about 7 fF")
PREDECODE = driver("1", "A", "Y", "2.50u", "4.00u", 2, 2,
                   "16 NAND3 inputs and 344 um of predecode line, about 85 fF, 70 fF of it wire")
NAND3 = nand("", ["A", "B", "C"], "Y", "0.45u", "0.30u",
             "three in the stack, 16 on each predecode line; A nearest the output takes the latest input")
ROW_SELECT = inverter("1", "A", "Y", "0.60u", "1.10u", "eight local gates beside it, about 14 fF, settled ahead of WLEN")

# CW is the AND of the column select and WLEN, the first of the three gates from WLEN to a
# local wordline; WLEN takes the NAND input nearest the output, as it arrives last.
WORD_ENABLE = (nand("N", ["WLEN", "COL"], "cw_n", "1.50u", "1.50u", "drives the line driver alone")
               + driver("D", "cw_n", "CW", "3.00u", "10.00u", 2, 5,
                        "64 local gates and 344 um of CW line, about 220 fF"))
LOCAL_WORDLINE = [
    Mosfet("MNGa", "n", "0.80u", "wl_n", "CW", "sG_0",
           "CW arrives last, so it takes the device nearest the output; 64 on each CW line"),
    Mosfet("MNGb", "n", "0.80u", "sG_0", "RS", "VSS"),
    Mosfet("MPGa", "p", "0.80u", "wl_n", "CW", "VDD", "closes the wordline when CW falls"),
    Mosfet("MPGb", "p", "0.30u", "wl_n", "RS", "VDD",
           "only holds wl_n in the rows left unselected, since RS never falls while CW is high"),
] + driver("D", "wl_n", "WL", "2.50u", "6.00u", 2, 3, "16 access gates, 8 tiles and the 645 um track, about 130 fF")
PRECHARGE = [
    Mosfet("MP1", "p", "0.50u", "BL", "PRE_N", "VDD",
           "restores a written bitline within the low half of the clock; only accessed columns move"),
    Mosfet("MP2", "p", "0.50u", "BLB", "PRE_N", "VDD"),
    Mosfet("MP3", "p", "0.30u", "BL", "PRE_N", "BLB", "equalizes the pair"),
]
REPLICA_STAGES = 12


def wlen_devices():
    devices = []

    # replica of flip-flop clock-to-Q and row decode
    replica, last = chain("R", "CLK", REPLICA_STAGES, "replica of the flip-flop clock-to-Q path")
    devices += replica
    devices += nand("RN", [last, "VDD"], "r_nand", "0.60u", "0.45u", "replica of the predecode NAND2")
    devices += inverter("RI", "r_nand", "clkd", note="replica of the predecode driver")

    # enable, cut by the stop latch
    devices += nand("E", ["CLK", "clkd", "EN", "kill_n"], "wlen_n", "2.00u", "2.00u",
                    "CLK in the stack so the enable still ends with CLK")
    devices += driver("WD", "wlen_n", "WLEN", "4.00u", "8.00u", 2, 4,
                      "8 CW gates, 8 write drivers, both timing chains and 645 um of wire")

    # write tracking, then the stop latch set by either request and cleared while CLK is low
    written, wlen_late = chain("T", "WLEN", WRITE_STAGES,
                               f"{WRITE_STAGES} stages outlast the wordline rise and the cell's flip in a write")
    devices += written
    devices += nand("WT", ["WEN", wlen_late], "write_done_n", "0.30u", "0.45u", "write tracking only in writes")
    devices += nand("SB", ["RREQ_N", "write_done_n", "kill_n"], "STOP", "0.60u", "0.45u",
                    "high on a request and held by kill")
    devices += nand("SK", ["CLK", "STOP"], "kill_n", "1.20u", "1.20u", "releases the enable only after CLK falls")

    # precharge window, after the wordline falls and a clock-to-Q after CLK rises
    release, last = chain("D", "WLEN", 4, "keeps precharge off until the wordline has fallen")
    devices += release
    devices += nor("P", ["r6", last, "ISO"], "PRE", "0.30u", "1.35u",
                   "ends a clock-to-Q after CLK rises, once the column selects have moved")
    return devices


def mux_devices():
    devices = []

    # select complements and transmission gates onto the data lines
    for column in range(COLUMNS):
        note = "local complement of the registered select" if column == 0 else ""
        devices += inverter(f"C{column}", f"COL{column}", f"col{column}_n", note=note)
        devices += column_gate(column)

    # write enable and data, NORs twice the 2:1 mux's for the wider pull-downs
    devices += write_data("0.60u", "1.80u")

    # write pull-downs
    devices += [
        Mosfet("MW1", "n", "3.00u", "DL", "pull_dl", "VSS",
               "a 64-cell bitline and eight gates' junctions, about 2.5x the 16-cell load", fingers=2),
        Mosfet("MW2", "n", "3.00u", "DLB", "pull_dlb", "VSS", fingers=2),
    ]

    # data-line keepers while every gate is off
    devices += nor("NA", ["COL0", "COL1", "COL2", "COL3"], "none_a", "0.30u", "0.90u", "low while a select of 0 to 3 is high")
    devices += nor("NB", ["COL4", "COL5", "COL6", "COL7"], "none_b", "0.30u", "0.90u")
    devices += nand("K", ["none_a", "none_b"], "selected", "0.30u", "0.45u", "high while any gate is on")
    return devices + keepers()


def sae_devices(stages=SAE_STAGES):
    devices = []

    # read enable
    devices += nor("EN", ["WE", "ISO"], "read", "0.30u", "0.90u", "SAE only in read cycles")

    # delay chain and the read request that stops the wordline
    delay, last = chain("D", "WLEN", stages, f"{stages} stages cover the local wordline and a 64-cell bitline")
    devices += delay
    devices += nand("G", ["WLEN", last, "read"], "RREQ_N", "0.60u", "0.45u", "a request in reads only")

    # SAE from the stop latch, held until CLK falls and delayed to meet the wordline's fall
    devices += nand("A", ["STOP", "read"], "sae_n", "0.60u", "0.45u",
                    "the same latch closes the wordline, so SAE keeps its width")
    match, last = chain("M", "sae_n", SAE_MATCH_STAGES,
                        "matches the six gates from the latch to the falling wordline")
    devices += match
    devices += inverter("S1", last, "sae_1", "0.60u", "1.20u")
    devices += driver("S", "sae_1", "SAE", "3.00u", "6.00u", 2, 3, "8 sense amplifiers and 645 um of wire")
    return devices


def precharge_driver_devices():
    devices = []

    # precharge off only for the selected columns, inside the window
    devices += nor("I", ["COL", "ISO"], "idle", "0.30u", "0.90u", "unselected columns stay precharged")
    devices += nor("N", ["PRE", "idle"], "off", "0.30u", "0.90u")
    devices += inverter("B1", "off", "off_n", "0.60u", "1.20u")
    devices += driver("B2", "off_n", "PRE_N", "1.50u", "3.00u", 1, 2, "24 precharge gates and 645 um of wire, about 145 fF")
    return devices


CELLS = {
    "sibra64_ainv": ("SIBRA-64 address complement", ["A", "Y", "VDD", "VSS"], ADDRESS_COMPLEMENT),
    "sibra64_pnand2": ("SIBRA-64 predecode NAND2", ["A", "B", "Y", "VDD", "VSS"], PREDECODE_NAND),
    "sibra64_nand3": ("SIBRA-64 decoder NAND3", ["A", "B", "C", "Y", "VDD", "VSS"], NAND3),
    "sibra64_pdrv": ("SIBRA-64 predecode line driver", ["A", "Y", "VDD", "VSS"], PREDECODE),
    "sibra64_rsdrv": ("SIBRA-64 row select driver", ["A", "Y", "VDD", "VSS"], ROW_SELECT),
    "sibra64_cwdrv": ("SIBRA-64 word enable", ["COL", "WLEN", "CW", "VDD", "VSS"], WORD_ENABLE),
    "sibra64_lwl": ("SIBRA-64 local wordline gate and driver", ["RS", "CW", "WL", "VDD", "VSS"], LOCAL_WORDLINE),
    "sibra64_wlen": ("SIBRA-64 self-timed wordline enable and precharge timing",
                     ["CLK", "EN", "WEN", "ISO", "RREQ_N", "WLEN", "STOP", "PRE", "VDD", "VSS"],
                     wlen_devices()),
    "sibra64_precharge": ("SIBRA-64 bitline precharge and equalize", ["BL", "BLB", "PRE_N", "VDD"], PRECHARGE),
    "sibra64_predrv": ("SIBRA-64 precharge driver of one column select",
                       ["PRE", "COL", "ISO", "PRE_N", "VDD", "VSS"], precharge_driver_devices()),
    "sibra64_mux": ("SIBRA-64 8:1 column mux, write driver and data-line keeper",
                    [f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
                    + [f"COL{c}" for c in range(COLUMNS)] + ["D", "WE", "WLEN", "DL", "DLB", "VDD", "VSS"],
                    mux_devices()),
    "sibra64_sadly": ("SIBRA-64 sense enable timing", ["WLEN", "WE", "ISO", "STOP", "RREQ_N", "SAE", "VDD", "VSS"],
                      sae_devices()),
}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    for name, (title, pins, devices) in CELLS.items():

        # check names as ngspice reads them, without case
        names = [device.name.lower() for device in devices]
        clashes = sorted({device for device in names if names.count(device) > 1})
        if clashes:
            sys.exit(f"{name}: device names {', '.join(clashes)} clash once case is ignored")
        nodes = {node for device in devices for node in (device.drain, device.gate, device.source)}
        clashes = sorted(node for node in nodes if node not in pins and node.lower() in {pin.lower() for pin in pins})
        if clashes:
            sys.exit(f"{name}: inner nodes {', '.join(clashes)} are ports once case is ignored")
        print(f"writing {folder / name}.sch, {len(devices)} devices")
        (folder / f"{name}.sch").write_text(schematic(title, SCRIPT, pins, devices))
