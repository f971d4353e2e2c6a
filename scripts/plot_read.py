#!/usr/bin/env python3
# Read waveform plot, with the times of the read path counted from CLK

import argparse
import sys
from pathlib import Path

from read_steps import crossing

NAMES = ["CLK", "WLEN", "WL15", "BL15", "BLB15", "DL", "DLB", "SAE", "Q7"]
PANELS = [("clock and row", ["CLK", "WLEN", "WL15"]), ("bitlines", ["BL15", "BLB15"]),
          ("data lines and SAE", ["DL", "DLB", "SAE"]), ("output", ["Q7"])]


class WaveError(Exception):
    pass


def read_waves(path, names=NAMES):
    """Time and one list of volts per name from an ngspice wrdata file (time, value pairs)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}") from error
    time, waves = [], {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveError(f"{path} line {number}: {len(words)} columns, expected {2 * len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise WaveError(f"{path} line {number}: {error}") from error
        time.append(values[0])
        for index, name in enumerate(names):
            waves[name].append(values[2 * index + 1])
    if len(time) < 2:
        raise WaveError(f"{path} holds no waveform")
    return time, waves


def window(time, waves, start_ns, stop_ns):
    """The samples between start_ns and stop_ns, with time in ns."""
    keep = [index for index, seconds in enumerate(time) if start_ns <= seconds * 1e9 <= stop_ns]
    if len(keep) < 2:
        raise WaveError(f"no waveform between {start_ns:g} and {stop_ns:g} ns")
    return [time[index] * 1e9 for index in keep], {name: [wave[index] for index in keep] for name, wave in waves.items()}


def read_edges(time_ns, waves, vdd):
    """Each edge of the read in ns after CLK rises, all at VDD/2, and the data-line split at SAE in mV."""
    half = vdd / 2
    clk = crossing(time_ns, waves["CLK"], half, True, time_ns[0])
    if clk is None:
        raise WaveError("CLK does not rise in the window")
    edges = {}
    for name in ("WLEN", "WL15", "SAE"):
        at = crossing(time_ns, waves[name], half, True, clk)
        if at is None:
            raise WaveError(f"{name} does not rise after CLK in the window")
        edges[name] = at - clk
    moves = [at for at in (crossing(time_ns, waves["Q7"], half, rising, clk) for rising in (True, False))
             if at is not None]
    if not moves:
        raise WaveError("Q7 does not move after CLK in the window")
    edges["Q7"] = min(moves) - clk
    sae = clk + edges["SAE"]
    split = abs(interpolate(time_ns, waves["DL"], sae) - interpolate(time_ns, waves["DLB"], sae))
    return edges, 1000 * split


def interpolate(time_ns, wave, at):
    for k in range(len(time_ns) - 1):
        if time_ns[k] <= at <= time_ns[k + 1]:
            return wave[k] + (at - time_ns[k]) / (time_ns[k + 1] - time_ns[k]) * (wave[k + 1] - wave[k])
    raise WaveError(f"{at:g} ns is outside the window")


def plot(time_ns, waves, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(PANELS), 1, sharex=True, figsize=(6.4, 5.6))
    for axis, (label, names) in zip(axes, PANELS):
        for name in names:
            axis.plot(time_ns, waves[name], label=name, linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_title(label, fontsize=9, loc="left")
        axis.legend(fontsize=7, loc="center right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    print(f"plot_read: wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the read path of the access bench.")
    parser.add_argument("waves", help="access_wave.txt of an access bench run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--start-ns", type=float, required=True)
    parser.add_argument("--stop-ns", type=float, required=True)
    parser.add_argument("--title", default="read of word 31")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the run, for the VDD/2 crossings")
    args = parser.parse_args(argv)
    try:
        print(f"plot_read: reading {args.waves}")
        time, waves = read_waves(args.waves)
        time_ns, shown = window(time, waves, args.start_ns, args.stop_ns)
        edges, split_mV = read_edges(time_ns, shown, args.vdd)
    except WaveError as error:
        print(f"plot_read: error: {error}", file=sys.stderr)
        return 1
    for name, after in edges.items():
        print(f"plot_read: {name} at VDD/2 {after:.3f} ns after CLK")
    print(f"plot_read: DL - DLB at SAE {split_mV:.1f} mV")
    plot(time_ns, shown, args.title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
