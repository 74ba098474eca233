"""SNDR and spectrum measurement."""

import math

import numpy as np
import pytest

from mudlin import spectrum

SAMPLE_RATE = 16e6
BAND = 125e3
COUNT = 2 ** 18


def _tone(amplitude, tone_bin, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + phase)


def _expected_sndr(amplitude, noise_variance):
    # White noise puts 2 band / fs of its power in the band
    return 10 * math.log10((amplitude ** 2 / 2) / (noise_variance * 2 * BAND / SAMPLE_RATE))


def _dithered_bits(amplitude, tone_bin, seed):
    """Bits whose mean follows the tone, with white noise of variance 1 - amplitude^2 / 2."""
    rng = np.random.default_rng(seed)
    dither = rng.uniform(-1.0, 1.0, COUNT)
    return np.where(_tone(amplitude, tone_bin) + dither > 0, 1, -1)


def test_tone_in_white_noise_gives_the_analytic_sndr():
    tone_bin = spectrum.coherent_bin(10e3, COUNT)
    sigma = 0.01
    noise = np.random.default_rng(11).normal(0.0, sigma, COUNT)
    measured = spectrum.record_sndr(_tone(0.5, tone_bin) + noise, tone_bin)
    expected = _expected_sndr(0.5, sigma ** 2)
    print(f"tone in white noise: {measured:.2f} dB measured, {expected:.2f} dB expected")
    assert measured == pytest.approx(expected, abs=0.5)


def test_dithered_bitstream_gives_the_analytic_sndr():
    tone_bin = spectrum.coherent_bin(30e3, COUNT)
    amplitude = 0.5
    measured = spectrum.sndr(_dithered_bits(amplitude, tone_bin, seed=12), tone_bin)
    expected = _expected_sndr(amplitude, 1 - amplitude ** 2 / 2)
    print(f"dithered bitstream: {measured:.2f} dB measured, {expected:.2f} dB expected")
    assert measured == pytest.approx(expected, abs=0.5)


def test_double_amplitude_adds_6_02_db():
    tone_bin = spectrum.coherent_bin(50e3, COUNT)
    noise = np.random.default_rng(13).normal(0.0, 0.01, COUNT)
    small = spectrum.record_sndr(_tone(0.25, tone_bin) + noise, tone_bin)
    large = spectrum.record_sndr(_tone(0.5, tone_bin) + noise, tone_bin)
    print(f"amplitude doubled: {large - small:.3f} dB more")
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.1)


def test_zero_one_bits_read_as_plus_minus_one():
    tone_bin = spectrum.coherent_bin(20e3, COUNT)
    bits = _dithered_bits(0.5, tone_bin, seed=14)
    assert spectrum.sndr((bits + 1) // 2, tone_bin) == pytest.approx(spectrum.sndr(bits, tone_bin), abs=1e-9)


def test_spectrum_reads_the_tone_in_dbfs():
    tone_bin = spectrum.coherent_bin(40e3, COUNT)
    frequencies, level = spectrum.spectrum_dbfs(_dithered_bits(0.5, tone_bin, seed=15))
    assert frequencies[tone_bin] == pytest.approx(tone_bin * SAMPLE_RATE / COUNT)
    print(f"tone reads {level[tone_bin]:.3f} dBFS")
    assert level[tone_bin] == pytest.approx(20 * math.log10(0.5), abs=0.15)


@pytest.mark.parametrize("frequency, count, expected", [
    (10e3, 65536, 41),
    (7e3, 32768, 15),
    (63e3, 65536, 259),
    (62.5e3, 32768, 129),
])
def test_coherent_bin_is_odd_and_near(frequency, count, expected):
    found = spectrum.coherent_bin(frequency, count)
    assert found == expected
    assert found % 2 == 1
    assert abs(found * SAMPLE_RATE / count - frequency) <= SAMPLE_RATE / count


@pytest.mark.parametrize("tone_bin", [spectrum.band_edge_bin(COUNT) + 1, 3000, 0, 2])
def test_tone_outside_the_band_or_at_dc_is_refused(tone_bin):
    bits = _dithered_bits(0.5, 101, seed=16)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(bits, tone_bin)


def test_bin_beside_the_tone_is_refused():
    tone_bin = spectrum.coherent_bin(30e3, COUNT)
    bits = _dithered_bits(0.5, tone_bin, seed=12)
    with pytest.raises(spectrum.SpectrumError, match="not the peak"):
        spectrum.sndr(bits, tone_bin + 2)


@pytest.mark.parametrize("bits, reason", [
    (None, "no bitstream"),
    ([], "empty"),
    (np.array([1.0, -1.0, np.nan] * 2000), "NaN"),
    (np.array([1, -1, 2] * 2000), "holds"),
    (np.array([0, 1, -1] * 2000), "holds"),
    (np.array([0.5, 1.0] * 3000), "holds"),
    (np.ones(2000), "needed"),
])
def test_bad_bitstream_is_refused(bits, reason):
    with pytest.raises(spectrum.SpectrumError, match=reason):
        spectrum.sndr(bits, 11)


def test_command_line_measures_a_file(tmp_path, capsys):
    tone_bin = spectrum.coherent_bin(30e3, COUNT)
    bits = _dithered_bits(0.5, tone_bin, seed=12)
    record = tmp_path / "bits.txt"
    record.write_text("\n".join(str(bit) for bit in (bits + 1) // 2) + "\n")
    assert spectrum.main([str(record), "--bin", str(tone_bin)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["bit_count"]) == COUNT
    assert float(printed["sndr_db"]) == pytest.approx(spectrum.sndr(bits, tone_bin), abs=0.01)


@pytest.mark.parametrize("text", [None, "", "1\n0\n1\nx\n", "1\n0\n-1\n", "0 1\n1 0\n"])
def test_command_line_fails_on_a_missing_empty_or_garbled_file(tmp_path, capsys, text):
    record = tmp_path / "bits.txt"
    if text is not None:
        record.write_text(text)
    assert spectrum.main([str(record), "--bin", "11"]) == 1
    assert "spectrum:" in capsys.readouterr().err
