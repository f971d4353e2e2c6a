# Power-up with VRET before VDD

import argparse
import resource
import sys
from pathlib import Path

from sibra import corners, ngspice

ROOT = corners.ROOT
DECK = ROOT / "benches" / "power_up.sp"
CELLS = ROOT / "build" / "benches" / "power_up_cells.sp"
TIMEOUT_S = 3600

# Solver settings of signoff/sibra.toml's [spice] table
OPTIONS = ".options method=gear klu"

# The controller's gates, which signoff adds to its own runs
STANDARD_CELLS = "{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# A resolved cell holds at least half of its rail between q and qb
RESOLVED_SHARE = 0.5

# Largest excursion of VDDA above the higher rail, and its distance from VDD at the end
OVERSHOOT_V = 0.05
END_SHARE = 0.01

FIGURES = ("ivret_peak_a", "ivret_settled_a", "ivret_turn_on_peak_a", "ivret_both_a", "vdd_300ns_v", "vdd_backpowered_v",
           "vdd_end_v", "vdda_ret_v", "vdda_end_v", "vdda_max_v", "vret_end_v", "header_forward_max_v")


def cell_splits(values, when):
    """q - qb of every cell at one check time, keyed r<row>c<column>."""
    prefix = f"q_{when}_"
    cells = [name[len(prefix):] for name in values if name.startswith(prefix)]
    missing = [name for name in cells if f"qb_{when}_{name}" not in values]
    if len(cells) != 256 or missing:
        raise ngspice.SimulationError(f"{len(cells)} cells at '{when}' with {len(missing)} qb missing, expected 256 complete")
    return {name: values[prefix + name][-1] - values[f"qb_{when}_{name}"][-1] for name in cells}


def run_deck(folder):
    """Copy of the deck in the run folder, its project paths made absolute so that its log stays there."""
    text = DECK.read_text()
    for part in ("build", "spice"):
        text = text.replace(f".include ../{part}/", f".include {ROOT / part}/")
    deck = folder / DECK.name
    deck.write_text(text)
    return deck


def judge(figures, retention, end):
    """Problems found, as sentences; an empty list means sane."""
    problems = []
    for label, splits, rail in (("with VRET alone", retention, figures["vdda_ret_v"]),
                                ("with both rails", end, figures["vdda_end_v"])):
        weak = sorted(name for name, split in splits.items() if abs(split) < RESOLVED_SHARE * rail)
        if weak:
            problems.append(f"{len(weak)} cells unresolved {label} ({', '.join(weak[:4])})")
    top = max(figures["vdd_end_v"], figures["vret_end_v"]) + OVERSHOOT_V
    if figures["vdda_max_v"] > top:
        problems.append(f"VDDA peaks at {figures['vdda_max_v']:.3f} V, above {top:.3f} V")
    if abs(figures["vdda_end_v"] - figures["vdd_end_v"]) > END_SHARE * figures["vdd_end_v"]:
        problems.append(f"VDDA ends at {figures['vdda_end_v']:.3f} V, not within 1% of VDD")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.power_up",
                                     description="Ramp VRET before VDD on the whole macro and report the current from VRET.")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--folder", type=Path, help="run folder (default build/power_up/CORNER)")
    args = parser.parse_args(argv)

    try:
        # write the corner's models into the run folder
        folder = (args.folder or ROOT / "build" / "power_up" / args.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        corner = corners.write_header(args.corner, folder / "header.spice")
        cells = STANDARD_CELLS.format(pdk_root=corners.os.environ.get("PDK_ROOT", ""))
        if not Path(cells).is_file():
            raise ngspice.SimulationError(f"the kit's standard cells {cells} are missing")
        with (folder / "header.spice").open("a") as header:
            header.write(f".include {cells}\n{OPTIONS}\n")
        if not CELLS.is_file():
            raise ngspice.SimulationError(f"{CELLS} is missing: run make {CELLS.relative_to(ROOT)}")
        print(f"power-up: corner {args.corner}, vdd {corner.vdd:g} V, vret {corner.vret:g} V, {corner.temp:g} C, "
              f"schematic macro", flush=True)
        print(f"power-up: running {DECK.relative_to(ROOT)} in {folder}", flush=True)

        # run the deck and read its figures
        runner = ngspice.Ngspice(folder, TIMEOUT_S)
        text = runner.run(run_deck(folder))
        figures = ngspice.figures(text, FIGURES)
        values = ngspice.parse_values(text)
        retention, end = cell_splits(values, "ret"), cell_splits(values, "end")
    except (ngspice.SimulationError, corners.CornerError, OSError) as error:
        print(f"power-up failed: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        value = figures[name]
        if name.endswith("_a"):
            print(f"{name[:-2]}_uA = {1e6 * value:.3f}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"split_min_ret_mV = {1000 * min(abs(split) for split in retention.values()):.1f}")
    print(f"split_min_end_mV = {1000 * min(abs(split) for split in end.values()):.1f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {runner.cpu_s + own.ru_utime + own.ru_stime:.1f}")

    problems = judge(figures, retention, end)
    for problem in problems:
        print(f"power-up: {problem}")
    print("power-up: " + ("not sane" if problems else "cells resolved, VDDA within its rails"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
