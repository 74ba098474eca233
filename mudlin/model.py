"""Real-number loop model run in Icarus."""

import argparse
import dataclasses
import hashlib
import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mudlin import loop

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "mudlin_model.sv"
TESTBENCH_SOURCE = ROOT / "model" / "mudlin_tb.sv"
DEFAULT_WORK = ROOT / "build" / "model"

INTEGER_FIELDS = ("cycles", "seed", "steps", "step_cycle", "summary_start_cycle")

# Stand-ins for an ideal op-amp, far beyond anything the loop can see
IDEAL_GAIN = 1.0e9
IDEAL_GBW_HZ = 1.0e14
IDEAL_SWING_V = 1.0e6


class ModelError(RuntimeError):
    """The model could not run, or its run can't be trusted."""


@dataclass
class ModelParameters:
    """One model run in SI units.

    ideal_ugf1_hz and ideal_ugf2_hz are each integrator's unity-gain frequency around an ideal
    op-amp, which the op-amp's gain and pole then lower. Swings are each integrator's largest
    differential output.

    A step_cycle above zero moves the DC input from dc to step_dc at that cycle's rising edge,
    so bit step_cycle + 1 is the first to see it. A summary_start_cycle above zero restarts the
    summary's peaks and clip counts at that cycle's rising edge. Both default to zero, and a
    parameter file may leave out all three, which gives the same run as before they existed.
    """

    cycles: int
    seed: int
    period_s: float
    steps: int
    duty: float
    k0: float
    k1_prime: float
    g1: float
    g2: float
    resonator: float
    ideal_ugf1_hz: float
    ideal_ugf2_hz: float
    a0_1: float
    a0_2: float
    gbw1_hz: float
    gbw2_hz: float
    swing1_v: float
    swing2_v: float
    offset_v: float
    decision_s: float
    dac_rise_s: float
    dac_fall_s: float
    dac_level: float
    noise_vrms: float
    dc: float
    amplitude: float
    frequency_hz: float
    phase_rad: float
    step_cycle: int = 0
    step_dc: float = 0.0
    summary_start_cycle: int = 0

    @classmethod
    def ideal(cls, cycles, design_delay=None, **changes):
        """Ideal op-amps, comparator and DAC, coefficients from the design delay.

        The integrators run at their nominal unity-gain frequencies, g1 fs/(2 pi) and
        g2 fs/(2 pi) scaled from loop units to volts.
        """
        if design_delay is None:
            design_delay = loop.effective_delay()
        k0, k1_prime, k2_prime = loop.eld_coefficients(design_delay)
        g2 = k2_prime / loop.G1
        values = dict(
            cycles=cycles, seed=1, period_s=loop.PERIOD, steps=32, duty=0.5,
            k0=k0, k1_prime=k1_prime, g1=loop.G1, g2=g2, resonator=loop.resonator_coefficient(g2),
            ideal_ugf1_hz=loop.G1 / (2 * math.pi * loop.PERIOD) * loop.SCALE1 / loop.FULL_SCALE,
            ideal_ugf2_hz=g2 / (2 * math.pi * loop.PERIOD) * loop.SCALE2 / loop.SCALE1,
            a0_1=IDEAL_GAIN, a0_2=IDEAL_GAIN, gbw1_hz=IDEAL_GBW_HZ, gbw2_hz=IDEAL_GBW_HZ,
            swing1_v=IDEAL_SWING_V, swing2_v=IDEAL_SWING_V,
            offset_v=0.0, decision_s=0.0, dac_rise_s=0.0, dac_fall_s=0.0, dac_level=1.0,
            noise_vrms=0.0, dc=0.0, amplitude=0.0, frequency_hz=0.0, phase_rad=0.0)
        values.update(changes)
        parameters = cls(**values)
        parameters.validate()
        return parameters

    def validate(self):
        """Raise ModelError for a value the model can't run with."""
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ModelError(f"{field.name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ModelError(f"{field.name} = {value} is not finite")
            if field.name in INTEGER_FIELDS and value != int(value):
                raise ModelError(f"{field.name} = {value} is not a whole number")
        checks = [
            (self.cycles >= 1, "cycles must be 1 or more"),
            (self.steps >= 32, "steps must be 32 or more a period"),
            (0.45 <= self.duty <= 0.55, "duty must lie in 0.45 to 0.55"),
            (self.period_s > 0, "period_s must be positive"),
            (min(self.ideal_ugf1_hz, self.ideal_ugf2_hz) > 0, "unity-gain frequencies must be positive"),
            (min(self.a0_1, self.a0_2) > 0, "op-amp DC gains must be positive"),
            (min(self.gbw1_hz, self.gbw2_hz) > 0, "op-amp GBWs must be positive"),
            (min(self.swing1_v, self.swing2_v) > 0, "swings must be positive"),
            (min(self.g1, self.g2) > 0, "g1 and g2 must be positive"),
            (self.dac_level > 0, "dac_level must be positive"),
            (self.noise_vrms >= 0, "noise_vrms must not be negative"),
            (0 <= self.decision_s < self.period_s, "decision_s must lie within one period"),
            (0 <= self.dac_rise_s < self.period_s / 2 and 0 <= self.dac_fall_s < self.period_s / 2,
             "DAC delays must lie in 0 to half a period"),
            (0 <= self.step_cycle < self.cycles, "step_cycle must lie in 0 to cycles - 1"),
            (0 <= self.summary_start_cycle < self.cycles, "summary_start_cycle must lie in 0 to cycles - 1"),
        ]
        for passed, message in checks:
            if not passed:
                raise ModelError(message)

    def write(self, path):
        """Write name = value lines, whole numbers without a decimal point."""
        self.validate()
        lines = []
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            text = str(int(value)) if field.name in INTEGER_FIELDS else repr(float(value))
            lines.append(f"{field.name} = {text}\n")
        Path(path).write_text("".join(lines))

    @classmethod
    def read(cls, path):
        """Read name = value lines; blank lines and lines starting with # are skipped.

        A field with a default may be left out.
        """
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ModelError(f"can't read the parameter file {path}: {error.strerror}") from error
        names = [field.name for field in dataclasses.fields(cls)]
        required = [field.name for field in dataclasses.fields(cls) if field.default is dataclasses.MISSING]
        values = {}
        for number, line in enumerate(text.splitlines(), start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or words[1] != "=":
                raise ModelError(f"{path} line {number} does not read 'name = value': {line.strip()}")
            name, word = words[0], words[2]
            if name not in names:
                raise ModelError(f"{path} line {number}: unknown parameter {name}")
            if name in values:
                raise ModelError(f"{path} line {number}: {name} is given twice")
            try:
                value = float(word)
            except ValueError:
                raise ModelError(f"{path} line {number}: {name} = {word} is not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{path} line {number}: {name} = {word} is not finite")
            if name in INTEGER_FIELDS:
                if value != int(value):
                    raise ModelError(f"{path} line {number}: {name} = {word} is not a whole number")
                value = int(value)
            values[name] = value
        missing = [name for name in required if name not in values]
        if missing:
            raise ModelError(f"{path} has no value for {', '.join(missing)}")
        parameters = cls(**values)
        parameters.validate()
        return parameters


@dataclass
class ModelRun:
    """Bits as +1 and -1, and the summary's name = value pairs."""

    bits: np.ndarray
    summary: dict


def compile_model(work, model_source=MODEL_SOURCE, testbench_source=TESTBENCH_SOURCE):
    """Compile into work once for each content of the sources, and return the image."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [Path(model_source), Path(testbench_source)]
    digest = hashlib.sha256()
    for source in sources:
        try:
            digest.update(source.read_bytes())
        except OSError as error:
            raise ModelError(f"can't read {source}: {error.strerror}") from error
    image = work / f"mudlin_{digest.hexdigest()[:16]}.vvp"
    if image.exists():
        return image

    # Compile to a side name first so that a failed run leaves no image
    partial = image.with_suffix(".partial")
    command = ["iverilog", "-g2012", "-o", str(partial)] + [str(source) for source in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"can't run iverilog: {error.strerror}") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    partial.rename(image)
    return image


def _read_bits(path, cycles):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read the bits {path}: {error.strerror}") from error
    if len(lines) != cycles:
        raise ModelError(f"{path} holds {len(lines)} bits, the run had {cycles} cycles")
    bad = [number for number, line in enumerate(lines, start=1) if line not in ("0", "1")]
    if bad:
        raise ModelError(f"{path} line {bad[0]} is {lines[bad[0] - 1]!r}, neither 0 nor 1")
    return np.array([1.0 if line == "1" else -1.0 for line in lines])


def _read_summary(path):
    summary = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read the summary {path}: {error.strerror}") from error
    for line in lines:
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise ModelError(f"{path} has a line that is not 'name = value': {line}")
        try:
            summary[words[0]] = float(words[2])
        except ValueError:
            raise ModelError(f"{path}: {words[0]} = {words[2]} is not a number") from None
    if not summary:
        raise ModelError(f"{path} is empty")
    return summary


def run_file(parameter_path, work, cycles, bits_path=None, summary_path=None,
             model_source=MODEL_SOURCE, timeout=600):
    """Run the compiled model on a parameter file as it stands, without checking it first."""
    work = Path(work)
    image = compile_model(work, model_source)
    bits_path = Path(bits_path) if bits_path else work / "bits.txt"
    summary_path = Path(summary_path) if summary_path else work / "summary.txt"

    # Clear old outputs so that a run that writes nothing can't pass on them
    for stale in (bits_path, summary_path):
        stale.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={parameter_path}",
               f"+bits={bits_path}", f"+summary={summary_path}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp did not finish within {timeout} s") from None
    except OSError as error:
        raise ModelError(f"can't run vvp: {error.strerror}") from error
    if result.returncode != 0:
        raise ModelError(f"vvp failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return ModelRun(_read_bits(bits_path, cycles), _read_summary(summary_path))


def run(parameters, work, bits_path=None, summary_path=None, model_source=MODEL_SOURCE, timeout=600):
    """Check the parameters, write them into work and run the model."""
    parameters.validate()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    parameter_path = work / "parameters.txt"
    parameters.write(parameter_path)
    return run_file(parameter_path, work, parameters.cycles, bits_path, summary_path,
                    model_source, timeout)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the real-number loop model in Icarus")
    parser.add_argument("parameters", help="file of name = value lines")
    parser.add_argument("--bits", required=True, help="output file, one bit (0 or 1) a line")
    parser.add_argument("--summary", help="output file of the peak states and clip counts")
    parser.add_argument("--work", default=str(DEFAULT_WORK), help="folder for the compiled model")
    options = parser.parse_args(arguments)

    try:
        parameters = ModelParameters.read(options.parameters)
        print(f"model: {parameters.cycles} cycles at {parameters.steps} steps a period", flush=True)
        result = run(parameters, options.work, options.bits, options.summary)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Report
    for name, value in result.summary.items():
        print(f"{name} = {value:g}")
    print(f"bit_mean = {result.bits.mean():.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
