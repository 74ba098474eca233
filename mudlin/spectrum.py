"""SNDR and spectrum of a bitstream."""

import argparse
import math
import sys

import numpy as np

SAMPLE_RATE = 16e6
BAND = 125e3

# Count three bins each side of the tone as tone, and skip two bins of DC leakage
TONE_BINS = 3
DC_BINS = 2

# Refuse a band of fewer bins than this
MINIMUM_BAND_BINS = 32


class SpectrumError(ValueError):
    """The record or the tone can't give a trustworthy SNDR."""


def bipolar(bits):
    """Bits as a float array of +1 and -1. 0 and 1 are mapped to -1 and +1."""
    if bits is None:
        raise SpectrumError("no bitstream given")
    try:
        levels = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"the bitstream is not numbers: {error}") from error
    if levels.ndim != 1:
        raise SpectrumError(f"the bitstream must be one-dimensional, got shape {levels.shape}")
    if levels.size == 0:
        raise SpectrumError("the bitstream is empty")
    if np.isnan(levels).any():
        raise SpectrumError(f"the bitstream holds NaN at bit {int(np.flatnonzero(np.isnan(levels))[0])}")

    # Map 0/1 unless -1 is present
    values = set(np.unique(levels).tolist())
    if values <= {-1.0, 1.0}:
        return levels
    if values <= {0.0, 1.0}:
        return 2.0 * levels - 1.0
    found = ", ".join(f"{value:g}" for value in sorted(values)[:4])
    raise SpectrumError(f"the bitstream must hold +1 and -1 or 0 and 1, and holds {found}")


def hann(count):
    """Periodic Hann window, which confines a coherent tone to three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def power_spectrum(record):
    """One-sided power of the Hann-windowed record, bins 0 to N/2, in arbitrary units."""
    record = np.asarray(record, dtype=float)
    return np.abs(np.fft.rfft(record * hann(record.size))) ** 2


def band_edge_bin(count, sample_rate=SAMPLE_RATE, band=BAND):
    """Last bin at or below the band edge for a record of count samples."""
    return int(math.floor(band * count / sample_rate + 1e-9))


def _check_record(record, tone_bin, sample_rate, band):
    """Refuse a record or a tone bin that the measurement can't use."""
    if not sample_rate > 0 or not 0 < band <= sample_rate / 2:
        raise SpectrumError(f"the band must lie between 0 and half the sample rate, got {band:g} Hz at {sample_rate:g} Hz")
    if np.isnan(record).any():
        raise SpectrumError("the record holds NaN")
    edge = band_edge_bin(record.size, sample_rate, band)
    if edge < MINIMUM_BAND_BINS:
        needed = int(math.ceil(MINIMUM_BAND_BINS * sample_rate / band))
        raise SpectrumError(f"a record of {record.size} samples puts {edge} bins in the band, "
                            f"{MINIMUM_BAND_BINS} are needed ({needed} samples)")
    if isinstance(tone_bin, (bool, np.bool_)) or not float(tone_bin).is_integer():
        raise SpectrumError(f"the tone bin must be a whole number, got {tone_bin}")
    tone_bin = int(tone_bin)
    lowest = DC_BINS + TONE_BINS + 1
    if tone_bin < lowest:
        raise SpectrumError(f"tone bin {tone_bin} is at DC or in its leakage, the lowest usable bin is {lowest}")
    if tone_bin > edge:
        raise SpectrumError(f"tone bin {tone_bin} ({tone_bin * sample_rate / record.size:.6g} Hz) lies outside "
                            f"the band, whose last bin is {edge}")
    return tone_bin, edge


def tone_and_noise(record, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """Tone power and in-band noise and distortion power of a real record, in the same units."""
    record = np.asarray(record, dtype=float)
    tone_bin, edge = _check_record(record, tone_bin, sample_rate, band)
    power = power_spectrum(record)

    # Refuse a bin beside the tone, whose lobe would still catch most of it
    tone = slice(tone_bin - TONE_BINS, tone_bin + TONE_BINS + 1)
    peak = tone_bin - TONE_BINS + int(np.argmax(power[tone]))
    if peak != tone_bin:
        raise SpectrumError(f"bin {tone_bin} is not the peak of its tone, bin {peak} is")

    # Split the band into tone and noise bins
    counted = np.zeros(power.size, dtype=bool)
    counted[DC_BINS + 1:edge + 1] = True
    counted[tone] = False
    return float(np.sum(power[tone])), float(np.sum(power[counted]))


def record_sndr(record, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB of any real record, such as a synthetic tone with noise."""
    tone, noise = tone_and_noise(record, tone_bin, sample_rate, band)
    if noise <= 0:
        raise SpectrumError("the band holds no noise, so the SNDR is unbounded")
    if tone <= 0:
        raise SpectrumError(f"bin {tone_bin} holds no tone")
    return 10 * math.log10(tone / noise)


def sndr(bits, tone_bin, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB of a bitstream with a coherent tone at tone_bin."""
    return record_sndr(bipolar(bits), tone_bin, sample_rate, band)


def spectrum_dbfs(bits, sample_rate=SAMPLE_RATE):
    """Frequencies and Hann-windowed spectrum in dBFS, where a full-scale sine reads 0 dBFS."""
    levels = bipolar(bits)
    window = hann(levels.size)
    magnitude = np.abs(np.fft.rfft(levels * window)) * 2 / np.sum(window)
    frequencies = np.arange(magnitude.size) * sample_rate / levels.size
    with np.errstate(divide="ignore"):
        return frequencies, 20 * np.log10(magnitude)


def coherent_bin(frequency, count, sample_rate=SAMPLE_RATE):
    """Bin nearest a wanted frequency for a record of count samples, odd where that is close."""
    if count < 2 or not 0 < frequency < sample_rate / 2:
        raise SpectrumError(f"no bin for {frequency:g} Hz in a record of {count} samples at {sample_rate:g} Hz")
    exact = frequency * count / sample_rate
    nearest = max(1, int(round(exact)))
    if nearest % 2 == 1:
        return nearest

    # Take the odd neighbour on the side of the wanted frequency
    # An odd bin in a record of 2^n samples visits every phase of the tone once.
    odd = nearest + 1 if exact >= nearest else nearest - 1
    return odd if 0 < odd < count // 2 else nearest


def read_bits(path):
    """Bits of a file with one 0 or 1 a line."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"can't read {path}: {error.strerror}") from error
    bits = []
    for number, line in enumerate(lines, start=1):
        word = line.strip()
        if not word:
            continue
        if word not in ("0", "1"):
            raise SpectrumError(f"{path} line {number} is {word[:40]!r}, not 0 or 1")
        bits.append(int(word))
    if not bits:
        raise SpectrumError(f"{path} holds no bits")
    return np.array(bits)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR of a bitstream with one 0 or 1 a line")
    parser.add_argument("bitfile")
    parser.add_argument("--bin", type=int, required=True, help="bin of the coherent tone")
    parser.add_argument("--sample-rate", type=float, default=SAMPLE_RATE, help="Hz")
    parser.add_argument("--band", type=float, default=BAND, help="band edge, Hz")
    options = parser.parse_args(arguments)

    # Read and measure
    try:
        bits = read_bits(options.bitfile)
        value = sndr(bits, options.bin, options.sample_rate, options.band)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"bit_count = {bits.size}")
    print(f"tone_hz = {options.bin * options.sample_rate / bits.size:.6g}")
    print(f"sndr_db = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
