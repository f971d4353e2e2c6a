#!/usr/bin/env python3
# SIBRA-64 row decoder typist

import argparse
from pathlib import Path

ROWS = 64
ADDRESS = [f"AR{bit}" for bit in range(3, 9)]
# A predecoded line runs along the 64 rows, 344 um at about 0.2 fF/um
LINE_FF = 70
GROUPS = [("pa", "AR3", "AR4"), ("pb", "AR5", "AR6"), ("pc", "AR7", "AR8")]


def continued(head, words, width=16):
    lines = []
    for start in range(0, len(words), width):
        lines.append(("+ " if start else head + " ") + " ".join(words[start:start + width]))
    return lines


def rowdec():
    ports = ADDRESS + ["WLEN"] + [f"WL{row}" for row in range(ROWS)] + ["VDD", "VSS"]
    lines = ["* SIBRA-64 row decoder, typed out by scripts/type_rowdec64.py; edit that script, not this file", ""]
    lines += continued(".subckt sibra64_rowdec", ports)

    lines += ["", "* address complements"]
    lines += [f"xi{line.lower()} {line} {line.lower()}_n VDD VSS sibra_inv" for line in ADDRESS]

    # 2-to-4 predecoders; the A[8:7] group is gated by WLEN, so only WLEN opens a wordline
    for group, low, high in GROUPS:
        gated = group == "pc"
        lines += ["", f"* predecode {high}:{low}" + (", gated by WLEN" if gated else "")]
        for code in range(4):
            first = low if code & 1 else f"{low.lower()}_n"
            second = high if code & 2 else f"{high.lower()}_n"
            if gated:
                lines.append(f"xn{group}{code} WLEN {first} {second} {group}{code}_n VDD VSS sibra64_nand3")
            else:
                lines.append(f"xn{group}{code} {first} {second} {group}{code}_n VDD VSS sibra_nand2")
            lines.append(f"xd{group}{code} {group}{code}_n {group}{code} VDD VSS sibra64_pdrv")
            lines.append(f"c{group}{code} {group}{code} VSS {LINE_FF}f")

    # final NAND3 and wordline drivers, row = 16 x A[8:7] + 4 x A[6:5] + A[4:3]
    lines += ["", "* row NAND3, the WLEN-gated line nearest the output, and the wordline drivers"]
    for row in range(ROWS):
        a, b, c = row % 4, row // 4 % 4, row // 16
        lines.append(f"xnw{row} pc{c} pb{b} pa{a} wl{row}_n VDD VSS sibra64_nand3")
        lines.append(f"xwd{row} wl{row}_n WL{row} VDD VSS sibra64_wldrv")
    lines.append(".ends sibra64_rowdec")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="spice/sibra64_rowdec.sp")
    args = parser.parse_args()
    print(f"writing {args.out}: sibra64_rowdec, {ROWS} rows")
    Path(args.out).write_text(rowdec())
