#!/usr/bin/env python3
# Header pair schematic

import sys
from pathlib import Path

from xschem_cells import Mosfet, schematic

SCRIPT = f"scripts/{Path(__file__).name}"
NOTES = ["each gate falls only after the NAND senses the other gate high, so the headers never conduct together"]
PINS = ["VDD", "VRET", "VDDA", "RET", "VSS"]

# name, type, total width in um, fingers, drain, gate, source, bulk, note
DEVICES = [
    # input buffer
    ("MN1", "n", 0.30, 1, "retb", "RET", "VSS", "VSS", "one small gate on RET, so the controller sees a single load"),
    ("MP1", "p", 0.45, 1, "retb", "RET", "VDD", "VDD", ""),
    ("MN2", "n", 0.30, 1, "retd", "retb", "VSS", "VSS", ""),
    ("MP2", "p", 0.45, 1, "retd", "retb", "VDD", "VDD", ""),

    # VDD header driver
    ("MNV1", "n", 0.30, 1, "nv", "gr", "sv", "VSS",
     "minimum stack, which trips with gr above mid-rail; the stages after it give the break"),
    ("MNV2", "n", 0.30, 1, "sv", "retb", "VSS", "VSS", ""),
    ("MPV1", "p", 0.90, 1, "nv", "gr", "VDD", "VDD", ""),
    ("MPV2", "p", 0.90, 1, "nv", "retb", "VDD", "VDD", ""),
    ("MNV3", "n", 0.30, 1, "nvb", "nv", "VSS", "VSS", "with the gate driver, delays gv after the NAND trips"),
    ("MPV3", "p", 0.90, 1, "nvb", "nv", "VDD", "VDD", ""),
    ("MNV4", "n", 2.25, 1, "gv", "nvb", "VSS", "VSS", "gives the 60 um header gate edges of about 0.2 ns at ss, -40 C"),
    ("MPV4", "p", 4.50, 3, "gv", "nvb", "VDD", "VDD", ""),

    # retention header driver
    ("MNR1", "n", 0.30, 1, "nr", "gv", "sr", "VSS",
     "minimum stack, which trips with gv above mid-rail; the stages after it give the break"),
    ("MNR2", "n", 0.30, 1, "sr", "retd", "VSS", "VSS", ""),
    ("MPR1", "p", 0.90, 1, "nr", "gv", "VDD", "VDD", ""),
    ("MPR2", "p", 0.90, 1, "nr", "retd", "VDD", "VDD", ""),
    ("MNR3", "n", 0.30, 1, "nrb", "nr", "VSS", "VSS", "with the gate driver, delays gr after the NAND trips"),
    ("MPR3", "p", 0.90, 1, "nrb", "nr", "VDD", "VDD", ""),
    ("MNR4", "n", 1.00, 1, "gr", "nrb", "VSS", "VSS", "the retention header gate is 8 um against 60 um"),
    ("MPR4", "p", 2.00, 1, "gr", "nrb", "VDD", "VDD", ""),

    # headers, n-wells on VDD
    ("MPH1", "p", 60.0, 30, "VDDA", "gv", "VDD", "VDD",
     "a write of 8 cells charges their MIM nodes through it; 40 um dropped VDDA 21 mV at ff, 85 C"),
    ("MPH2", "p", 8.0, 4, "VDDA", "gr", "VRET", "VDD",
     "pulls 1.5 pF of VDDA from 1.08 V to within 10 mV of VRET in 20 ns at ss, -40 C"),
]


# SIBRA-64: the same pair on a VDDA of about 93 pF, its drivers scaled with the header gates
WIDE = {
    "MNV4": (4.5, 3, "sized by hand for edges of about 0.2 ns on the 120 um header gate at ss, -40 C"),
    "MPV4": (9.0, 6, ""),
    "MNR4": (2.0, 1, "the retention header gate is 48 um against 120 um"),
    "MPR4": (4.0, 2, ""),
    "MPH1": (120.0, 60, "sized by hand to charge 93 pF of VDDA from VRET to within 1% of VDD in about 15 ns at ss, -40 C"),
    "MPH2": (48.0, 24, "sized by hand to take the 46 pC of VDDA above VRET at sleep entry in about 100 ns at ss, -40 C"),
}
SIZES = {"sibra": ("SIBRA header pair", {}), "sibra64": ("SIBRA-64 header pair", WIDE)}


def devices(changes=None):
    changes = changes or {}
    result = []
    for name, kind, width, fingers, drain, gate, source, bulk, note in DEVICES:
        if name in changes:
            width, fingers, note = changes[name]
        result.append(Mosfet(name, kind, f"{width:g}u", drain, gate, source, note, fingers=fingers, bulk=bulk))
    return result


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/sibra_header.sch")
    size = sys.argv[2] if len(sys.argv) > 2 else "sibra"
    title, changes = SIZES[size]
    print(f"writing {target}, {len(DEVICES)} devices, {size} sizes")
    target.write_text(schematic(title, SCRIPT, PINS, devices(changes), NOTES))
