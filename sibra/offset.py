# Upset capacitance from an offset sweep

import argparse
import json
import math
import resource
import sys
from pathlib import Path

from sibra import corners, netlist, ngspice, qcrit

ROOT = qcrit.ROOT
STRUCK = "q1"
PORT = "VOFF"


class FitError(ValueError):
    pass


def fit_line(points):
    """Least-squares (slope, intercept, rms residual) of (x, y) points."""
    points = [(float(x), float(y)) for x, y in points]
    if len(points) < 2:
        raise FitError(f"a line needs at least two points, got {len(points)}")
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise FitError("a point is not a finite number")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise FitError("every point has the same offset")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    intercept = mean_y - slope * mean_x
    rms = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in points) / count)
    return slope, intercept, rms


def upset_capacitance(points):
    """Upset capacitance in fF and critical charge at zero offset in fC, from (offset V, charge fC) points."""
    slope, intercept, rms = fit_line(points)
    if slope >= 0:
        raise FitError(f"the critical charge does not fall as the offset grows (slope {slope:.4g} fF), "
                       "so the sweep gives no upset capacitance")
    return -slope, intercept, rms


def sweep(folder, header, mode, text, offsets, label, block=None):
    """Critical charge of the q1 case of the block's centre tile at each offset of the pull-up source on q."""
    block = block or qcrit.Neighbourhood()
    name = f"{block.cell}_offset"
    cell_text, moved = netlist.offset_cell(text, node=block.centre_node("q"), port=PORT, name=name, cell=block.cell)
    path = Path(folder) / f"{label}_offset_cell.spice"
    path.write_text(cell_text)
    print(f"{label}: pull-up {', '.join(moved)} moved onto its own source", flush=True)

    rail = qcrit.MODES[mode]
    targets = {}
    for offset in offsets:
        source = f"{{{rail}-{offset:.6g}}}"
        targets[offset] = qcrit.Target(STRUCK, name, ports=("voff#",), lines=(f"vvoff# voff# 0 {source}",),
                                       levels=(source, "0"))
    bench = qcrit.Bench(Path(folder) / label, header, mode, includes=(path,), neighbourhood=block)
    charges = qcrit.measure(bench, targets)
    for offset in offsets:
        print(f"{label}: offset {1000 * offset:g} mV, qcrit {charges[offset]:.4g} fC", flush=True)
    return [(offset, charges[offset]) for offset in offsets], bench


def plot(path, series, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for label, points, (capacitance, intercept, _), marker in series:
        offsets = [1000 * x for x, _ in points]
        axes.plot(offsets, [y for _, y in points], marker, label=f"{label}, {capacitance:.2f} fF")
        ends = [min(x for x, _ in points), max(x for x, _ in points)]
        axes.plot([1000 * x for x in ends], [intercept - capacitance * x for x in ends], "-", color="grey", linewidth=1)
    axes.set_xlabel("pull-up source offset below the rail (mV)")
    axes.set_ylabel("critical charge, q storing one (fC)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.offset",
                                     description="Sweep the struck side's pull-up source and fit the upset capacitance.")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--mode", choices=sorted(qcrit.MODES), default="active")
    parser.add_argument("--step-mv", type=float, default=50.0)
    parser.add_argument("--points", type=int, default=7)
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--folder", help="run folder (default build/offset/MODE-CORNER)")
    parser.add_argument("--netlist", nargs="+", help="netlists that define sibra_nbhd "
                        "(default: the schematic bit cell and spice/sibra_nbhd.sp)")
    parser.add_argument("--neighbours", choices=qcrit.NEIGHBOUR_DATA, default=qcrit.WORST_DATA,
                        help=f"data on the neighbours' q nodes (default: {qcrit.WORST_DATA})")
    args = parser.parse_args(argv)

    try:
        if args.points < 2:
            raise FitError("the sweep needs at least two points")
        offsets = [round(index * args.step_mv / 1000, 6) for index in range(args.points)]
        folder = Path(args.folder or ROOT / "build" / "offset" / f"{args.mode}-{args.corner}")
        folder, header, paths, where = qcrit.prepare(args.mode, args.corner, folder, netlist_paths=args.netlist)
        block = qcrit.Neighbourhood(data=args.neighbours)
        text, source = qcrit.read_neighbourhood(paths, block)
        print(f"offset sweep {args.mode}: {where}, offsets 0 to {1000 * offsets[-1]:g} mV", flush=True)
        print(f"struck tile: xr{block.centre[0]}c{block.centre[1]} of {block.cell}, neighbours' q nodes {args.neighbours}",
              flush=True)
        print(f"figure source: {source}" + (" (the cell is not drawn yet)" if source == "schematic" else ""), flush=True)

        # hardened block, then the same netlist without its MIMs
        hardened, bench = sweep(folder, header, args.mode, text, offsets, "hardened", block)
        bare_text, removed = netlist.remove_mims(text)
        print(f"bare: {len(removed)} cap_cmim removed from the {block.rows * block.columns} tiles", flush=True)
        bare, bare_bench = sweep(folder, header, args.mode, bare_text, offsets, "bare", block)

        fit = upset_capacitance(hardened)
        bare_fit = upset_capacitance(bare)
    except (FitError, qcrit.QcritError, netlist.NetlistError, corners.CornerError, ngspice.SimulationError) as error:
        print(f"offset sweep failed: {error}", file=sys.stderr)
        return 1

    # figures
    for label, (capacitance, intercept, rms) in (("", fit), ("_bare", bare_fit)):
        print(f"c_upset{label}_fF = {capacitance:.3f}")
        print(f"qcrit{label}_fit0_fC = {intercept:.3f}")
        print(f"fit{label}_rms_fC = {rms:.3f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_s = bench.runner.cpu_s + bare_bench.runner.cpu_s + own.ru_utime + own.ru_stime
    print(f"ngspice_runs = {bench.runner.runs + bare_bench.runner.runs}")
    print(f"cpu_s = {cpu_s:.1f}")
    result = {"mode": args.mode, "where": where, "source": source, "netlist": [str(path) for path in paths],
              "neighbours": args.neighbours,
              "hardened": hardened, "bare": bare, "c_upset_fF": fit[0], "qcrit_fit0_fC": fit[1],
              "c_upset_bare_fF": bare_fit[0], "qcrit_bare_fit0_fC": bare_fit[1], "cpu_s": cpu_s}
    (folder / "result.json").write_text(json.dumps(result, indent=2) + "\n")

    if args.plot:
        title = f"python3 -m sibra.offset --corner {args.corner} --mode {args.mode}\n{where}, {source} netlist"
        plot(args.plot, [("hardened", hardened, fit, "o"), ("without MIM", bare, bare_fit, "s")], title)
        print(f"plot: {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
