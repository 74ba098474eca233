"""Model spectrum and SNDR against level after trim."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Run from the project root as a plain script
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches import model_bench
from mudlin import blocks, corner, spectrum, trim
from mudlin.model import ModelError

LEVELS_DBFS = tuple(range(-80, 1, 5)) + (-3, -2, -1)

# Lowest levels that set the unit-slope line when the SNDR never reaches 0 dB
EXTRAPOLATED_LEVELS = 3


def zero_crossing(levels, values):
    """Input level in dBFS at which the SNDR crosses 0 dB, and how it was found."""
    for low, high, below, above in zip(levels, levels[1:], values, values[1:]):
        if below <= 0 < above:
            return low + (high - low) * -below / (above - below), f"interpolated between {low:g} and {high:g} dBFS"
    if values[0] <= 0:
        raise spectrum.SpectrumError("the SNDR never rises above 0 dB")
    offsets = [level - value for level, value in zip(levels[:EXTRAPOLATED_LEVELS], values[:EXTRAPOLATED_LEVELS])]
    return float(np.mean(offsets)), f"extrapolated at unit slope from the {EXTRAPOLATED_LEVELS} lowest levels"


def write_bits(path, bits):
    """Bits as one 0 or 1 a line."""
    Path(path).write_text("".join("1\n" if level > 0 else "0\n" for level in bits))


def main():
    try:
        header, netlist, folder = blocks.signoff_environment()
        corner_name = os.environ.get("SIGNOFF_CORNER")
        if not corner_name:
            raise blocks.BlockError("SIGNOFF_CORNER not set: run this bench through signoff")
        runs = corner.Corner(header, netlist, folder)

        # Block simulations and the trim procedure on model captures
        print("spectra: block simulations", flush=True)
        figures, estimate, _ = corner.trimmed(runs, folder)
        codes = (estimate.trim1, estimate.trim2)

        # The model bench's worst tone and duty at this corner
        _, frequency, duty = min(model_bench.every_case(runs, figures, codes, folder))
        tone_bin = spectrum.coherent_bin(frequency, model_bench.RECORD)
        print(f"spectra: worst case {frequency / 1e3:.2f} kHz at {100 * duty:.0f}% duty", flush=True)

        # That tone at every level, at the picked codes
        amplitudes = sorted({10 ** (level / 20) for level in LEVELS_DBFS} | {model_bench.AMPLITUDE})

        def record(amplitude):
            level = 20 * math.log10(amplitude)
            bits, summary = corner.model_record(
                runs, figures, codes, model_bench.RECORD, seed=tone_bin, folder=folder / f"level_{level:.2f}",
                duty=duty, amplitude=amplitude, frequency_hz=frequency)
            sndr = spectrum.sndr(bits, tone_bin)
            print(f"spectra: {level:+.2f} dBFS at {frequency / 1e3:.2f} kHz: {sndr:.2f} dB, "
                  f"peak x1 {summary.get('peak_x1_v', float('nan')):.3f} V, "
                  f"peak x2 {summary.get('peak_x2_v', float('nan')):.3f} V", flush=True)
            return level, sndr, bits

        with ThreadPoolExecutor(corner.WORKERS) as pool:
            jobs = {amplitude: pool.submit(record, amplitude) for amplitude in amplitudes}
            results = {amplitude: job.result() for amplitude, job in jobs.items()}

        # Dynamic range from the 0 dB crossing
        levels = [results[amplitude][0] for amplitude in amplitudes]
        values = [results[amplitude][1] for amplitude in amplitudes]
        crossing, method = zero_crossing(levels, values)
        print(f"spectra: SNDR crosses 0 dB at {crossing:.2f} dBFS, {method}", flush=True)
    except (blocks.BlockError, ModelError, trim.TrimError, spectrum.SpectrumError) as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1

    # Write the half-scale record and the level sweep
    half_level, half_sndr, half_bits = results[model_bench.AMPLITUDE]
    write_bits(folder / "spectrum_bits.txt", half_bits)
    (folder / "spectrum_record.txt").write_text(
        f"corner = {corner_name}\ntone_bin = {tone_bin}\ntone_hz = {frequency:.6f}\n"
        f"duty = {duty}\namplitude = {model_bench.AMPLITUDE}\nlevel_dbfs = {half_level:.4f}\nseed = {tone_bin}\n"
        f"trim1 = {codes[0]}\ntrim2 = {codes[1]}\n")
    lines = [f"{level:.4f} {value:.4f}\n" for level, value in zip(levels, values)]
    (folder / "sndr_level.txt").write_text("# level_dbfs sndr_db\n" + "".join(lines))
    print(f"spectra: wrote {folder / 'spectrum_bits.txt'} and {folder / 'sndr_level.txt'}", flush=True)

    # Report
    peak = int(np.argmax(values))
    print(f"trim1 = {codes[0]}")
    print(f"trim2 = {codes[1]}")
    print(f"tone_khz = {frequency / 1e3:.3f}")
    print(f"peak_sndr_db = {values[peak]:.3f}")
    print(f"peak_level_dbfs = {levels[peak]:.3f}")
    print(f"dynamic_range_db = {-crossing:.3f}")
    print(f"sndr_minus6_dbfs_db = {half_sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
