"""Overload command bench: stable input range and recovery after trim."""

import dataclasses
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from mudlin import blocks, corner, model, overload, trim
from mudlin.overload import Level, OverloadError, Results

ROOT = Path(__file__).resolve().parent.parent
MODEL_WORKERS = 2
RECOVERY_SEED = 120


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise OverloadError(f"can't run git: {error.strerror}") from error
    if result.returncode != 0:
        raise OverloadError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


class Runner:
    """Model runs at one corner's picked codes, each in its own folder."""

    def __init__(self, figures, integrators, folder):
        self.figures = figures
        self.integrators = integrators
        self.folder = Path(folder)
        self.work = self.folder / "work"
        self.steps = corner.model_parameters(figures, integrators, 1, 1).steps
        model.compile_model(self.work)

    def run(self, name, cycles, seed, **changes):
        parameters = corner.model_parameters(self.figures, self.integrators, cycles, seed)
        parameters = dataclasses.replace(parameters, **changes)
        parameters.validate()
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        parameters.write(folder / "parameters.txt")
        return model.run_file(folder / "parameters.txt", self.work, cycles, folder / "bits.txt",
                              folder / "summary.txt")


def measure_level(runner, level):
    """One DC input from reset, with the summary over the record after the settle."""
    cycles = overload.SETTLE_CYCLES + overload.RECORD_CYCLES
    try:
        result = runner.run(f"dc_{level:.2f}", cycles, seed=round(100 * level), dc=level,
                            summary_start_cycle=overload.SETTLE_CYCLES)
    except model.ModelError as error:
        if "runs away" not in str(error):
            raise
        print(f"overload: {level:.2f} FS stopped: {str(error).splitlines()[-1]}", flush=True)
        return Level(level, "stopped")
    summary = result.summary
    mean = float(np.mean(result.bits[overload.SETTLE_CYCLES:]))
    stable = overload.is_stable(level, mean, summary["clip_count_1"], summary["clip_count_2"])
    clipped = [overload.clipped_share(summary[name], cycles, overload.SETTLE_CYCLES, runner.steps)
               for name in ("clip_count_1", "clip_count_2")]
    entry = Level(level, "stable" if stable else "unstable", mean, summary["peak_x1_v"], summary["peak_x2_v"],
                  *clipped)
    print(f"overload: {level:.2f} FS: mean {mean:.5f}, peaks {entry.peak1_v:.3f} V and {entry.peak2_v:.3f} V, "
          f"clipped {entry.clipped1:.4f} and {entry.clipped2:.4f}, {entry.state}", flush=True)
    return entry


def measure_recovery(runner, steady):
    """Cycles from the step down to 0.5 FS until the states and the mean are back."""
    hold, after = overload.HOLD_CYCLES, overload.AFTER_CYCLES
    cycles = hold + after

    # Check that both integrators sit at their swings before the step
    check = runner.run("hold", hold, RECOVERY_SEED, dc=overload.OVERLOAD_LEVEL,
                       summary_start_cycle=hold - overload.HOLD_CHECK_CYCLES)
    clipped = [overload.clipped_share(check.summary[name], hold, hold - overload.HOLD_CHECK_CYCLES, runner.steps)
               for name in ("clip_count_1", "clip_count_2")]
    print(f"overload: clipped {clipped[0]:.4f} and {clipped[1]:.4f} before the step", flush=True)
    if min(clipped) == 0:
        raise OverloadError(f"an integrator does not clip at {overload.OVERLOAD_LEVEL} FS, so there is no recovery")

    # Step and take the mean's recovery from the bits
    changes = dict(dc=overload.OVERLOAD_LEVEL, step_cycle=hold, step_dc=overload.RECOVERY_LEVEL)
    reference = runner.run("recovery", cycles, RECOVERY_SEED, **changes)
    if not np.array_equal(reference.bits[:hold], check.bits):
        raise OverloadError("the recovery run and the hold run part before the step")
    mean_cycle = overload.mean_recovery(reference.bits, hold, overload.RECOVERY_LEVEL)
    print(f"overload: mean back {mean_cycle - hold} cycles after the step", flush=True)

    # Search for the first cycle from which both peaks stay inside the steady ones
    bounds = (overload.PEAK_MARGIN * steady.peak1_v, overload.PEAK_MARGIN * steady.peak2_v)

    def inside(start):
        result = runner.run(f"recovery_from_{start}", cycles, RECOVERY_SEED, summary_start_cycle=start, **changes)
        if not np.array_equal(result.bits, reference.bits):
            raise OverloadError(f"the run summarised from cycle {start} has other bits than the recovery run")
        peaks = (result.summary["peak_x1_v"], result.summary["peak_x2_v"])
        print(f"overload: peaks {peaks[0]:.3f} V and {peaks[1]:.3f} V from {start - hold} cycles after the step",
              flush=True)
        return peaks[0] <= bounds[0] and peaks[1] <= bounds[1]

    latest = hold + after - overload.STAY_CYCLES
    states_cycle = overload.first_inside(inside, hold, latest)
    if mean_cycle > latest:
        raise OverloadError(f"the mean is not back within {latest - hold} cycles of the step")
    return clipped, states_cycle - hold, mean_cycle - hold


def main():
    try:
        header, netlist, folder = blocks.signoff_environment()
        runs = corner.Corner(header, netlist, folder)
        name = os.environ.get("SIGNOFF_CORNER")
        if not name:
            raise OverloadError("SIGNOFF_CORNER not set: run this bench through signoff")
        commit = git("rev-parse", "--short", "HEAD")
        changed = len(git("status", "--porcelain", "--untracked-files=no").splitlines())

        # Block simulations and the trim procedure on model captures
        print("overload: block simulations", flush=True)
        figures, estimate, integrators = corner.trimmed(runs, folder)
        codes = (estimate.trim1, estimate.trim2)
        runner = Runner(figures, integrators, Path(folder) / "overload")

        # DC inputs from 0.5 FS up, two model runs at a time
        levels = sorted(set(overload.SWEEP_LEVELS) | set(overload.ABOVE_FULL_SCALE))
        with ThreadPoolExecutor(MODEL_WORKERS) as pool:
            entries = list(pool.map(lambda level: measure_level(runner, level), levels))
        results = Results(name, codes[0], codes[1], figures.swing1_v, figures.swing2_v, commit, changed, entries)
        steady = results.level(overload.RECOVERY_LEVEL)
        if steady.state != "stable":
            raise OverloadError(f"the loop is not stable at {overload.RECOVERY_LEVEL} FS")

        # Recovery from 1.2 FS to 0.5 FS
        clipped, states_cycles, mean_cycles = measure_recovery(runner, steady)
        results.hold_clipped1, results.hold_clipped2 = clipped
        results.states_cycles, results.mean_cycles = states_cycles, mean_cycles
        overload.write_results(Path(folder) / overload.RESULTS_NAME, results)
        print(f"overload: wrote {Path(folder) / overload.RESULTS_NAME}", flush=True)
    except (blocks.BlockError, model.ModelError, trim.TrimError, OverloadError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"trim1 = {codes[0]}")
    print(f"trim2 = {codes[1]}")
    print(f"stable_range_fs = {overload.stable_range(results.levels):.2f}")
    for level in overload.ABOVE_FULL_SCALE:
        entry = results.level(level)
        if entry.state != "stopped":
            print(f"mean_{round(100 * level)}_fs = {entry.mean:.5f}")
    print(f"recovery_cycles = {results.recovery_cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
