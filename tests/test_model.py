"""Real-number loop model against the exact loop."""

import time

import numpy as np
import pytest

from mudlin import loop, loopsim, model, spectrum

SETTLE = 1024
RECORD = 32768
AMPLITUDE = 0.5

# Swapped-sign line of the DAC driver
DAC_LINE = "dac = level ? dac_level : -dac_level;"
SWAPPED_DAC_LINE = "dac = level ? -dac_level : dac_level;"


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def test_dc_mean(work):
    parameters = model.ModelParameters.ideal(4096, dc=0.25)
    result = model.run(parameters, work)
    mean = result.bits[64:].mean()
    print(f"mean of bits 64 to 4095 at +0.25 FS: {mean:.5f}")
    assert mean == pytest.approx(0.25, abs=0.01)


def test_ideal_sqnr_matches_exact_loop(work):
    tone_bin = spectrum.coherent_bin(21e3, RECORD)
    frequency = tone_bin / (RECORD * loop.PERIOD)
    cycles = SETTLE + RECORD

    # Run the model with its DAC edge on the falling edge of a 50% clock
    parameters = model.ModelParameters.ideal(cycles, amplitude=AMPLITUDE, frequency_hz=frequency)
    start = time.monotonic()
    result = model.run(parameters, work)
    print(f"model: {cycles} cycles in {time.monotonic() - start:.1f} s")
    model_sqnr = spectrum.sndr(result.bits[SETTLE:], tone_bin)

    # Run the exact loop at the same delay and with the same coefficients
    exact = loopsim.LoopParameters.designed(loop.effective_delay(), delay=parameters.duty)
    bits, _, _ = loopsim.simulate(exact, cycles, amplitude=AMPLITUDE, frequency=frequency * loop.PERIOD)
    exact_sqnr = spectrum.sndr(bits[SETTLE:], tone_bin)

    print(f"SQNR at {frequency / 1e3:.3f} kHz, -6 dBFS: model {model_sqnr:.2f} dB, exact loop {exact_sqnr:.2f} dB")
    assert model_sqnr == pytest.approx(exact_sqnr, abs=1.0)


def test_input_noise_sets_the_sndr(work):
    tone_bin = spectrum.coherent_bin(21e3, RECORD)
    frequency = tone_bin / (RECORD * loop.PERIOD)
    noise = 1e-3
    parameters = model.ModelParameters.ideal(SETTLE + RECORD, amplitude=AMPLITUDE, frequency_hz=frequency,
                                             noise_vrms=noise, seed=3)
    result = model.run(parameters, work)
    measured = spectrum.sndr(result.bits[SETTLE:], tone_bin)

    # Expect 1 mV rms of in-band noise to set the SNDR, 35 dB above the quantization noise
    expected = 10 * np.log10(AMPLITUDE ** 2 / 2 / (noise / loop.FULL_SCALE) ** 2)
    print(f"SNDR with {noise * 1e3:g} mV rms of input noise: {measured:.2f} dB, expected {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)


def test_dc_mean_with_every_impairment(work):
    # Turn every impairment on at once, at round values
    parameters = model.ModelParameters.ideal(
        4096, dc=0.25, duty=0.47, a0_1=1000.0, a0_2=1000.0, gbw1_hz=50e6, gbw2_hz=50e6,
        swing1_v=1.0, swing2_v=1.0, offset_v=1e-3, decision_s=3e-9, dac_rise_s=0.6e-9,
        dac_fall_s=0.5e-9, noise_vrms=10e-6, seed=5)
    result = model.run(parameters, work)
    mean = result.bits[64:].mean()
    print(f"mean with every impairment: {mean:.5f}, peaks {result.summary['peak_x1_v']:.3f} V "
          f"and {result.summary['peak_x2_v']:.3f} V")
    assert mean == pytest.approx(0.25, abs=0.01)
    assert result.summary["clip_count"] == 0


def test_swapped_dac_sign_runs_away(work, tmp_path):
    source = model.MODEL_SOURCE.read_text()
    assert source.count(DAC_LINE) == 1
    swapped = tmp_path / "mudlin_model.sv"
    swapped.write_text(source.replace(DAC_LINE, SWAPPED_DAC_LINE))

    # Clip both integrators at 1 V so a runaway state sits at its limit
    parameters = model.ModelParameters.ideal(4096, dc=0.25, swing1_v=1.0, swing2_v=1.0)
    model.run(parameters, work)
    with pytest.raises(model.ModelError, match="runs away"):
        model.run(parameters, tmp_path, model_source=swapped)


def test_missing_parameter_file_fails(work, tmp_path):
    absent = tmp_path / "absent.txt"
    with pytest.raises(model.ModelError):
        model.ModelParameters.read(absent)
    with pytest.raises(model.ModelError, match="can't open"):
        model.run_file(absent, work, 256)


def _garble(text, kind):
    lines = text.splitlines(keepends=True)
    if kind == "not a number":
        return "".join("a0_1 = big\n" if line.startswith("a0_1 ") else line for line in lines)
    if kind == "missing name":
        return "".join(line for line in lines if not line.startswith("dac_level "))
    if kind == "unknown name":
        return text + "a0_3 = 1000\n"
    if kind == "no equals sign":
        return "".join("duty 0.5\n" if line.startswith("duty ") else line for line in lines)
    raise ValueError(kind)


@pytest.mark.parametrize("kind", ["not a number", "missing name", "unknown name", "no equals sign"])
def test_garbled_parameter_file_fails(work, tmp_path, kind):
    path = tmp_path / "parameters.txt"
    model.ModelParameters.ideal(256).write(path)
    path.write_text(_garble(path.read_text(), kind))
    with pytest.raises(model.ModelError):
        model.ModelParameters.read(path)

    # Check that the testbench refuses the same file on its own
    with pytest.raises(model.ModelError, match="vvp failed"):
        model.run_file(path, work, 256)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters = model.ModelParameters.ideal(300, dc=-0.125, noise_vrms=9.56e-6, seed=11)
    parameters.write(path)
    assert model.ModelParameters.read(path) == parameters


@pytest.mark.parametrize("field, value", [("a0_1", float("nan")), ("gbw2_hz", float("inf")),
                                          ("steps", 16), ("duty", 0.6), ("seed", 2.5)])
def test_bad_values_are_refused(field, value):
    with pytest.raises(model.ModelError):
        model.ModelParameters.ideal(256, **{field: value})


def test_bits_file_is_checked(work, tmp_path):
    path = tmp_path / "parameters.txt"
    model.ModelParameters.ideal(256).write(path)

    # Expect one bit more than the run makes
    with pytest.raises(model.ModelError, match="holds 256 bits"):
        model.run_file(path, work, 257)
