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


def simulate(folder):
    for source in SOURCES + (INCLUDES / "ctrl_tb_parameters.svh",):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{TOP}.vvp"

    print(f"ctrl_tb: compiling {' '.join(str(source) for source in SOURCES)}", flush=True)
    compiled = run(["iverilog", "-g2012", "-I", str(INCLUDES), "-s", TOP, "-o", str(image), *map(str, SOURCES)],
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
    parser.add_argument("--out", help="folder for the logs (default: $SIGNOFF_DIR, else build/ctrl/tb)")
    options = parser.parse_args(argv)
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or "build/ctrl/tb")
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failures = simulate(folder)
    except BenchError as error:
        print(f"ctrl_tb: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
