#!/usr/bin/env python3
# Controller logic bench around the model

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path("benches/ctrl_tb.sv")
INCLUDES = Path("benches")
SOURCES = (Path("rtl/sibra_ctrl.sv"), Path("model/sibra_core.sv"), Path("model/sibra_model.sv"), TESTBENCH)
TOP = "ctrl_tb"

# Row and column address bits of each macro, and its own controller top
MACROS = {
    "sibra": (4, 1, ()),
    "sibra64": (6, 3, (Path("rtl/sibra64_ctrl.sv"),)),
}
GUARD_S = 300
COUNT = re.compile(r"^failures = (\d+)$")


class BenchError(Exception):
    pass


def failure_count(output):
    """The count of the bench's one failures line."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith("failures")]
    if len(lines) != 1:
        raise BenchError(f"the simulation printed {len(lines)} failures lines, expected one")
    match = COUNT.match(lines[0])
    if not match:
        raise BenchError(f"garbled failures line {lines[0]!r}")
    return int(match[1])


def run(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=GUARD_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past its guard of {GUARD_S} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def sources(macro):
    """The RTL, the model and the bench of one macro."""
    return SOURCES[:1] + MACROS[macro][2] + SOURCES[1:]


def simulate(folder, macro="sibra"):
    row_bits, column_bits, _ = MACROS[macro]
    files = sources(macro)
    for source in files + (INCLUDES / "ctrl_tb_parameters.svh",):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{TOP}.vvp"

    print(f"ctrl_tb: {macro}, {2 ** row_bits} rows, {2 ** column_bits}:1 column mux", flush=True)
    print(f"ctrl_tb: compiling {' '.join(str(source) for source in files)}", flush=True)
    sizes = ["-P", f"{TOP}.ROW_BITS={row_bits}", "-P", f"{TOP}.COLUMN_BITS={column_bits}"]
    compiled = run(["iverilog", "-g2012", "-I", str(INCLUDES), "-s", TOP, *sizes, "-o", str(image), *map(str, files)],
                   folder / "iverilog.log")
    for line in compiled.splitlines():
        print(f"ctrl_tb: iverilog: {line}")

    print("ctrl_tb: simulating", flush=True)
    output = run(["vvp", "-n", str(image)], folder / "vvp.log")
    for line in output.splitlines():
        if line.startswith("ctrl_tb:"):
            print(line, flush=True)
    return failure_count(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the controller RTL with the model as its array and count the failed checks.")
    parser.add_argument("--macro", choices=sorted(MACROS), default="sibra", help="macro whose controller and array are run (default: sibra)")
    parser.add_argument("--out", help="folder for the logs (default: $SIGNOFF_DIR, else build/ctrl/tb for sibra "
                                      "and build/ctrl/tb-<macro> for the others)")
    options = parser.parse_args(argv)
    default = "build/ctrl/tb" if options.macro == "sibra" else f"build/ctrl/tb-{options.macro}"
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures = simulate(folder, options.macro)
    except BenchError as error:
        print(f"ctrl_tb: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
