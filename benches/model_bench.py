"""Model command bench: SNDR after trim."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mudlin import blocks, corner, loop, spectrum, trim
from mudlin.model import ModelError

RECORD = 32768
AMPLITUDE = 0.5
TONES_HZ = (7e3, 25e3, 44e3, 63e3)
DUTIES = (0.45, 0.5, 0.55)


def every_case(runs, figures, codes, folder):
    """SNDR of every tone at every duty at the given codes, as (sndr, frequency, duty) tuples."""

    def record(tone, duty):
        tone_bin = spectrum.coherent_bin(tone, RECORD)
        frequency = tone_bin / (RECORD * loop.PERIOD)
        bits, summary = corner.model_record(
            runs, figures, codes, RECORD, seed=tone_bin, folder=folder / f"tone_{tone_bin}_{duty}",
            duty=duty, amplitude=AMPLITUDE, frequency_hz=frequency)
        sndr = spectrum.sndr(bits, tone_bin)
        print(f"model: {frequency / 1e3:.2f} kHz at {100 * duty:.0f}% duty: {sndr:.2f} dB, "
              f"peak x1 {summary.get('peak_x1_v', float('nan')):.3f} V, "
              f"peak x2 {summary.get('peak_x2_v', float('nan')):.3f} V", flush=True)
        return sndr, frequency, duty

    with ThreadPoolExecutor(corner.WORKERS) as pool:
        jobs = [pool.submit(record, tone, duty) for tone in TONES_HZ for duty in DUTIES]
        return [job.result() for job in jobs]


def main():
    try:
        header, netlist, folder = blocks.signoff_environment()
        runs = corner.Corner(header, netlist, folder)

        # Block simulations and the trim procedure on model captures
        print("model: block simulations", flush=True)
        figures, estimate, _ = corner.trimmed(runs, folder)
        codes = (estimate.trim1, estimate.trim2)

        # Four tones at three duties, at the picked codes
        results = every_case(runs, figures, codes, folder)
    except (blocks.BlockError, ModelError, trim.TrimError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report the worst case
    worst = min(results)
    print(f"trim1 = {codes[0]}")
    print(f"trim2 = {codes[1]}")
    print(f"worst_tone_khz = {worst[1] / 1e3:.3f}")
    print(f"worst_duty_pct = {100 * worst[2]:.0f}")
    print(f"sndr_db = {worst[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
