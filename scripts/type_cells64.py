#!/usr/bin/env python3
# SIBRA-64 leaf schematics

import sys
from pathlib import Path

from type_colcells import column_gate, keepers, write_data
from xschem_cells import Mosfet, inverter, nand, nor, schematic

SCRIPT = f"scripts/{Path(__file__).name}"
COLUMNS = 8
SAE_STAGES = 24
SAE_HOLD_STAGES = 5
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


NAND3 = nand("", ["A", "B", "C"], "Y", "1.20u", "0.60u",
             "three in the stack; A nearest the output takes the latest input")
PREDECODE = driver("1", "A", "Y", "1.50u", "3.00u", 1, 2,
                   "16 NAND3 inputs and 344 um of predecode line, about 90 fF")
WLDRV = driver("1", "A", "Y", "3.00u", "8.00u", 2, 4,
               "128 access gates and 645 um of Metal3, about 170 fF; PMOS 4x that of the 16-column driver")


def wlen_devices():
    devices = []

    # replica of flip-flop clock-to-Q and predecode
    replica, last = chain("R", "CLK", 8, "replica of the flip-flop clock-to-Q path")
    devices += replica
    devices += nand("RN", [last, "VDD"], "r9", "0.60u", "0.45u", "replica of the predecode NAND2")
    devices += inverter("RI", "r9", "clkd", note="replica of the predecode inverter")

    # wordline enable, cut by the stop latch
    devices += nand("E", ["CLK", "clkd", "EN", "kill_n"], "wlen_n", "1.20u", "0.45u",
                    "CLK in the stack so WLEN still falls with CLK")
    devices += driver("WD", "wlen_n", "WLEN", "3.00u", "6.00u", 2, 3,
                      "4 predecode gates, 8 write drivers, both timing chains and 645 um of wire")

    # stop requests: SAE a few gates late in a read, a write-tracking delay in a write
    delayed, last = chain("H", "SAE", SAE_HOLD_STAGES,
                          f"{SAE_HOLD_STAGES} stages keep SAE high until the output latch has taken the data")
    devices += delayed
    written, wlen_late = chain("T", "WLEN", WRITE_STAGES,
                               f"{WRITE_STAGES} stages outlast the wordline rise and the cell's flip in a write")
    devices += written
    devices += nand("WT", ["WEN", wlen_late], "write_done_n", "0.30u", "0.45u", "write tracking only in writes")

    # stop latch: set by either request, cleared while CLK is low
    devices += nand("SB", [last, "write_done_n", "kill_n"], "stop", "0.30u", "0.45u",
                    "high on a request and held by kill")
    devices += nand("SK", ["CLK", "stop"], "kill_n", "0.60u", "0.45u", "releases WLEN only after CLK falls")

    # precharge after the wordline falls, only while CLK is low
    release, last = chain("D", "WLEN", 4, "keeps precharge off until the wordline has fallen")
    devices += release
    devices += nor("P", ["CLK", last, "ISO"], "pre", "0.30u", "1.35u",
                   "precharge on only with CLK, delayed WLEN and ISO all low")
    devices += inverter("B1", "pre", "pre_1", "0.60u", "1.20u")
    devices += inverter("B2", "pre_1", "pre_2", "1.50u", "3.00u")
    devices += driver("B3", "pre_2", "PRE_N", "4.00u", "10.00u", 2, 5,
                      "192 precharge gates and 645 um of wire, about 300 fF")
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

    # delay chain
    delay, last = chain("D", "WLEN", stages, f"{stages} stages cover the 645 um wordline and a 64-cell bitline")
    devices += delay

    # gate and drive
    devices += nand("G", ["WLEN", last, "read"], "sae_n", "0.90u", "0.45u", "WLEN in the stack so SAE falls with WLEN")
    devices += driver("S", "sae_n", "SAE", "3.00u", "6.00u", 2, 3, "8 sense amplifiers and 645 um of wire")
    return devices


CELLS = {
    "sibra64_nand3": ("SIBRA-64 decoder NAND3", ["A", "B", "C", "Y", "VDD", "VSS"], NAND3),
    "sibra64_pdrv": ("SIBRA-64 predecode line driver", ["A", "Y", "VDD", "VSS"], PREDECODE),
    "sibra64_wldrv": ("SIBRA-64 wordline driver", ["A", "Y", "VDD", "VSS"], WLDRV),
    "sibra64_wlen": ("SIBRA-64 self-timed wordline enable and precharge timing",
                     ["CLK", "EN", "WEN", "ISO", "SAE", "WLEN", "PRE_N", "VDD", "VSS"], wlen_devices()),
    "sibra64_mux": ("SIBRA-64 8:1 column mux, write driver and data-line keeper",
                    [f"BL{c}" for c in range(COLUMNS)] + [f"BLB{c}" for c in range(COLUMNS)]
                    + [f"COL{c}" for c in range(COLUMNS)] + ["D", "WE", "WLEN", "DL", "DLB", "VDD", "VSS"],
                    mux_devices()),
    "sibra64_sadly": ("SIBRA-64 sense enable timing", ["WLEN", "WE", "ISO", "SAE", "VDD", "VSS"], sae_devices()),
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
