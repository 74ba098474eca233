"""Trim procedure over seeds on model captures of one corner."""

import math
import sys
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mudlin import blocks, corner, trim
from mudlin.model import ModelError

SEEDS = range(1, 31)


def main():
    try:
        header, netlist, folder = blocks.signoff_environment()
        runs = corner.Corner(header, netlist, folder)

        # Block simulations and the true RC scales at code 16
        print("montecarlo: block simulations", flush=True)
        figures = runs.figures((trim.CAPTURE_A_CODES, trim.CAPTURE_B_CODES))
        target1, target2 = corner.target_ugf()
        ugf1, ugf2, _, _ = runs.integrators(trim.NOMINAL_CODE, trim.NOMINAL_CODE)
        true_rc = (target1 / ugf1, target2 / ugf2)
        print(f"montecarlo: rc1 {true_rc[0]:.4f} and rc2 {true_rc[1]:.4f} at code 16", flush=True)
    except (blocks.BlockError, ModelError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1

    # One capture pair and fit a seed, the stimulus phase drawn from the seed
    errors, ugf_errors, refused = [], [], []
    for seed in SEEDS:
        phase = np.random.default_rng(seed).uniform(0, 2 * math.pi)
        try:
            estimate = corner.trim_from_model(runs, figures, Path(folder) / f"seed_{seed}",
                                              seeds=(2 * seed, 2 * seed + 1), phase_rad=phase)
            picked = runs.integrators(estimate.trim1, estimate.trim2)
        except trim.TrimError as error:
            refused.append(seed)
            print(f"montecarlo: seed {seed} refused: {error}", flush=True)
            continue
        except (blocks.BlockError, ModelError) as error:
            print(f"montecarlo: {error}", file=sys.stderr)
            return 1
        errors.append((100 * (estimate.rc1 / true_rc[0] - 1), 100 * (estimate.rc2 / true_rc[1] - 1)))
        ugf_errors.append((100 * (picked[0] / target1 - 1), 100 * (picked[1] / target2 - 1)))
        print(f"montecarlo: seed {seed}: rc1 {errors[-1][0]:+.3f} %, rc2 {errors[-1][1]:+.3f} %, "
              f"codes {estimate.trim1} {estimate.trim2}, ugf errors {ugf_errors[-1][0]:+.2f} % "
              f"{ugf_errors[-1][1]:+.2f} %", flush=True)

    # Report the statistics of the fits that were made
    print(f"fits = {len(errors)}")
    print(f"refused = {len(refused)}")
    if len(errors) < 2:
        print("montecarlo: fewer than two fits, no statistics", file=sys.stderr)
        return 1
    values = np.array(errors)
    ugf_values = np.array(ugf_errors)
    for column, name in enumerate(("rc1", "rc2")):
        mean = float(np.mean(values[:, column]))
        sigma = float(np.std(values[:, column], ddof=1))
        print(f"{name}_mean_pct = {mean:.4f}")
        print(f"{name}_sigma_pct = {sigma:.4f}")
        print(f"{name}_3sigma_pct = {abs(mean) + 3 * sigma:.4f}")
        print(f"ugf{column + 1}_worst_error_pct = {float(np.max(np.abs(ugf_values[:, column]))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
