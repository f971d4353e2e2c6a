#!/usr/bin/env python3
# Column-side leaf schematics

import sys
from pathlib import Path

from xschem_cells import Mosfet, inverter, nand, nor, schematic

SCRIPT = f"scripts/{Path(__file__).name}"
SAE_STAGES = 10


def precharge_devices():
    return [
        Mosfet("MP1", "p", "1.00u", "BL", "PRE_N", "VDD", "restores a bitline of the extracted array from 0 V, 10 to 90% in 253 to 322 ps at slow"),
        Mosfet("MP2", "p", "1.00u", "BLB", "PRE_N", "VDD"),
        Mosfet("MP3", "p", "0.50u", "BL", "PRE_N", "BLB", "equalizes the pair; half the restore width is enough"),
    ]


def column_gate(column):
    """Transmission gates of one column onto the data lines, opened by COLn and its local complement."""
    select, select_n = f"COL{column}", f"col{column}_n"
    first = column == 0
    return [
        Mosfet(f"MNT{column}A", "n", "1.00u", f"BL{column}", select, "DL",
               "carries the write low level; 5x the access device" if first else ""),
        Mosfet(f"MPT{column}A", "p", "1.00u", f"BL{column}", select_n, "DL",
               "carries the read split near VDD" if first else ""),
        Mosfet(f"MNT{column}B", "n", "1.00u", f"BLB{column}", select, "DLB"),
        Mosfet(f"MPT{column}B", "p", "1.00u", f"BLB{column}", select_n, "DLB"),
    ]


def write_data(nor_n, nor_p):
    """Write enable and data: the gates of the two write pull-downs, sized by their NOR devices."""
    devices = nand("E", ["WE", "WLEN"], "wen_n", "0.60u", "0.45u", "write only while WLEN is high")
    devices += inverter("D", "D", "d_n", note="drives one NOR input")
    devices += nor("L", ["D", "wen_n"], "pull_dl", nor_n, nor_p, "gate of the DL pull-down")
    devices += nor("R", ["d_n", "wen_n"], "pull_dlb", nor_n, nor_p, "gate of the DLB pull-down")
    return devices


def keepers():
    """Data-line keepers, on while no column gate is (node selected low)."""
    return [
        Mosfet("MK1", "p", "0.30u", "DL", "selected", "VDD",
               "holds DL at VDD in retention; a floating DL drifts to mid-rail at slow and opens the sense inverters"),
        Mosfet("MK2", "p", "0.30u", "DLB", "selected", "VDD"),
    ]


def mux_devices():
    devices = []

    # select complements
    devices += inverter("C0", "COL0", "col0_n", note="local complement of the registered select")
    devices += inverter("C1", "COL1", "col1_n")

    # transmission gates onto the data lines
    for column in (0, 1):
        devices += column_gate(column)

    # write enable and data
    devices += write_data("0.30u", "0.90u")

    # write pull-downs
    devices += [
        Mosfet("MW1", "n", "2.00u", "DL", "pull_dl", "VSS", "flips a cell through the gate at sf with the high MIM value"),
        Mosfet("MW2", "n", "2.00u", "DLB", "pull_dlb", "VSS"),
    ]

    # data-line keepers while both gates are off
    devices += nand("K", ["col0_n", "col1_n"], "selected", "0.30u", "0.45u", "high while either gate is on")
    return devices + keepers()


def sense_devices():
    devices = []

    # input isolation
    devices += [
        Mosfet("MI1", "p", "1.00u", "DL", "SAE", "sa", "follows the data line while SAE is low, opens as it rises"),
        Mosfet("MI2", "p", "1.00u", "DLB", "SAE", "sab"),
    ]

    # cross-coupled latch
    devices += [
        Mosfet("MN1", "n", "1.00u", "sa", "sab", "tail", "long channel holds the offset sigma under 15 mV", "0.40u"),
        Mosfet("MN2", "n", "1.00u", "sab", "sa", "tail", "", "0.40u"),
        Mosfet("MP1", "p", "0.50u", "sa", "sab", "VDD", "restores the high side; long for matching", "0.40u"),
        Mosfet("MP2", "p", "0.50u", "sab", "sa", "VDD", "", "0.40u"),
        Mosfet("MT", "n", "2.00u", "tail", "SAE", "VSS", "fires the latch"),
    ]

    # low-threshold taps, then gate with SAE
    devices += inverter("A", "sa", "sa_hit", "0.60u", "0.15u",
                        "low trip point ignores the common-mode dip while the latch resolves")
    devices += inverter("B", "sab", "sab_hit", "0.60u", "0.15u")
    devices += nand("S", ["SAE", "sab_hit"], "set_n", "0.60u", "0.45u", "high while SAE is low, so a write leaves Q alone")
    devices += nand("R", ["SAE", "sa_hit"], "reset_n", "0.60u", "0.45u")

    # output latch and driver
    devices += nand("Q1", ["set_n", "hold_n"], "hold", "0.60u", "0.45u", "set-reset latch holds Q between reads")
    devices += nand("Q2", ["reset_n", "hold"], "hold_n", "0.60u", "0.45u")
    devices += inverter("O", "hold_n", "Q", "0.60u", "1.20u", "drives 10 fF in under 0.1 ns")
    return devices


def sae_devices(stages=SAE_STAGES):
    devices = []

    # read enable
    devices += nor("EN", ["WE", "ISO"], "read", "0.30u", "0.90u", "SAE only in read cycles")

    # delay chain
    chain = ["WLEN"] + [f"d{k}" for k in range(1, stages + 1)]
    for k in range(stages):
        devices += inverter(f"D{k + 1}", chain[k], chain[k + 1],
                            note=f"{stages} stages put the split above 100 mV at ss" if k == 0 else "")

    # gate and drive
    devices += nand("G", ["WLEN", chain[-1], "read"], "sae_n", "0.90u", "0.45u",
                    "WLEN in the stack so SAE falls with WLEN")
    devices += inverter("S", "sae_n", "SAE", "2.00u", "4.00u", "8 sense amplifiers and 100 um of wire")
    return devices


CELLS = {
    "sibra_precharge": ("SIBRA bitline precharge and equalize", ["BL", "BLB", "PRE_N", "VDD"], precharge_devices()),
    "sibra_wdrv_mux": ("SIBRA column mux and write driver",
                       ["BL0", "BLB0", "BL1", "BLB1", "COL0", "COL1", "D", "WE", "WLEN", "DL", "DLB", "VDD", "VSS"],
                       mux_devices()),
    "sibra_sa": ("SIBRA latch sense amplifier", ["DL", "DLB", "SAE", "Q", "VDD", "VSS"], sense_devices()),
    "sibra_sadly": ("SIBRA sense enable timing", ["WLEN", "WE", "ISO", "SAE", "VDD", "VSS"], sae_devices()),
}

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "cells")
    for name, (title, pins, devices) in CELLS.items():
        print(f"writing {folder / name}.sch, {len(devices)} devices")
        (folder / f"{name}.sch").write_text(schematic(title, SCRIPT, pins, devices))
