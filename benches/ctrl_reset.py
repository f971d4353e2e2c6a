#!/usr/bin/env python3
# Controller reset test on the RTL and the gate netlist

import argparse
import os
import re
import sys
from pathlib import Path

# the logic bench's runner, with its time-out guard
from ctrl_tb import BenchError, run

TESTBENCH = Path("benches/ctrl_reset.sv")
TOP = "ctrl_reset_tb"
RTL = Path("rtl/sibra_ctrl.sv")
GATES = Path("build/ctrl/sibra_ctrl_gates.v")
SYNTHESIS_INPUTS = (RTL, Path("scripts/synth_ctrl.tcl"))
COUNT = re.compile(r"^unknown_outputs = (\d+)$", re.M)

# Controller top of each macro, with its row and column address bits
MACROS = {
    "sibra": ("sibra_ctrl", 4, 1),
    "sibra64": ("sibra64_ctrl", 6, 3),
}


def cell_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the standard-cell models cannot be found")
    folder = Path(root, "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    models = [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"standard-cell model {model} is missing")
    return models


def rtl_sources(macro):
    top = MACROS[macro][0]
    return [RTL] if top == RTL.stem else [RTL, RTL.with_name(f"{top}.sv")]


def gate_netlist(macro):
    top = MACROS[macro][0]
    gates = GATES if top == RTL.stem else GATES.with_name(f"{top}_gates.v")
    if not gates.is_file():
        raise BenchError(f"{gates} is missing; make ctrl builds it")
    for source in SYNTHESIS_INPUTS + tuple(rtl_sources(macro)[1:]):
        if source.stat().st_mtime > gates.stat().st_mtime:
            raise BenchError(f"{gates} is older than {source}; make ctrl builds it again")
    return [gates]


def simulate(name, sources, folder, macro="sibra"):
    _, row_bits, column_bits = MACROS[macro]
    image = folder / f"{name}.vvp"
    print(f"ctrl_reset: {name}: compiling {' '.join(str(source) for source in sources)}", flush=True)
    sizes = ["-P", f"{TOP}.ROW_BITS={row_bits}", "-P", f"{TOP}.COLUMN_BITS={column_bits}"]
    compiled = run(["iverilog", "-g2012", "-s", TOP, *sizes, "-o", str(image), *map(str, sources), str(TESTBENCH)],
                   folder / f"{name}_iverilog.log")
    # Icarus ignores the kit models' edge-sensitive ifnone paths, which carry only timing
    ignored = [line for line in compiled.splitlines() if "ifnone with an edge-sensitive path" in line]
    if ignored:
        print(f"ctrl_reset: {name}: iverilog ignored {len(ignored)} specify paths of the cell models")
    for line in compiled.splitlines():
        if line not in ignored:
            print(f"ctrl_reset: {name}: iverilog: {line}")

    print(f"ctrl_reset: {name}: simulating", flush=True)
    output = run(["vvp", "-n", str(image)], folder / f"{name}_vvp.log")
    for line in output.splitlines():
        if line.startswith("ctrl_reset_tb:"):
            print(f"ctrl_reset: {name}: {line.removeprefix('ctrl_reset_tb:').strip()}")

    counts = COUNT.findall(output)
    if len(counts) != 1:
        raise BenchError(f"{name}: the simulation printed {len(counts)} unknown_outputs lines, expected one")
    return int(counts[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the controller's outputs for X and Z through reset, on the RTL and the gate netlist.")
    parser.add_argument("--macro", choices=sorted(MACROS), default="sibra", help="macro whose controller is run (default: sibra)")
    parser.add_argument("--out", help="folder for the logs (default: $SIGNOFF_DIR, else build/ctrl/reset for sibra "
                                      "and build/ctrl/reset-<macro> for the others)")
    options = parser.parse_args(argv)
    default = "build/ctrl/reset" if options.macro == "sibra" else f"build/ctrl/reset-{options.macro}"
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        print(f"ctrl_reset: {options.macro}, top {MACROS[options.macro][0]}", flush=True)
        rtl = simulate("rtl", rtl_sources(options.macro), folder, options.macro)
        gates = simulate("gates", cell_models() + gate_netlist(options.macro), folder, options.macro)
    except BenchError as error:
        print(f"ctrl_reset: error: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gates = {gates}")
    print(f"unknown_outputs = {rtl + gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
