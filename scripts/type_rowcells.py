#!/usr/bin/env python3
# Row-side leaf schematics

import sys
from pathlib import Path

from xschem_cells import Mosfet, inverter, nand, nor, schematic

SCRIPT = f"scripts/{Path(__file__).name}"

INV = [
    Mosfet("MN1", "n", "0.30u", "Y", "A", "VSS", "minimum-area gate, about three times the replica stage load"),
    Mosfet("MP1", "p", "0.45u", "Y", "A", "VDD", "1.5x the NMOS for a balanced edge"),
]
NAND2 = [
    Mosfet("MN1", "n", "0.60u", "Y", "A", "n1", "stacked pair, twice the inverter width"),
    Mosfet("MN2", "n", "0.60u", "n1", "B", "VSS"),
    Mosfet("MP1", "p", "0.45u", "Y", "A", "VDD", "parallel pull-ups as in the inverter"),
    Mosfet("MP2", "p", "0.45u", "Y", "B", "VDD"),
]
WLDRV = [
    Mosfet("MN1", "n", "1.00u", "Y", "A", "VSS", "pulls the wordline down fast, so it closes before precharge"),
    Mosfet("MP1", "p", "2.00u", "Y", "A", "VDD", "32 access gates and 161 um of Metal3; the extracted line rises 10 to 90% in 218 to 223 ps at slow"),
]


def wlen_devices():
    devices = []

    # replica of flip-flop clock-to-Q and predecode
    chain = ["CLK"] + [f"r{k}" for k in range(1, 9)]
    for k in range(8):
        devices += inverter(f"R{k + 1}", chain[k], chain[k + 1],
                            note="replica of the flip-flop clock-to-Q path" if k == 0 else "")
    devices += nand("RN", ["r8", "VDD"], "r9", "0.60u", "0.45u", "replica of the predecode NAND2")
    devices += inverter("RI", "r9", "clkd", note="replica of the predecode inverter")

    # wordline enable
    devices += nand("W", ["CLK", "clkd", "EN"], "wlen_n", "0.90u", "0.45u", "CLK in the stack so WLEN falls with CLK")
    devices += inverter("WD", "wlen_n", "WLEN", "2.00u", "4.00u", "drives 4 predecode gates, 8 write drivers, the SAE chain and 161 um of wire")

    # precharge release after the wordline falls
    delay = ["WLEN"] + [f"d{k}" for k in range(1, 15)]
    for k in range(14):
        devices += inverter(f"D{k + 1}", delay[k], delay[k + 1],
                            note="14 stages: ten left 82 ps from the wordline below 0.3 V to PRE_N at ff" if k == 0 else "")
    devices += nor("P", ["CLK", "d14", "ISO"], "pre", "0.30u", "1.35u", "precharge on only with CLK, delayed WLEN and ISO all low")
    devices += inverter("PD", "pre", "PRE_N", "2.00u", "4.00u", "48 precharge gates and 161 um of wire")
    return devices


CELLS = {
    "sibra_inv": ("SIBRA inverter", ["A", "Y", "VDD", "VSS"], INV),
    "sibra_nand2": ("SIBRA decoder NAND2", ["A", "B", "Y", "VDD", "VSS"], NAND2),
    "sibra_wldrv": ("SIBRA wordline driver", ["A", "Y", "VDD", "VSS"], WLDRV),
    "sibra_wlen": ("SIBRA wordline enable and precharge timing", ["CLK", "EN", "ISO", "WLEN", "PRE_N", "VDD", "VSS"], wlen_devices()),
}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    for name, (title, pins, devices) in CELLS.items():
        print(f"writing {folder / name}.sch, {len(devices)} devices")
        (folder / f"{name}.sch").write_text(schematic(title, SCRIPT, pins, devices))
