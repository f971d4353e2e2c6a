# Strike campaign on the model

import argparse
import json
import re
import sys
from pathlib import Path

from sibra import model

ROOT = model.ROOT
FOLDER = ROOT / "build" / "strikes"
CHARGES_FC = (4, 8, 12, 14, 15, 16, 17, 18, 19, 20, 22, 24, 26, 28, 30, 32)
SEED = 1
PHASES = ("idle", "read", "half", "driven", "retention")
LINE = re.compile(r"^strikes charge_fC (\S+) phase (\w+) case (\w+) strikes (\d+) upsets (\d+)$")


class CampaignError(RuntimeError):
    pass


def load_parameters(run):
    path = Path(run) / "model_parameters.json"
    if not path.is_file():
        raise CampaignError(f"{path} is missing: run make model-check first, or name a model run with MODEL_RUN")
    return model.model_parameters(json.loads(path.read_text())), path


def read_counts(output, charge_fc):
    """{(phase, case): (strikes, upsets)} of one campaign run; a missing or extra line raises."""
    counts = {}
    for line in output.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        if abs(float(match[1]) - charge_fc) > 1e-6 * charge_fc:
            raise CampaignError(f"a run at {charge_fc} fC reported {match[1]} fC")
        counts[(match[2], match[3])] = (int(match[4]), int(match[5]))
    expected = {(phase, case) for phase in PHASES for case in model.CASES}
    if set(counts) != expected:
        raise CampaignError(f"the run at {charge_fc} fC reported {len(counts)} of {len(expected)} phase and case counts")
    errors = re.search(r"^strike_errors = (\d+)$", output, re.MULTILINE)
    if not errors:
        raise CampaignError(f"the run at {charge_fc} fC printed no strike_errors")
    if int(errors[1]):
        raise CampaignError(f"the run at {charge_fc} fC counted {errors[1]} errors")
    return counts


def worst_phase(table):
    """(phase, charge) of the phase that upsets at the lowest charge, the most upsets there breaking a tie."""
    firsts = []
    for phase in PHASES:
        charges = [charge for charge, counts in table.items() if sum(counts[(phase, case)][1] for case in model.CASES)]
        if charges:
            low = min(charges)
            upsets = sum(table[low][(phase, case)][1] for case in model.CASES)
            firsts.append((low, -upsets, phase))
    if not firsts:
        return None, None
    low, _, phase = min(firsts)
    return phase, low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sibra.strikes",
                                     description="Strike every cell, node, state and cycle phase of the model.")
    parser.add_argument("--run", required=True, help="folder of a model run, holding model_parameters.json")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--charges", type=float, nargs="+", default=CHARGES_FC, help="charges in fC")
    args = parser.parse_args(argv)

    try:
        parameters, source = load_parameters(args.run)
        folder = Path(args.folder)
        folder.mkdir(parents=True, exist_ok=True)
        model.parameter_file(parameters, folder / "parameters.svh")
        print(f"strikes: parameters of {source}, seed {args.seed}, {len(args.charges)} charges", flush=True)

        # Run Icarus once a charge
        table, cpu = {}, 0.0
        for charge in args.charges:
            output, seconds = model.simulate(folder, "strike_tb", [f"+charge={charge:g}", f"+seed={args.seed}"])
            cpu += seconds
            table[charge] = read_counts(output, charge)
            total = sum(upsets for _, upsets in table[charge].values())
            print(f"strikes: {charge:g} fC, {total} upsets", flush=True)
    except (CampaignError, model.ModelError) as error:
        print(f"strikes failed: {error}", file=sys.stderr)
        return 1

    # Count upsets a phase at each charge, over every cell, node and state
    strikes = {phase: sum(table[args.charges[0]][(phase, case)][0] for case in model.CASES) for phase in PHASES}
    print("")
    print("strikes a charge: " + ", ".join(f"{phase} {count}" for phase, count in strikes.items()))
    print(f"{'charge_fC':>10}" + "".join(f"{phase:>11}" for phase in PHASES) + f"{'all':>8}")
    for charge, counts in table.items():
        upsets = [sum(counts[(phase, case)][1] for case in model.CASES) for phase in PHASES]
        print(f"{charge:>10g}" + "".join(f"{count:>11d}" for count in upsets) + f"{sum(upsets):>8d}")

    # Find the lowest charge that upsets each node and state of each phase
    print("")
    print("lowest charge that upsets, fC")
    print(f"{'phase':>10}" + "".join(f"{case:>7}" for case in model.CASES))
    for phase in PHASES:
        cells = []
        for case in model.CASES:
            upset = [charge for charge, counts in table.items() if counts[(phase, case)][1]]
            cells.append(f"{min(upset):>7g}" if upset else f"{'none':>7}")
        print(f"{phase:>10}" + "".join(cells))
    phase, charge = worst_phase(table)
    if phase:
        print(f"worst phase: {phase}, first upsets at {charge:g} fC")
    else:
        print("worst phase: none, no strike upset a cell")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
