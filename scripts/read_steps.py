#!/usr/bin/env python3
# Read path of bit 0 in a pattern cut

import argparse

import numpy as np


def load(path):
    names = [name.lower() for name in open(path).readline().split()]
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0] * 1e9, {name: data[:, column] for column, name in enumerate(names)}


def crossing(time, wave, level, rising, after):
    """First crossing of level after a time, interpolated between the accepted points."""
    for k in range(len(time) - 1):
        if time[k + 1] <= after or (wave[k] - level) * (wave[k + 1] - level) >= 0:
            continue
        at = time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])
        if (wave[k + 1] > wave[k]) == rising and at >= after:
            return at
    return None


def report(path, edge_ns, vdd, row=0):
    time, waves = load(path)
    half = vdd / 2
    node = {name: waves[f"v({name})"] for name in
            ("xdut.wlen", f"xdut.wl{row}", "xdut.sae", "q0", "xdut.xslice0.dl", "xdut.xslice0.dlb",
             "xdut.xslice0.xsa.sa", "xdut.xslice0.xsa.sab")}
    print(f"{path}: {len(time)} accepted points to {time[-1]:.1f} ns")

    # edges of the read
    wlen = crossing(time, node["xdut.wlen"], half, True, edge_ns)
    wordline = crossing(time, node[f"xdut.wl{row}"], half, True, edge_ns)
    sae = crossing(time, node["xdut.sae"], half, True, edge_ns)
    if None in (wlen, wordline, sae):
        raise SystemExit(f"{path}: WLEN, WL{row} or SAE does not rise after {edge_ns} ns")
    print(f"  WLEN {wlen:.3f} ns, WL{row} {wordline:.3f} ns, SAE {sae:.3f} ns, WL{row} to SAE {1000 * (sae - wordline):.0f} ps")

    # splits at SAE
    level = {name: float(np.interp(sae, time, wave)) for name, wave in node.items()}
    print(f"  at SAE: DL {level['xdut.xslice0.dl']:.3f} V, DLB {level['xdut.xslice0.dlb']:.3f} V, "
          f"sa {level['xdut.xslice0.xsa.sa']:.3f} V, sab {level['xdut.xslice0.xsa.sab']:.3f} V")

    # steps from the tail turning on to the first sense node at VDD/2
    start = crossing(time, node["xdut.sae"], 0.3, True, edge_ns)
    ends = [crossing(time, node[name], half, False, start) for name in ("xdut.xslice0.xsa.sa", "xdut.xslice0.xsa.sab")]
    ends = [end for end in ends if end is not None]
    if not ends:
        print("  no sense node reaches VDD/2")
    else:
        end = min(ends)
        first, last = np.searchsorted(time, start) - 1, np.searchsorted(time, end)
        steps = ", ".join(f"{1000 * step:.0f}" for step in np.diff(time[first:last + 1]))
        print(f"  decision from SAE at 0.3 V ({start:.3f} ns) to a sense node at VDD/2 ({end:.3f} ns): steps {steps} ps")

    # output
    for kind, rising in (("rises", True), ("falls", False)):
        moved = crossing(time, node["q0"], half, rising, edge_ns)
        if moved is not None and moved < edge_ns + 10:
            print(f"  Q0 {kind} at {moved:.3f} ns")
            break
    else:
        print(f"  Q0 does not move; {float(np.interp(edge_ns + 15, time, node['q0'])):.3f} V at the strobe")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="+")
    parser.add_argument("--edge", type=float, default=30.0, help="clock edge of the read in ns")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--row", type=int, default=0, help="row read at the edge, as cut_pattern.sh saved it")
    args = parser.parse_args()
    for path in args.waves:
        report(path, args.edge, args.vdd, args.row)
