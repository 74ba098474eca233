"""Rerun of stopped modulator decks with another step setting."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mudlin import bitstream

STOP = "Timestep too small"
FIRST_BIT = 4.009e-6
TARGET = 0.25


def stopped_cases(folder):
    """Run folders whose transient stopped with a timestep too small."""
    cases = sorted(path.parent for path in Path(folder).glob("*/run.log"))
    if not cases:
        raise SystemExit(f"rerun: no modulator run folders in {folder}")
    return [case for case in cases if STOP in (case / "run.log").read_text(errors="replace")]


def restep(deck, trtol, cap):
    """The deck with another truncation check and step cap, nothing else changed."""
    text, found_trtol = re.subn(r"(?m)^\.option trtol=\S+$", f".option trtol={trtol}", deck)
    text, found_cap = re.subn(r"(?m)^tran 1n 20\.02u 0 \S+$", f"tran 1n 20.02u 0 {cap}", text)
    if found_trtol != 1 or found_cap != 1:
        raise SystemExit("rerun: the deck's trtol or tran line is not the modulator bench's")
    if text == deck:
        raise SystemExit(f"rerun: the deck already runs at trtol {trtol} with a {cap} step cap")
    return text


def rerun(case, spice_init, out, trtol, cap):
    """Rerun one case and return its line of the table."""
    target = Path(out) / case.name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(case / "cells.spice", target / "cells.spice")
    deck = (case / "run.sp").read_text()
    (target / "run.sp").write_text(restep(deck, trtol, cap))
    stopped_at = re.search(r"Timestep too small; time = (\S+),", (case / "run.log").read_text()).group(1)
    print(f"rerun: {case.name}, stopped at {stopped_at} s", flush=True)
    environment = {"SPICE_USERINIT_DIR": str(spice_init)}
    with open(target / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT,
                       env={**os.environ, **environment}, check=False)
    text = (target / "run.log").read_text(errors="replace")
    if STOP in text:
        return case.name, stopped_at, None, "stopped again"
    vdd = float(re.search(r"(?m)^\.param vdd=(\S+)", deck).group(1))
    try:
        times, volts = bitstream.read_waveform(target / "bit.txt")
        bits = bitstream.sample_bits(times, volts, FIRST_BIT, 62.5e-9, 256, vdd)
        error = 100 * (bitstream.weighted_mean(bits) - TARGET)
    except bitstream.BitstreamError as failure:
        return case.name, stopped_at, None, str(failure)
    power = re.search(r"(?m)^power_mw = (\S+)", text)
    return case.name, stopped_at, error, f"power {float(power.group(1)):.4f} mW" if power else "no power"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Rerun stopped modulator decks with another step setting")
    parser.add_argument("--runs", default="build/signoff/mudlin/spec/modulator",
                        help="folder of the modulator run folders of a signoff run")
    parser.add_argument("--spice-init", default="build/signoff/mudlin/spice",
                        help="folder of the .spiceinit that signoff wrote")
    parser.add_argument("--out", default="build/rerun_stopped")
    parser.add_argument("--trtol", default="14", help="truncation check of the rerun")
    parser.add_argument("--cap", default="5n", help="step cap of the rerun")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(arguments)

    # Find and rerun
    cases = stopped_cases(options.runs)
    if not (Path(options.spice_init) / ".spiceinit").is_file():
        raise SystemExit(f"rerun: no .spiceinit in {options.spice_init}")
    print(f"rerun: {len(cases)} stopped decks in {options.runs}", flush=True)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        rows = list(pool.map(lambda case: rerun(case, Path(options.spice_init).resolve(), options.out,
                                                 options.trtol, options.cap), cases))

    # Report
    failed = 0
    for name, stopped_at, error, note in rows:
        if error is None:
            failed += 1
            print(f"{name}: stopped at {stopped_at} s, rerun gave no mean ({note})")
        else:
            print(f"{name}: stopped at {stopped_at} s, rerun mean_error_pct = {error:.4f} ({note})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
