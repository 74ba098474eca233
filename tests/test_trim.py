"""Trim procedure against simulated captures."""

import math

import numpy as np
import pytest

from mudlin import loop, trim
from mudlin.trim_montecarlo import model_captures, simulate_captures

TYPICAL = loop.effective_delay()
DAC = 0.5 + loop.RETIMER_AND_DRIVER / loop.PERIOD
LATE = 3e-9 / loop.PERIOD
DUTY = 0.05


def _allowed_codes(rc, integrator):
    """The nearest code to the ideal one, and its neighbour when the ideal lies within a quarter code of halfway."""
    offset = trim.CODE_OFFSETS[integrator]
    ideal = ((offset + 0.02 * trim.NOMINAL_CODE) / rc - offset) / 0.02
    nearest = math.floor(ideal + 0.5)
    allowed = {nearest}
    if abs(ideal - math.floor(ideal) - 0.5) < 0.25:
        allowed |= {math.floor(ideal), math.ceil(ideal)}
    return {min(max(code, 0), trim.LARGEST_CODE) for code in allowed}


def _check(result, rc1, rc2, delay):
    errors = (100 * (result.rc1 / rc1 - 1), 100 * (result.rc2 / rc2 - 1))
    print(f"rc1 {result.rc1:.4f} ({errors[0]:+.2f} %), rc2 {result.rc2:.4f} ({errors[1]:+.2f} %), "
          f"delay {result.delay:.4f} T against {delay:.4f}, codes {result.trim1} {result.trim2}, "
          f"{result.seconds:.1f} s")
    assert abs(errors[0]) <= 2.0
    assert abs(errors[1]) <= 2.0
    assert result.trim1 in _allowed_codes(rc1, 0)
    assert result.trim2 in _allowed_codes(rc2, 1)
    for integrator, (rc, code) in enumerate(((rc1, result.trim1), (rc2, result.trim2))):
        trimmed = rc * trim.capacitor_scale(code, integrator)
        assert abs(trimmed - 1.0) <= 0.04


# Known answers

@pytest.mark.parametrize("rc1, rc2, delay, offset, seed", [
    (0.80, 1.22, TYPICAL + LATE, 0.015, 11),
    (1.22, 0.80, TYPICAL + LATE, -0.015, 12),
    (1.00, 1.00, TYPICAL + LATE, 0.02, 13),
    (1.00, 1.00, TYPICAL + LATE + DUTY, -0.02, 14),
    (1.22, 0.80, TYPICAL + LATE + DUTY, 0.01, 15),
])
def test_known_loop_gives_the_right_codes(rc1, rc2, delay, offset, seed):
    stimulus, captures = simulate_captures(rc1, rc2, delay, seed, offset=offset)
    _check(trim.estimate(stimulus, captures), rc1, rc2, delay)


@pytest.mark.parametrize("rc1, rc2, delay, gain_db, lag_s, seed", [
    (1.00, 1.00, DAC + LATE, 60.0, loop.INTEGRATOR_LAG, 16),
    (0.80, 1.22, DAC + LATE + DUTY, 70.0, 3.9e-9, 17),
    (1.22, 0.80, DAC + LATE, 65.0, 5.5e-9, 18),
])
def test_loop_with_opamp_poles_gives_the_right_codes(rc1, rc2, delay, gain_db, lag_s, seed):
    stimulus, captures = simulate_captures(rc1, rc2, delay, seed, offset=0.015, opamp_gain_db=gain_db, lag_s=lag_s)
    result = trim.estimate(stimulus, captures)
    print(f"op-amps {result.opamp_gain_db:.1f} dB and {result.lag_s * 1e9:.2f} ns against {gain_db} dB "
          f"and {lag_s * 1e9:.2f} ns")
    _check(result, rc1, rc2, delay)


def test_systemverilog_model_gives_the_right_codes(tmp_path):
    stimulus, captures = model_captures(1.0, 1.0, DAC, 41, tmp_path)
    result = trim.estimate(stimulus, captures)
    print(f"op-amps {result.opamp_gain_db:.1f} dB and {result.lag_s * 1e9:.2f} ns")
    _check(result, 1.0, 1.0, DAC)


def test_command_line_on_files(tmp_path, capsys):
    rc1, rc2, delay = 1.22, 1.22, TYPICAL + LATE
    stimulus, captures = simulate_captures(rc1, rc2, delay, 21, offset=0.01)
    paths = [tmp_path / "a.txt", tmp_path / "b.txt"]
    for path, capture in zip(paths, captures):
        trim.write_capture(path, capture.codes, capture.bits)
    trim.write_stimulus(tmp_path / "stimulus.txt", stimulus.dc, stimulus.amplitude, stimulus.frequency_hz,
                        stimulus.phase_rad, stimulus.period_s)

    assert trim.main([str(tmp_path / "stimulus.txt"), *map(str, paths)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(printed)
    assert int(printed["trim1"]) in _allowed_codes(rc1, 0)
    assert int(printed["trim2"]) in _allowed_codes(rc2, 1)
    assert float(printed["rc1"]) == pytest.approx(rc1, rel=0.02)
    assert float(printed["rc2"]) == pytest.approx(rc2, rel=0.02)
    assert float(printed["delay"]) == pytest.approx(delay, abs=0.02)


def test_pick_codes():
    assert trim.pick_codes(1.0, 1.0) == (16, 16)
    assert trim.pick_codes(1.22, 0.79) == (7, 30)
    assert trim.pick_codes(0.5, 2.0) == (31, 0)


# Captures that must be refused

def test_inverted_bits_are_refused():
    stimulus, captures = simulate_captures(1.0, 1.0, TYPICAL, 31, offset=0.01)
    inverted = [trim.Capture(capture.codes, -capture.bits, "inverted") for capture in captures]
    with pytest.raises(trim.TrimError) as error:
        trim.estimate(stimulus, inverted)
    print(error.value)


def test_unstable_loop_is_refused():
    # Integrators twice as fast as nominal with a late DAC let the loop run away
    stimulus, captures = simulate_captures(0.5, 0.5, 0.7, 32, bits=trim.MIN_BITS)
    with pytest.raises(trim.TrimError, match="run of"):
        trim.estimate(stimulus, captures)


def test_swapped_captures_are_refused():
    stimulus, captures = simulate_captures(1.0, 1.0, TYPICAL, 33, offset=-0.01)
    swapped = [trim.Capture(captures[0].codes, captures[1].bits), trim.Capture(captures[1].codes, captures[0].bits)]
    with pytest.raises(trim.TrimError) as error:
        trim.estimate(stimulus, swapped)
    print(error.value)


@pytest.fixture
def files(tmp_path):
    """A stimulus and two captures of the shortest accepted length in files, for refusals that need no fit."""
    stimulus, captures = simulate_captures(1.0, 1.0, TYPICAL, 41, bits=trim.MIN_BITS)
    trim.write_stimulus(tmp_path / "stimulus.txt", stimulus.dc, stimulus.amplitude, stimulus.frequency_hz,
                        stimulus.phase_rad)
    for name, capture in zip("ab", captures):
        trim.write_capture(tmp_path / f"{name}.txt", capture.codes, capture.bits)
    return tmp_path


def _refuse(path, match):
    with pytest.raises(trim.TrimError, match=match) as error:
        trim.read_capture(path)
    print(error.value)


def test_capture_round_trip(files):
    capture = trim.read_capture(files / "a.txt")
    assert capture.codes == trim.CAPTURE_A_CODES
    assert len(capture.bits) == trim.MIN_BITS
    assert set(np.unique(capture.bits)) == {-1.0, 1.0}
    stimulus = trim.read_stimulus(files / "stimulus.txt")
    assert stimulus.frequency_hz == 100e3


def test_missing_files_are_refused(files):
    with pytest.raises(trim.TrimError, match="can't read"):
        trim.read_capture(files / "none.txt")
    with pytest.raises(trim.TrimError, match="can't read"):
        trim.read_stimulus(files / "none.txt")
    assert trim.main([str(files / "stimulus.txt"), str(files / "a.txt"), str(files / "none.txt")]) == 1


def test_truncated_capture_is_refused(files):
    lines = (files / "a.txt").read_text().splitlines()
    (files / "short.txt").write_text("\n".join(lines[: trim.MIN_BITS // 2]) + "\n")
    _refuse(files / "short.txt", "fewer than")


def test_long_capture_is_refused(files):
    bits = np.resize(trim.read_capture(files / "a.txt").bits, trim.MAX_BITS + 1)
    trim.write_capture(files / "long.txt", trim.CAPTURE_A_CODES, bits)
    _refuse(files / "long.txt", "more than")


@pytest.mark.parametrize("header", ["", "# codes 16", "# code 16 16", "codes 16 16", "# codes 16 40"])
def test_bad_header_is_refused(files, header):
    lines = (files / "a.txt").read_text().splitlines()
    (files / "bad.txt").write_text("\n".join([header] + lines[1:]) + "\n")
    _refuse(files / "bad.txt", "codes")


@pytest.mark.parametrize("word", ["2", "x", "", "0 1", "-1"])
def test_garbled_bit_is_refused(files, word):
    lines = (files / "a.txt").read_text().splitlines()
    lines[1000] = word
    (files / "bad.txt").write_text("\n".join(lines) + "\n")
    _refuse(files / "bad.txt", "not a bit")


def test_same_codes_are_refused(files):
    capture = trim.read_capture(files / "a.txt")
    with pytest.raises(trim.TrimError, match="TRIM1"):
        trim.estimate(files / "stimulus.txt", [capture, capture])


@pytest.mark.parametrize("text, match", [
    ("dc = 0\namplitude = 0.25\nfrequency_hz = 100e3\nphase_rad = 0\n", "lacks period_s"),
    ("dc = 0\namplitude = 0.25\nfrequency_hz = 100e3\nphase_rad = zero\nperiod_s = 62.5e-9\n", "not a number"),
    ("dc = 0\namplitude = 0.25\nfrequency_hz = 100e3\nphase_rad = 0\nperiod_s = 62.5e-9\ngain = 1\n", "unknown"),
    ("dc = 0\namplitude = 0.5\nfrequency_hz = 100e3\nphase_rad = 0\nperiod_s = 62.5e-9\n", "0.2 to 0.25"),
    ("dc = 0.1\namplitude = 0.0\nfrequency_hz = 0\nphase_rad = 0\nperiod_s = 62.5e-9\n", "0.2 to 0.25"),
    ("dc = 0\namplitude = 0.25\nfrequency_hz = 10e3\nphase_rad = 0\nperiod_s = 62.5e-9\n", "Hz"),
    ("dc = 0\namplitude = 0.25\nfrequency_hz = 100e3\nphase_rad = 0\nperiod_s = 50e-9\n", "period"),
])
def test_bad_stimulus_is_refused(tmp_path, text, match):
    (tmp_path / "stimulus.txt").write_text(text)
    with pytest.raises(trim.TrimError, match=match) as error:
        trim.read_stimulus(tmp_path / "stimulus.txt")
    print(error.value)
