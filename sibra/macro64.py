# SIBRA-64 macro bench runner

import argparse
import os
import re
import sys
from pathlib import Path

from sibra import netlist, ngspice, reduced
from sibra.model import ModelError, kit_stdcells

ROOT = Path(__file__).resolve().parent.parent
ARRAY_FILE = "sibra64_array_reduced.sp"
WORDLINES_SOURCE = ROOT / "spice" / "sibra64_wordlines.sp"
WORDLINES_FILE = "sibra64_wordlines_reduced.sp"
LOCAL_WORDLINE_NETLIST = ROOT / "build" / "cells" / "sibra64_lwl.spice"
DECODER_SOURCE = ROOT / "spice" / "sibra64_rowdec.sp"
DECODER_FILE = "sibra64_rowdec_reduced.sp"
ROW_GATE_NETLIST = ROOT / "build" / "cells" / "sibra64_nand3.spice"
FIGURES_MARKER = "figures follow"


class BenchError(RuntimeError):
    pass


def deck_for_run(deck, header, array_path, wordlines_path, decoder_path=None):
    """The deck with the header and the kit's standard cells ahead of its body, its includes made absolute, and its array, wordline bank and, where given, row decoder swapped for the reduced ones."""
    lines = deck.read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    swaps = {ARRAY_FILE: array_path, WORDLINES_SOURCE.name: wordlines_path}
    if decoder_path is not None:
        swaps[DECODER_SOURCE.name] = decoder_path
    swapped = dict.fromkeys(swaps, 0)
    out = [lines[0], f".include {header}", f".include {kit_stdcells()}"]
    for line in lines[1:]:
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and Path(match[1]).name in swaps:
            out.append(f".include {swaps[Path(match[1]).name]}")
            swapped[Path(match[1]).name] += 1
        elif match and not Path(match[1]).is_absolute():
            out.append(f".include {(deck.parent / match[1]).resolve()}")
        else:
            out.append(line)
    for name, count in swapped.items():
        if count != 1:
            raise BenchError(f"{deck} includes {name} {count} times, not once")
    return "\n".join(out) + "\n"


def figures(log):
    """Every 'name = number' line after the marker that the deck echoes ahead of its figures."""
    if FIGURES_MARKER not in log:
        raise BenchError("the deck printed no figures: a measure found nothing or the run stopped early")
    found = ngspice.parse_values(log.split(FIGURES_MARKER, 1)[1])
    if not found:
        raise BenchError("the deck printed its marker but no figure after it")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.macro64",
                                     description="Run a SIBRA-64 macro deck on the reduced array built from the signed-off netlists.")
    parser.add_argument("deck", help="deck typed out by scripts/type_benches64.py")
    parser.add_argument("--cpu-minutes", type=float, default=60, help="CPU time that the ngspice run may take")
    parser.add_argument("--quiet-rows-as-loads", action="store_true",
                        help="reduce the row decoder too: the rows that the deck never accesses become loads on the predecode lines")
    arguments = parser.parse_args(argv)

    header, cells = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    deck = (ROOT / arguments.deck) if not Path(arguments.deck).is_absolute() else Path(arguments.deck)
    try:
        if not (header and cells):
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run it through signoff sim")
        for path in (header, cells, deck):
            if not Path(path).is_file():
                raise BenchError(f"{path} is missing")
        for path in (LOCAL_WORDLINE_NETLIST,) + ((ROW_GATE_NETLIST,) if arguments.quiet_rows_as_loads else ()):
            if not path.is_file():
                raise BenchError(f"{path} is missing: make all builds it")
        print(f"macro64: {deck.name}, corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, in {folder}", flush=True)

        # Build the reduced array from the signed-off bit cell and array
        text = netlist.read_netlist([cells], reduced.ARRAY)
        array_text = reduced.reduce(text)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ARRAY_FILE).write_text(array_text)
        print(f"macro64: {array_text.splitlines()[0].lstrip('* ')}", flush=True)

        # Build the reduced wordline bank from the local wordline cell
        quiet_rows = arguments.quiet_rows_as_loads
        text = netlist.read_netlist([LOCAL_WORDLINE_NETLIST, WORDLINES_SOURCE], reduced.WORDLINES)
        wordlines_text = reduced.reduce_wordlines(text, select_loads=not quiet_rows)
        (folder / WORDLINES_FILE).write_text(wordlines_text)
        print(f"macro64: {wordlines_text.splitlines()[0].lstrip('* ')}", flush=True)

        # Build the reduced row decoder from the row gate
        decoder_path = None
        if quiet_rows:
            text = netlist.read_netlist([ROW_GATE_NETLIST, DECODER_SOURCE], reduced.ROW_DECODER)
            decoder_text = reduced.reduce_decoder(text)
            decoder_path = folder / DECODER_FILE
            decoder_path.write_text(decoder_text)
            print(f"macro64: {decoder_text.splitlines()[0].lstrip('* ')}", flush=True)

        # Run the deck
        run_deck = folder / deck.name
        run_deck.write_text(deck_for_run(deck, header, folder / ARRAY_FILE, folder / WORDLINES_FILE, decoder_path))
        # Guard the run by its CPU time, which does not grow when other runs share the cores
        # as the wall time does; signoff's own time-out of the bench bounds the wall time.
        cpu_s = int(arguments.cpu_minutes * 60)
        simulator = ngspice.Ngspice(folder, timeout_s=10 * cpu_s, cpu_limit_s=cpu_s)
        log = simulator.run(run_deck)
        found = figures(log)
    except (BenchError, ModelError, netlist.NetlistError, ngspice.SimulationError) as error:
        print(f"macro64 failed: {error}", file=sys.stderr)
        return 1

    # Print the figures, the run's size and where they come from
    for name, values in found.items():
        print(f"{name} = {values[-1]:.6g}")
    for label, name in (("Transient iterations", "iterations"), ("Transient timepoints", "timepoints")):
        match = re.search(rf"^{label}\s*=\s*(\d+)", log, re.MULTILINE)
        if match:
            print(f"{name} = {match[1]}")
    for line in log.splitlines():
        if line.startswith(("figure source:", "reads checked:", "write margin:", "power window:", "sense timing:",
                            "wlen margin:", "wlen idle:", "cell checks:")):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
