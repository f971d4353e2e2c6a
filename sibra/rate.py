# Petersen upset rate estimate

import argparse
import json
import math
import sys
from pathlib import Path

FIGURE_OF_MERIT = 5e-10
LET_PER_PC_UM = 100.0


class RateError(ValueError):
    pass


def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise RateError(f"{name} must be a positive number, got {value}")
    return value


def upset_rate(area_um2, qcrit_fc, depth_um):
    """Upsets per bit-day: 5e-10 A / (Qc/Dc)^2 with A in um2, Qc in pC and Dc in um."""
    area_um2 = positive("area", area_um2)
    charge_pc = positive("critical charge", qcrit_fc) / 1000
    depth_um = positive("collection depth", depth_um)
    return FIGURE_OF_MERIT * area_um2 / (charge_pc / depth_um) ** 2


def threshold_let(qcrit_fc, depth_um):
    """Threshold LET in MeV cm2/mg, 100 per pC/um."""
    return LET_PER_PC_UM * positive("critical charge", qcrit_fc) / 1000 / positive("collection depth", depth_um)


def charge_from(path):
    """Worst critical charge in fC from a qcrit result.json, and what it says about its source."""
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path} is missing: run make qcrit first")
    try:
        result = json.loads(path.read_text())
        charge = result["qcrit_min_fC"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RateError(f"{path} holds no qcrit_min_fC ({error})") from None
    if not isinstance(charge, (int, float)) or isinstance(charge, bool):
        raise RateError(f"{path}: qcrit_min_fC is not a number")
    return positive("critical charge", charge), result


def worst_charge(paths):
    """(charge, result, path) of the smallest critical charge among qcrit results; every one must read."""
    found = []
    for path in paths:
        charge, result = charge_from(path)
        print(f"{path}: qcrit_min_fC {charge:.4g} ({result.get('where', '?')})")
        found.append((charge, result, path))
    return min(found, key=lambda item: item[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.rate", description="Petersen figure-of-merit estimate.")
    parser.add_argument("--area-um2", type=float, required=True, help="sensitive drain area in um2")
    parser.add_argument("--depth-um", type=float, required=True, help="charge collection depth in um")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--qc-fc", type=float, help="critical charge in fC")
    source.add_argument("--from", dest="results", action="append",
                        help="result.json of a qcrit run; given more than once, the smallest charge is taken")
    args = parser.parse_args(argv)

    try:
        if args.results:
            charge, result, path = worst_charge(args.results)
            print(f"critical charge from {path}: {result.get('mode', '?')} mode, {result.get('where', '?')}, "
                  f"worst case {result.get('worst_case', '?')}, {result.get('source', 'unknown')} figure")
        else:
            charge = positive("critical charge", args.qc_fc)
            print("critical charge given on the command line")
        rate = upset_rate(args.area_um2, charge, args.depth_um)
        let = threshold_let(charge, args.depth_um)
    except RateError as error:
        print(f"rate failed: {error}", file=sys.stderr)
        return 1

    print(f"estimate: Petersen figure of merit, collection depth {args.depth_um:g} um is an input, not a measurement")
    print(f"area_um2 = {args.area_um2:g}")
    print(f"qcrit_fC = {charge:.4g}")
    print(f"depth_um = {args.depth_um:g}")
    print(f"rate_per_bit_day = {rate:.3e}")
    print(f"let_threshold_MeV_cm2_mg = {let:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
