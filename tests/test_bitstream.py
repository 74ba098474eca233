"""Bitstream mean measurement."""

import numpy as np
import pytest

from mudlin import bitstream

PERIOD = 62.5e-9
HIGH = 1.2


def _modulate(level, cycles):
    """First-order delta-sigma bits of a DC level, as 0 and 1."""
    state, bits = 0.0, []
    for _ in range(cycles):
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += level - (2 * bit - 1)
    return np.array(bits)


def _write_record(path, bits, edge=0.2e-9):
    """A wrdata file of BIT that changes half a period before each sample."""
    times, volts = [0.0], [HIGH * bits[0]]
    for k, bit in enumerate(bits):
        start = (k + 0.5) * PERIOD
        times += [start, start + edge]
        volts += [volts[-1], HIGH * bit]
    times.append(len(bits) * PERIOD + PERIOD)
    volts.append(volts[-1])
    np.savetxt(path, np.column_stack([times, volts]))


def _run(path, target):
    return bitstream.main([str(path), "--first", str(PERIOD), "--count", "256",
                           "--high", str(HIGH), "--target", str(target)])


def test_known_mean(tmp_path, capsys):
    record = tmp_path / "bit.txt"
    _write_record(record, _modulate(0.25, 300))
    assert _run(record, 0.25) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["bitstream_mean"]) == pytest.approx(0.25, abs=0.004)
    assert abs(float(printed["mean_error_pct"])) < 0.4
    assert int(printed["bit_count"]) == 256


def test_swapped_sign_is_seen(tmp_path, capsys):
    record = tmp_path / "bit.txt"
    _write_record(record, _modulate(-0.25, 300))
    assert _run(record, 0.25) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_error_pct"]) == pytest.approx(-50, abs=0.5)


def test_factor_of_two_is_seen(tmp_path):
    bits = _modulate(0.5, 300)
    assert bitstream.weighted_mean(bits[1:257]) == pytest.approx(0.5, abs=0.005)


def test_missing_record_fails(tmp_path):
    assert _run(tmp_path / "absent.txt", 0.25) == 1


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "bit.txt"
    record.write_text("0 0\n1e-9 oops\n")
    assert _run(record, 0.25) == 1


def test_short_record_fails(tmp_path):
    record = tmp_path / "bit.txt"
    _write_record(record, _modulate(0.25, 100))
    assert _run(record, 0.25) == 1


def test_unsettled_bit_fails(tmp_path):
    record = tmp_path / "bit.txt"
    bits = _modulate(0.25, 300)
    _write_record(record, bits)
    times, volts = np.loadtxt(record, unpack=True)
    # Put bit 10 halfway between the levels
    order = np.argsort(np.append(times, 11 * PERIOD), kind="stable")
    times = np.append(times, 11 * PERIOD)[order]
    volts = np.append(volts, 0.5 * HIGH)[order]
    np.savetxt(record, np.column_stack([times, volts]))
    with pytest.raises(bitstream.BitstreamError):
        b_times, b_volts = bitstream.read_waveform(record)
        bitstream.sample_bits(b_times, b_volts, PERIOD, PERIOD, 256, HIGH)
