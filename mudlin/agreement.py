"""Whole modulator on transistors against the model at +0.25 FS DC."""

import dataclasses
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mudlin import bitstream, corner, loop
from mudlin.model import run as run_model

# The agreement deck's record: 64 cycles of start-up from 10 ns, then 128 counted bits
INPUT = 0.25
CODES = (16, 16)
START_CYCLES = 64
COUNTED_BITS = 128
FIRST_BIT_S = START_CYCLES * loop.PERIOD + 9e-9

# Input levels of the model's peak band, +-0.1% FS around the input in 0.01% FS steps
# At a DC input the loop runs a limit cycle whose peaks jump by up to 12% for a 0.01% FS change of
# input, and the transistors' mean sits about 0.05% FS from the model's, so a single model run can't
# stand for the transistors' pattern. The band is the range of the model's peaks over these levels.
BAND_LEVELS = tuple(INPUT + 1e-4 * step for step in range(-10, 11))


class AgreementError(RuntimeError):
    """A record that can't give the agreement figures."""


@dataclass
class Record:
    """Bitstream mean and both integrators' peak differential swings of one run."""

    mean: float
    peak_x1_v: float
    peak_x2_v: float


def transistor_record(folder, high):
    """The record of a modulator deck's run, from its bit.txt and states.txt."""
    folder = Path(folder)
    times, volts = bitstream.read_waveform(folder / "bit.txt")
    bits = bitstream.sample_bits(times, volts, FIRST_BIT_S, loop.PERIOD, COUNTED_BITS, high)
    try:
        table = np.loadtxt(folder / "states.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"can't read {folder / 'states.txt'}: {error}") from error
    if table.shape[1] != 3:
        raise AgreementError(f"{folder / 'states.txt'} must hold time, x1 and x2")

    # Peaks over the counted bits' span, as the deck measures them
    start = START_CYCLES * loop.PERIOD
    window = (table[:, 0] >= start) & (table[:, 0] <= start + COUNTED_BITS * loop.PERIOD)
    if not np.any(window):
        raise AgreementError("states.txt holds nothing in the counted span")
    return Record(bitstream.weighted_mean(bits), float(np.max(np.abs(table[window, 1]))),
                  float(np.max(np.abs(table[window, 2]))))


def model_parameters(figures, integrators):
    """The model of one corner over the deck's start-up and count, at the agreement input.

    The model runs without noise and without comparator offset, because the transistors of one
    corner have neither in a transient. Its peaks are over the whole run, whose start-up stays
    below the loop's steady peaks.
    """
    parameters = corner.model_parameters(figures, integrators, START_CYCLES + COUNTED_BITS, seed=1,
                                         dc=INPUT, noise=False)
    parameters.offset_v = 0.0
    return parameters


def run_record(parameters, folder):
    """Mean of the counted bits and the peaks of one model run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = run_model(parameters, folder / "work", folder / "bits.txt", folder / "summary.txt")
    bits = (np.asarray(result.bits)[START_CYCLES:START_CYCLES + COUNTED_BITS] + 1) // 2
    if bits.size != COUNTED_BITS:
        raise AgreementError(f"the model wrote {bits.size} counted bits, not {COUNTED_BITS}")
    try:
        peaks = result.summary["peak_x1_v"], result.summary["peak_x2_v"]
    except KeyError as error:
        raise AgreementError(f"the model's summary has no {error.args[0]}") from None
    return Record(bitstream.weighted_mean(bits), *peaks)


@dataclass
class Band:
    """The model's peaks over BAND_LEVELS: median, least and greatest of each integrator."""

    median: tuple
    least: tuple
    greatest: tuple


def peak_band(parameters, folder):
    """Run the model at every band level and gather its peaks."""
    peaks = []
    for level in BAND_LEVELS:
        record = run_record(dataclasses.replace(parameters, dc=level), Path(folder) / f"level_{level:.4f}")
        peaks.append((record.peak_x1_v, record.peak_x2_v))
    peaks = np.array(peaks)
    return Band(tuple(np.median(peaks, axis=0)), tuple(peaks.min(axis=0)), tuple(peaks.max(axis=0)))


def compare(model, band, transistors):
    """Mean agreement in % FS, and each transistor peak against the model's band in % of its median."""
    figures = {"mean_agreement_pct": 100 * (model.mean - transistors.mean)}
    for index, name in enumerate(("x1", "x2")):
        median = band.median[index]
        peak = (transistors.peak_x1_v, transistors.peak_x2_v)[index]
        figures[f"peak_{name}_agreement_pct"] = 100 * (median / peak - 1)
        figures[f"band_{name}_low_pct"] = 100 * (band.least[index] / median - 1)
        figures[f"band_{name}_high_pct"] = 100 * (band.greatest[index] / median - 1)
        figures[f"peak_{name}_in_band"] = float(band.least[index] <= peak <= band.greatest[index])
    return figures


def peaks_agree(figures):
    """Whether both transistor peaks lie within the model's band."""
    return bool(figures["peak_x1_in_band"] and figures["peak_x2_in_band"])
