#!/usr/bin/env python3
# SIBRA-64 row decoder and local wordline typist

import argparse
from pathlib import Path

ROWS = 64
WORDS = 8
ADDRESS = [f"AR{bit}" for bit in range(3, 9)]
# A predecoded line and a CW line run along the 64 rows, 344 um at about 0.2 fF/um
LINE_FF = 70
# A row select reaches the eight local gates of its row, stacked beside its driver
SELECT_FF = 4
GROUPS = [("pa", "AR3", "AR4"), ("pb", "AR5", "AR6"), ("pc", "AR7", "AR8")]
SCRIPT = "scripts/type_rowdec64.py"


def continued(head, words, width=16):
    lines = []
    for start in range(0, len(words), width):
        lines.append(("+ " if start else head + " ") + " ".join(words[start:start + width]))
    return lines


def rowdec():
    ports = ADDRESS + [f"RS{row}" for row in range(ROWS)] + ["VDD", "VSS"]
    lines = [f"* SIBRA-64 row decoder, typed out by {SCRIPT}; edit that script, not this file", ""]
    lines += continued(".subckt sibra64_rowdec", ports)

    lines += ["", "* address complements"]
    lines += [f"xi{line.lower()} {line} {line.lower()}_n VDD VSS sibra64_ainv" for line in ADDRESS]

    # 2-to-4 predecoders
    for group, low, high in GROUPS:
        lines += ["", f"* predecode {high}:{low}"]
        for code in range(4):
            first = low if code & 1 else f"{low.lower()}_n"
            second = high if code & 2 else f"{high.lower()}_n"
            lines.append(f"xn{group}{code} {first} {second} {group}{code}_n VDD VSS sibra64_pnand2")
            lines.append(f"xd{group}{code} {group}{code}_n {group}{code} VDD VSS sibra64_pdrv")
            lines.append(f"c{group}{code} {group}{code} VSS {LINE_FF}f")

    # final NAND3 and row select drivers, row = 16 x A[8:7] + 4 x A[6:5] + A[4:3]
    lines += ["", "* row NAND3 and row select drivers"]
    for row in range(ROWS):
        a, b, c = row % 4, row // 4 % 4, row // 16
        lines.append(f"xnw{row} pc{c} pb{b} pa{a} rs{row}_n VDD VSS sibra64_nand3")
        lines.append(f"xrs{row} rs{row}_n RS{row} VDD VSS sibra64_rsdrv")
    lines.append(".ends sibra64_rowdec")
    return "\n".join(lines) + "\n"


def wordlines():
    ports = ([f"RS{row}" for row in range(ROWS)] + [f"COL{word}" for word in range(WORDS)] + ["WLEN"]
             + [f"WL{n}" for n in range(ROWS * WORDS)] + ["VDD", "VSS"])
    lines = [f"* SIBRA-64 local wordlines, typed out by {SCRIPT}; edit that script, not this file", ""]
    lines += continued(".subckt sibra64_wordlines", ports)

    # one CW line a word, the enable gated by its column select
    lines += ["", "* word enables CW = COL and WLEN, one line along the 64 rows each"]
    for word in range(WORDS):
        lines.append(f"xcw{word} COL{word} WLEN CW{word} VDD VSS sibra64_cwdrv")
        lines.append(f"ccw{word} CW{word} VSS {LINE_FF}f")

    # local gate and driver of each word, WL(8 x row + word)
    lines += ["", "* local wordline gates and drivers"]
    for row in range(ROWS):
        lines.append(f"crs{row} RS{row} VSS {SELECT_FF}f")
        for word in range(WORDS):
            n = row * WORDS + word
            lines.append(f"xl{n} RS{row} CW{word} WL{n} VDD VSS sibra64_lwl")
    lines.append(".ends sibra64_wordlines")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="spice", help="folder for sibra64_rowdec.sp and sibra64_wordlines.sp")
    args = parser.parse_args()
    folder = Path(args.out)
    print(f"writing {folder / 'sibra64_rowdec.sp'}: sibra64_rowdec, {ROWS} row selects")
    (folder / "sibra64_rowdec.sp").write_text(rowdec())
    print(f"writing {folder / 'sibra64_wordlines.sp'}: sibra64_wordlines, {ROWS * WORDS} local wordlines")
    (folder / "sibra64_wordlines.sp").write_text(wordlines())
