"""Bitstream mean of a modulator run."""

import argparse
import sys

import numpy as np


class BitstreamError(ValueError):
    """The record can't give a trustworthy mean."""


def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BitstreamError(f"can't read {path}: {error.strerror}") from error
    if not rows:
        raise BitstreamError(f"{path} holds no samples")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise BitstreamError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != 2:
        raise BitstreamError(f"{path} must have two columns, time and voltage")
    times, volts = table[:, 0], table[:, 1]
    if np.any(np.diff(times) < 0):
        raise BitstreamError(f"{path} has time running backwards")
    return times, volts


def sample_bits(times, volts, first, period, count, high):
    """Decide each bit at first + k period. A level between 20% and 80% of high is an error."""
    instants = first + period * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise BitstreamError(f"the record ends at {times[-1]:.4g} s, before the last sample at {instants[-1]:.4g} s")
    levels = np.interp(instants, times, volts) / high
    unsettled = np.flatnonzero((levels > 0.2) & (levels < 0.8))
    if unsettled.size:
        k = unsettled[0]
        raise BitstreamError(f"bit {k} at {instants[k]:.4g} s is at {levels[k]:.2f} of the high level, neither 0 nor 1")
    return (levels >= 0.5).astype(int)


def weighted_mean(bits):
    """Mean of the bits as +1 and -1, under a Hann window to keep the end effects out."""
    bits = np.asarray(bits)
    if bits.size < 16:
        raise BitstreamError(f"{bits.size} bits are too few for a mean")
    window = np.hanning(bits.size + 2)[1:-1]
    return float(np.sum(window * (2 * bits - 1)) / np.sum(window))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bitstream mean of a wrdata record of BIT")
    parser.add_argument("record")
    parser.add_argument("--first", type=float, required=True, help="time of the first counted sample, s")
    parser.add_argument("--period", type=float, default=62.5e-9)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--high", type=float, required=True, help="logic high level, V")
    parser.add_argument("--target", type=float, required=True, help="expected mean, in full scale")
    options = parser.parse_args(arguments)

    # Read and decide
    try:
        times, volts = read_waveform(options.record)
        bits = sample_bits(times, volts, options.first, options.period, options.count, options.high)
        mean = weighted_mean(bits)
    except BitstreamError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"bit_count = {bits.size}")
    print(f"bitstream_mean = {mean:.5f}")
    print(f"mean_error_pct = {100 * (mean - options.target):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
