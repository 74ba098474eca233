"""Integrator trim from two captures."""

import argparse
import functools
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import lapack
from scipy.signal import lfilter, ss2tf

from mudlin import loop, loopsim
from mudlin.integrator import loads, rate_for_unity_gain

# Integrator 2's capacitance changes nearly four times as much as integrator 1's between the
# captures, because delay trades against rc2 and only that change breaks the tie: with codes 16
# and 24 on both, rc2 scattered 0.75% at one sigma against 0.3% with these (Python loop, 12 seeds).
CAPTURE_A_CODES = (16, 8)
CAPTURE_B_CODES = (24, 31)
NOMINAL_CODE = 16
LARGEST_CODE = 31
MAX_BITS = 65536

# Only full captures are taken. With 32,768 bits a pair gives an rc2 error of up to 2.7% at
# 3 sigma on the ideal loop, against 1.8% with 65,536 (loopsim Monte Carlo, 30 seeds a corner).
MIN_BITS = MAX_BITS

# Limits of a believable fit, RC scales at code 16 and delay in periods
RC_RANGE = (0.7, 1.4)
DELAY_RANGE = (0.4, 0.8)

# A working loop at the stimulus below holds one level for at most about 10 bits
LONGEST_RUN = 20

# Stimulus the fit was characterized with: a tone of -14 to -12 dBFS from 80 to 125 kHz
TONE_AMPLITUDE = (0.2, 0.25)
TONE_FREQUENCY = (80e3, 125e3)
STIMULUS_NAMES = ("dc", "amplitude", "frequency_hz", "phase_rad", "period_s")

# Input noise in band, volts. A working loop is explained with far less noise than it has,
# so a fit that needs more than this is refused.
NOISE_IN_BAND = 10e-6
NOISE_LIMIT = NOISE_IN_BAND

# Comparator-input scale of the sign penalty, and the first samples left out because the
# DAC level before the first bit is unknown
SIGN_SCALE = 0.02
SKIPPED = 2

# Search stages: bits used, the grid of the first, and the op-amp gain (65 dB) and lag it assumes
COARSE_BITS = 1024
MIDDLE_BITS = 8192
COARSE_RC = np.arange(0.75, 1.3501, 0.15)
COARSE_DELAY = np.arange(0.45, 0.7501, 0.1)
START_GAIN = 10 ** (65 / 20)
STARTS = 2
FULL_ITERATIONS = 30


class TrimError(ValueError):
    """The captures can't give a trustworthy trim."""


@dataclass
class Stimulus:
    """Input during both captures: dc + amplitude sin(2 pi frequency t + phase), t = 0 at the first bit."""

    dc: float = 0.0
    amplitude: float = 0.25
    frequency_hz: float = 100e3
    phase_rad: float = 0.0
    period_s: float = loop.PERIOD

    @property
    def cycles_per_period(self):
        return self.frequency_hz * self.period_s


@dataclass
class Capture:
    """Bits as +1 and -1, taken with TRIM1 and TRIM2 at codes."""

    codes: tuple
    bits: np.ndarray
    source: str = "capture"


@dataclass
class Estimate:
    """Fitted loop and the codes picked from it.

    rc1 and rc2 are each integrator's target unity-gain frequency over its own at code 16, op-amp
    included. delay, lag and lag2 are in periods, inverse_gain is 1/a0 of opamp1, lag and lag2 are
    the poles of integrator 1's and integrator 2's op-amps at code 16, and offsets holds each
    capture's comparator offset in loop units.
    """

    rc1: float
    rc2: float
    delay: float
    trim1: int
    trim2: int
    inverse_gain: float
    lag: float
    lag2: float
    offsets: tuple
    noise_in_band: float
    seconds: float

    @property
    def opamp_gain_db(self):
        return math.inf if self.inverse_gain <= 0 else -20 * math.log10(self.inverse_gain)

    @property
    def lag_s(self):
        return self.lag * loop.PERIOD

    @property
    def lag2_s(self):
        return self.lag2 * loop.PERIOD


# Fixed part of each integrator's capacitance, in units of its nominal capacitance at code 16
# The bank adds 0.02 a code, but wiring and the op-amp's input add to the fixed part, so the
# unity-gain frequencies at codes 16 and 24 stand 1.1512 to 1.1523 apart on integrator 1 and
# 1.1566 to 1.1569 on integrator 2 (integrator_ugf bench, extracted core, tt, slow and fast),
# not 1.16. The procedure uses these tables, because that ratio alone breaks the tie between
# delay and RC.
CODE_OFFSETS = (0.733, 0.700)


def capacitor_scale(code, integrator):
    """Capacitance of integrator 0 or 1 at a trim code over its capacitance at code 16."""
    offset = CODE_OFFSETS[integrator]
    return (offset + 0.02 * code) / (offset + 0.02 * NOMINAL_CODE)


# Op-amps of the fit, from the integrator_ugf and op-amp benches on the extracted core at tt, slow
# and fast, each pole set so that the integrator shows the measured unity-gain frequency and lag.
# Each pole follows 1 + P/C, because the op-amp's input and wiring capacitance divide its feedback:
# from code 16 to 24 integrator 1's falls by 6.7 to 7.4% and integrator 2's by 1.5 to 2.4%. A fit
# that took one pole at both codes saw that change as RC and put both RC scales 2.4% low.
# opamp2 has 13.4 to 13.7 dB less gain than opamp1, so the fit ties its gain to opamp1's. Integrator
# 2's pole is 0.64 to 0.79 of integrator 1's at code 16, and tied at 0.70 it left rc2 0.6% low at
# slow and 0.9% high at fast, so the fit takes both poles and starts from that ratio.
LAG_PARASITICS = (1.16, 0.16)
LAG_RATIO = 0.70
INVERSE_GAIN_RATIO = 4.75


def lag_scale(code, integrator):
    """Lag of integrator 0 or 1 at a trim code over its lag at code 16."""
    parasitic = LAG_PARASITICS[integrator]
    return (1 + parasitic / capacitor_scale(code, integrator)) / (1 + parasitic)


def opamps(inverse_gain, lag1, lag2, codes):
    """Inverse gains and lags of both integrators at a code pair, from opamp1's gain and both lags at code 16."""
    inverse_gains = (inverse_gain, INVERSE_GAIN_RATIO * inverse_gain)
    lags = (lag1 * lag_scale(codes[0], 0), lag2 * lag_scale(codes[1], 1))
    return inverse_gains, lags


@functools.lru_cache(maxsize=None)
def _integrators():
    """Each integrator's nominal rate in periods and its summing-node load."""
    p = design_parameters()
    rates = (p.g1 * loop.SCALE1 / loop.FULL_SCALE, p.g2 * loop.SCALE2 / loop.SCALE1)
    return tuple(zip(rates, loads(p.g1, p.g2, p.k1_prime, p.resonator)))


def ideal_rc(rc, integrator, inverse_gain, lag):
    """RC scale of the loop equations that gives integrator 0 or 1 with this op-amp the RC scale rc at its unity gain."""
    rate, load = _integrators()[integrator]
    try:
        return rate / rate_for_unity_gain(rate / rc, load, inverse_gain, lag)
    except ValueError:
        raise TrimError(f"the fit reached an op-amp lag of {lag:.3f} T, with which integrator "
                        f"{integrator + 1} can't reach its unity gain") from None


def loop_rc(rc1, rc2, codes, inverse_gains, lags):
    """RC scales of the loop equations at a code pair, from the unity-gain RC scales at code 16."""
    return tuple(ideal_rc(rc * capacitor_scale(code, index), index, inverse_gains[index], lags[index])
                 for index, (rc, code) in enumerate(zip((rc1, rc2), codes)))


def pick_codes(rc1, rc2):
    """Codes that bring each integrator's RC nearest to nominal, from the RC scales at code 16."""
    codes = []
    for integrator, rc in enumerate((rc1, rc2)):
        offset = CODE_OFFSETS[integrator]
        ideal = ((offset + 0.02 * NOMINAL_CODE) / rc - offset) / 0.02
        codes.append(int(min(max(math.floor(ideal + 0.5), 0), LARGEST_CODE)))
    return tuple(codes)


# File formats

def write_capture(path, codes, bits):
    """Capture file: a header with the two codes, then one bit a line as 0 or 1."""
    bits = np.asarray(bits)
    levels = (bits > 0).astype(int)
    text = f"# codes {int(codes[0])} {int(codes[1])}\n" + "".join(f"{bit}\n" for bit in levels)
    Path(path).write_text(text)


def write_stimulus(path, dc=0.0, amplitude=0.25, frequency_hz=100e3, phase_rad=0.0, period_s=loop.PERIOD):
    """Stimulus file of name = value lines, in full-scale units, hertz, radians and seconds."""
    values = dict(dc=dc, amplitude=amplitude, frequency_hz=frequency_hz, phase_rad=phase_rad,
                  period_s=period_s)
    Path(path).write_text("".join(f"{name} = {float(values[name])!r}\n" for name in STIMULUS_NAMES))


def _read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TrimError(f"can't read the {what} {path}: {error.strerror}") from error


def read_stimulus(path):
    """Stimulus from its file, every name given once."""
    values = {}
    for number, line in enumerate(_read_text(path, "stimulus").splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", text)
        if not match:
            raise TrimError(f"{path} line {number} is not 'name = value': {line!r}")
        name, word = match.groups()
        if name not in STIMULUS_NAMES:
            raise TrimError(f"{path} line {number} names an unknown quantity {name!r}")
        if name in values:
            raise TrimError(f"{path} gives {name} twice")
        try:
            values[name] = float(word)
        except ValueError:
            raise TrimError(f"{path} line {number} has a value that is not a number: {word!r}") from None
        if not math.isfinite(values[name]):
            raise TrimError(f"{path} gives {name} as {word}")
    missing = [name for name in STIMULUS_NAMES if name not in values]
    if missing:
        raise TrimError(f"{path} lacks {', '.join(missing)}")
    stimulus = Stimulus(**values)
    check_stimulus(stimulus, str(path))
    return stimulus


def check_stimulus(stimulus, source="stimulus"):
    """Refuse a stimulus outside what the fit was characterized with."""
    if abs(stimulus.period_s / loop.PERIOD - 1.0) > 1e-3:
        raise TrimError(f"{source} has a period of {stimulus.period_s:.4g} s, and the loop is designed "
                        f"for {loop.PERIOD:.4g} s")
    low, high = TONE_AMPLITUDE
    if not low <= stimulus.amplitude <= high:
        raise TrimError(f"{source} has a tone of {stimulus.amplitude:.3f} FS, and the fit needs {low} to {high} FS")
    if abs(stimulus.dc) + stimulus.amplitude > high + 1e-9:
        raise TrimError(f"{source} peaks at {abs(stimulus.dc) + stimulus.amplitude:.3f} FS, above -12 dBFS")
    low, high = TONE_FREQUENCY
    if not low <= stimulus.frequency_hz <= high:
        raise TrimError(f"{source} has a tone at {stimulus.frequency_hz:.4g} Hz, and the fit needs "
                        f"{low:.4g} to {high:.4g} Hz")


def read_capture(path):
    """Capture from its file, refused if garbled, short or long."""
    lines = _read_text(path, "capture").splitlines()
    if not lines:
        raise TrimError(f"{path} is empty")
    header = re.fullmatch(r"#\s*codes\s+(\d+)\s+(\d+)\s*", lines[0])
    if not header:
        raise TrimError(f"{path} does not begin with '# codes TRIM1 TRIM2': {lines[0][:60]!r}")
    codes = tuple(int(word) for word in header.groups())
    words = [line.strip() for line in lines[1:]]
    bad = next((k for k, word in enumerate(words) if word not in ("0", "1")), None)
    if bad is not None:
        raise TrimError(f"{path} line {bad + 2} is not a bit: {lines[bad + 1][:60]!r}")
    bits = np.where(np.array(words) == "1", 1.0, -1.0)
    capture = Capture(codes, bits, str(path))
    check_capture(capture)
    return capture


def check_capture(capture):
    """Refuse a capture at an impossible code, of the wrong length, or from a loop that is not converting."""
    source = capture.source
    if not all(0 <= code <= LARGEST_CODE for code in capture.codes):
        raise TrimError(f"{source} has codes {capture.codes}, outside 0 to {LARGEST_CODE}")
    count = len(capture.bits)
    if count < MIN_BITS:
        raise TrimError(f"{source} holds {count} bits, fewer than the {MIN_BITS} the fit needs")
    if count > MAX_BITS:
        raise TrimError(f"{source} holds {count} bits, more than the {MAX_BITS} a capture may hold")
    changes = np.flatnonzero(np.diff(capture.bits) != 0)
    edges = np.concatenate([[-1], changes, [count - 1]])
    longest = int(np.max(np.diff(edges)))
    if longest > LONGEST_RUN:
        raise TrimError(f"{source} holds a run of {longest} equal bits, so the loop was not converting")


# Sampled loop

def _expm(matrix):
    """Matrix exponential by a Taylor series after scaling, for the small loop matrices."""
    norm = np.abs(matrix).sum(axis=0).max()
    squarings = max(0, math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0
    scaled = matrix / 2.0 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for k in range(1, 13):
        term = term @ scaled / k
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def design_delay():
    """Delay in periods that K0 and K1' were derived for."""
    return getattr(loop, "DESIGN_DELAY", loop.effective_delay())


def design_parameters(**changes):
    """Loop of the design, coefficients at the design delay."""
    return loopsim.LoopParameters.designed(design_delay(), **changes)


# State order of the loop with op-amps: each integrator's output and virtual-ground error,
# the tone's cosine and sine, the held input and the DAC level
X1, V1, X2, V2, COSINE, SINE, HELD, DAC = range(8)
OUTPUTS = [X1, V1, X2, V2]


def system_matrix(parameters, inverse_gains, lags, cycles_per_period):
    """Continuous-time loop around two single-pole op-amps, time in periods.

    Each integrator follows dv/dt = rate (r - load v) - scale dx/dt and dx/dt = (v/scale - x/a0)/lag,
    where v is the virtual-ground error in units of the integrator's input, scale is its output
    scale over its input scale, and lag is the op-amp's 1/(2 pi GBW). inverse_gains and lags hold
    1/a0 and the lag of each integrator. As the lags go to zero this is the loop that loopsim integrates.
    """
    p = parameters
    resonator_weight = p.resonator / p.g1
    dac2_weight = p.k1_prime / p.g2
    load1, load2 = loads(p.g1, p.g2, p.k1_prime, p.resonator)
    integrators = (
        (X1, V1, p.g1 / p.rc1, load1, loop.SCALE1 / loop.FULL_SCALE,
         ((SINE, 1.0), (HELD, 1.0), (DAC, -1.0), (X2, -resonator_weight))),
        (X2, V2, p.g2 / p.rc2, load2, loop.SCALE2 / loop.SCALE1, ((X1, 1.0), (DAC, -dac2_weight))),
    )
    a = np.zeros((8, 8))
    for (output, error, gain, load, scale, inputs), inverse_gain, lag in zip(integrators, inverse_gains, lags):
        rate = gain * scale
        a[output, error] = 1.0 / (scale * lag)
        a[output, output] = -inverse_gain / lag
        for state, weight in inputs:
            a[error, state] += rate * weight
        a[error, error] -= rate * load
        a[error] -= scale * a[output]
    omega = 2 * np.pi * cycles_per_period
    a[COSINE, SINE] = -omega
    a[SINE, COSINE] = omega
    return a


class Sampled:
    """One period of the loop: state update, bit and input terms, and their transfers to x2."""

    def __init__(self, a, delay):
        before = _expm(a * delay)
        after = _expm(a * (1.0 - delay))
        x, tone = OUTPUTS, [COSINE, SINE]
        carry = after[np.ix_(x, x)]
        self.state = carry @ before[np.ix_(x, x)]
        self.old_bit = carry @ before[x, DAC]
        self.new_bit = after[x, DAC]
        self.held = carry @ before[x, HELD] + after[x, HELD]
        self.tone = carry @ before[np.ix_(x, tone)] + after[np.ix_(x, tone)] @ before[np.ix_(tone, tone)]

        # Transfer from each state's drive to x2, and the resonator's part of its denominator
        size = len(x)
        picker = np.zeros((1, size))
        picker[0, x.index(X2)] = 1.0
        numerators = []
        for column in range(size):
            numerator, denominator = ss2tf(self.state, np.eye(size)[:, [column]], picker, np.zeros((1, 1)))
            numerators.append(numerator[0])
        self.numerators = np.array(numerators)
        self.full_denominator = denominator
        roots = np.roots(denominator)
        order = np.argsort(-np.abs(roots))
        self.denominator = np.real(np.poly(roots[order[:2]]))
        self.fast_roots = roots[order[2:]]

    @property
    def noise_gain(self):
        """Low-frequency gain from one period's input noise to the drive of the x2 resonator recursion."""
        gain = np.sum(self.numerators.sum(axis=1) * self.held)
        return abs(float(np.real(gain / np.prod(1.0 - self.fast_roots))))


def sample_loop(parameters, inverse_gains, lags, cycles_per_period):
    """Exact one-period maps of the loop, split at the retimed DAC edge at parameters.delay."""
    return Sampled(system_matrix(parameters, inverse_gains, lags, cycles_per_period), parameters.delay)


def comparator_input(bits, sampled, stimulus, k0):
    """Comparator input at each bit's decision from the bits and the stimulus, the loop starting at rest.

    The DAC level before the first bit is taken as the first bit, so the first two samples are not used.
    """
    count = len(bits)
    previous = np.concatenate([bits[:1], bits[:-1]])
    angle = 2 * np.pi * stimulus.cycles_per_period * np.arange(count) + stimulus.phase_rad
    cosine = stimulus.amplitude * np.cos(angle)
    sine = stimulus.amplitude * np.sin(angle)

    # Drive each state a period, then run the x2 recursion over the record
    recursion = np.zeros(count)
    for row, numerator in enumerate(sampled.numerators):
        drive = (previous * sampled.old_bit[row] + bits * sampled.new_bit[row] + stimulus.dc * sampled.held[row]
                 + cosine * sampled.tone[row, 0] + sine * sampled.tone[row, 1])
        recursion += np.convolve(numerator, drive)[:count]
    x2 = lfilter([1.0], sampled.full_denominator, recursion)
    return x2 - k0 * previous


# Fit of one capture at a given loop

def _inner(a, b):
    # Sum the products without BLAS, whose threads cost far more than the sum on a shared machine
    return float(np.sum(a * b))


class _Drift:
    """Least penalty of one capture at a given loop, over a slow drift of x2 and a comparator offset.

    The drift is the part of x2 that the bits and stimulus can't explain, in practice the input
    noise integrated by the open loop. Its driving term is penalized as white noise of the
    input's level, and each bit whose modelled comparator input has the wrong sign is penalized
    quadratically. Newton steps on the active set converge in a few iterations.
    """

    def __init__(self, bits, noise_sigma):
        self.bits = bits
        self.count = len(bits)
        self.noise_sigma = noise_sigma
        self.mask = np.ones(self.count)
        self.mask[:SKIPPED] = 0.0
        self.coefficients = None
        self.reset()

    def reset(self):
        self.drift = np.zeros(self.count)
        self.offset = 0.0

    def carry(self, denominator):
        """Move the drift to another loop, keeping its driving term and first two values.

        The bits and the stimulus then give nearly the same comparator input as before, so the
        fit starts close to its optimum. Keeping the drift values themselves would not do,
        because the open loop's response at the resonator frequency changes a great deal
        with the loop.
        """
        if self.coefficients is None:
            return
        driving = self._driving(self.drift)
        source = np.empty(self.count)
        source[0] = self.drift[0]
        source[1] = self.drift[1] + denominator[1] * self.drift[0]
        source[2:] = driving
        self.drift = lfilter([1.0], denominator, source)

    def set_loop(self, denominator, gain):
        self.coefficients = denominator[::-1].copy()
        self.weight = 1.0 / (gain * self.noise_sigma) ** 2

    def _setup(self, denominator, gain):
        self.set_loop(denominator, gain)
        c0, c1, c2 = self.coefficients
        n = self.count
        band = np.zeros((3, n))
        band[2, : n - 2] += c0 * c0
        band[2, 1 : n - 1] += c1 * c1
        band[2, 2:] += c2 * c2
        band[1, 1 : n - 1] += c0 * c1
        band[1, 2:] += c1 * c2
        band[0, 2:] += c0 * c2
        self.band = band * self.weight

    def _driving(self, drift):
        c0, c1, c2 = self.coefficients
        return c0 * drift[:-2] + c1 * drift[1:-1] + c2 * drift[2:]

    def cost(self, level, drift=None, offset=None):
        drift = self.drift if drift is None else drift
        offset = self.offset if offset is None else offset
        wrong = np.minimum(self.bits * (level + drift + offset), 0.0) * self.mask
        driving = self._driving(drift)
        return 0.5 * _inner(wrong, wrong) / SIGN_SCALE ** 2 + 0.5 * self.weight * _inner(driving, driving)

    def fit(self, level, denominator, gain, tolerance=1e-3, iterations=60):
        self._setup(denominator, gain)
        sign_weight = 1.0 / SIGN_SCALE ** 2
        cost = self.cost(level)
        for _ in range(iterations):
            margin = self.bits * (level + self.drift + self.offset)
            active = (margin < 0) * self.mask
            wrong = np.minimum(margin, 0.0) * self.mask
            driving = self._driving(self.drift)

            # Gradient
            gradient = sign_weight * self.bits * wrong
            c0, c1, c2 = self.coefficients
            gradient[:-2] += self.weight * c0 * driving
            gradient[1:-1] += self.weight * c1 * driving
            gradient[2:] += self.weight * c2 * driving
            gradient_offset = sign_weight * _inner(self.bits, wrong)

            # Newton step, the offset eliminated through its Schur complement
            hessian = self.band.copy()
            hessian[2] += sign_weight * active + 1e-12 * self.weight
            coupling = sign_weight * active
            _, solved, info = lapack.dpbsv(hessian, np.column_stack([gradient, coupling]), lower=0,
                                           overwrite_ab=1, overwrite_b=1)
            if info != 0:
                raise TrimError("the drift fit met a singular system")
            schur = sign_weight * active.sum() + 1e-12 * sign_weight - _inner(coupling, solved[:, 1])
            step_offset = (gradient_offset - _inner(coupling, solved[:, 0])) / schur
            step = solved[:, 0] - solved[:, 1] * step_offset

            # Backtrack until the penalty falls
            scale = 1.0
            while True:
                trial = self.cost(level, self.drift - scale * step, self.offset - scale * step_offset)
                if trial <= cost or scale < 1e-3:
                    break
                scale *= 0.5
            self.drift = self.drift - scale * step
            self.offset -= scale * step_offset
            gain_in_cost = cost - trial
            cost = trial
            if abs(gain_in_cost) <= tolerance:
                break
        return cost

    def noise_rms(self, gain):
        """Input noise a period that the fitted drift implies, full-scale units."""
        driving = self._driving(self.drift)
        return math.sqrt(np.mean(driving ** 2)) / gain


# Joint fit of both captures

class _Problem:
    """Total penalty of the captures, each cut to length bits, as a function of the loop.

    The loop is rc1, rc2, the delay, opamp1's inverse gain and both integrators' lags at code 16, in periods.
    """

    def __init__(self, stimulus, captures, length, noise_sigma):
        self.base = design_parameters()
        self.stimulus = stimulus
        self.records = []
        for capture in captures:
            bits = np.asarray(capture.bits[:length], dtype=float)
            self.records.append((capture.codes, bits, _Drift(bits, noise_sigma)))

    def _levels(self, theta, codes, bits):
        rc1, rc2, delay, inverse_gain, lag1, lag2 = theta
        inverse_gains, lags = opamps(inverse_gain, lag1, lag2, codes)
        rc = loop_rc(rc1, rc2, codes, inverse_gains, lags)
        parameters = replace(self.base, rc1=rc[0], rc2=rc[1], delay=delay)
        sampled = sample_loop(parameters, inverse_gains, lags, self.stimulus.cycles_per_period)
        return comparator_input(bits, sampled, self.stimulus, self.base.k0), sampled

    def cost(self, theta, fresh=False):
        total = 0.0
        for codes, bits, drift in self.records:
            level, sampled = self._levels(theta, codes, bits)
            if fresh:
                drift.reset()
            else:
                drift.carry(sampled.denominator)
            total += drift.fit(level, sampled.denominator, sampled.noise_gain)
        return total

    def gradient(self, theta, step):
        """Gradient at the last fit's drift and offsets, which the optimum over them leaves exact.

        Central differences with a tiny step (1e-6) are needed, because the cost at a fixed
        drift curves steeply.
        """
        saved = self.save()
        gradient = np.zeros(len(theta))
        for i in range(len(theta)):
            for sign in (1.0, -1.0):
                probe = np.array(theta, dtype=float)
                probe[i] += sign * step
                for codes, bits, drift in self.records:
                    level, sampled = self._levels(probe, codes, bits)
                    drift.carry(sampled.denominator)
                    drift.set_loop(sampled.denominator, sampled.noise_gain)
                    gradient[i] += sign * drift.cost(level) / (2 * step)
                self.restore(saved)
        return gradient

    def save(self):
        return [(drift.drift.copy(), drift.offset, drift.coefficients.copy(), drift.weight)
                for _, _, drift in self.records]

    def restore(self, saved):
        for (drift_values, offset, coefficients, weight), (_, _, drift) in zip(saved, self.records):
            drift.drift = drift_values.copy()
            drift.offset = offset
            drift.coefficients = coefficients.copy()
            drift.weight = weight

    def noise_rms(self, theta):
        values = []
        for codes, bits, drift in self.records:
            _, sampled = self._levels(theta, codes, bits)
            values.append(drift.noise_rms(sampled.noise_gain))
        return values

    def offsets(self):
        return tuple(drift.offset for _, _, drift in self.records)


# Search, in the variables below

GRADIENT_STEP = 1e-6
MAX_STEP = 5.0
HESSIAN_STEP = 0.2

# Lowest op-amp inverse gain and lags the search may reach, the lags at 0.06 ns
FLOORS = np.array([-np.inf, -np.inf, -np.inf, 0.0, 0.1, 0.1])


def _variables(theta):
    rc1, rc2, delay, inverse_gain, lag1, lag2 = theta
    return np.array([100 * math.log(rc1), 100 * math.log(rc2), 100 * delay, 1e4 * inverse_gain, 100 * lag1,
                     100 * lag2])


def _theta(variables):
    return np.array([math.exp(variables[0] / 100), math.exp(variables[1] / 100), variables[2] / 100,
                     variables[3] / 1e4, variables[4] / 100, variables[5] / 100])


def _chain(theta):
    """Change of each loop parameter per unit of its search variable."""
    return np.array([theta[0] / 100, theta[1] / 100, 1 / 100, 1e-4, 1 / 100, 1 / 100])


def _descend(problem, theta, iterations, tolerance):
    """Quasi-Newton descent in percent of each RC, hundredths of a period for the delay and the lag,
    and 1e-4 of inverse gain.

    Starts from a Hessian by differences of the gradient, so that the weak direction along
    which delay trades against rc2 is not taken as converged early. Stops when the predicted
    remaining step is below tolerance in every variable.
    """
    def evaluate(variables):
        point = _theta(variables)
        cost = problem.cost(point)
        gradient = problem.gradient(point, GRADIENT_STEP)
        return cost, gradient * _chain(point)

    variables = _variables(theta)
    problem.cost(theta, fresh=True)
    cost, gradient = evaluate(variables)

    # Hessian from the gradient at a small step along each variable
    saved = problem.save()
    size = len(variables)
    hessian = np.zeros((size, size))
    for i in range(size):
        probe = variables.copy()
        probe[i] += HESSIAN_STEP
        hessian[:, i] = (evaluate(probe)[1] - gradient) / HESSIAN_STEP
        problem.restore(saved)
    values, vectors = np.linalg.eigh((hessian + hessian.T) / 2)
    values = np.maximum(np.abs(values), 1e-3 * np.max(np.abs(values)))
    inverse = vectors @ np.diag(1.0 / values) @ vectors.T
    first = inverse.copy()

    converged = False
    for _ in range(iterations):
        direction = -inverse @ gradient
        # Hold a variable at its floor while the step would push it below
        held = (variables <= FLOORS) & (direction < 0)
        if held.any():
            moving = ~held
            direction = np.zeros(size)
            direction[moving] = -np.linalg.solve(np.linalg.inv(inverse)[np.ix_(moving, moving)], gradient[moving])
        if np.max(np.abs(direction)) < tolerance:
            converged = True
            break
        direction *= min(1.0, MAX_STEP / np.max(np.abs(direction)))

        # Halve the step until the cost falls enough
        scale = 1.0
        while True:
            trial = variables + scale * direction
            trial = np.maximum(trial, FLOORS)
            trial_cost, trial_gradient = evaluate(trial)
            if trial_cost <= cost + 1e-4 * scale * (gradient @ direction) or scale < 0.05:
                break
            scale *= 0.5
        if trial_cost > cost:
            # Go back to the first Hessian when no step helps, and stop if that fails too
            if np.array_equal(inverse, first):
                converged = True
                break
            inverse = first.copy()
            continue

        # Update the inverse Hessian when the curvature is positive
        step = trial - variables
        change = trial_gradient - gradient
        if step @ change > 0:
            rho = 1.0 / (step @ change)
            left = np.eye(size) - rho * np.outer(step, change)
            inverse = left @ inverse @ left.T + rho * np.outer(step, step)
        variables, cost, gradient = trial, trial_cost, trial_gradient

    # Refit at the accepted point, whose offsets and noise are read next
    best = _theta(variables)
    problem.cost(best)
    return best, cost, converged


def _coarse_starts(stimulus, captures, noise_sigma, count):
    """Best points of a coarse grid on the first bits, each fitted from rest."""
    problem = _Problem(stimulus, captures, COARSE_BITS, noise_sigma)
    opamp = (1.0 / START_GAIN, loop.INTEGRATOR_LAG / loop.PERIOD, LAG_RATIO * loop.INTEGRATOR_LAG / loop.PERIOD)
    grid = [(rc1, rc2, delay, *opamp) for rc1 in COARSE_RC for rc2 in COARSE_RC for delay in COARSE_DELAY]
    costs = np.array([problem.cost(point, fresh=True) for point in grid])
    order = np.argsort(costs)
    return [np.array(grid[k]) for k in order[:count]], costs[order[:count]]


def _check_range(theta, margin):
    """Refuse RC scales or a delay outside the believable loop, widened by margin (relative)."""
    rc1, rc2, delay = theta[:3]
    low, high = RC_RANGE[0] * (1 - margin), RC_RANGE[1] * (1 + margin)
    if not (low <= rc1 <= high and low <= rc2 <= high):
        raise TrimError(f"the fit gives RC scales of {rc1:.3f} and {rc2:.3f}, outside {RC_RANGE[0]} to {RC_RANGE[1]}")
    low, high = DELAY_RANGE[0] * (1 - margin), DELAY_RANGE[1] * (1 + margin)
    if not low <= delay <= high:
        raise TrimError(f"the fit gives a loop delay of {delay:.3f} T, outside {DELAY_RANGE[0]} to {DELAY_RANGE[1]} T")


def estimate(stimulus, captures, noise_in_band=NOISE_IN_BAND):
    """Both RC scales at code 16, the loop delay and the op-amps from two captures, and the codes they call for.

    stimulus is a Stimulus or its file, captures two Captures or their files, at codes that differ
    on both integrators.
    """
    started = time.perf_counter()
    if not isinstance(stimulus, Stimulus):
        stimulus = read_stimulus(stimulus)
    check_stimulus(stimulus)
    captures = [capture if isinstance(capture, Capture) else read_capture(capture) for capture in captures]
    if len(captures) != 2:
        raise TrimError(f"the fit takes two captures, got {len(captures)}")
    for capture in captures:
        check_capture(capture)
    for integrator in range(2):
        if captures[0].codes[integrator] == captures[1].codes[integrator]:
            raise TrimError(f"both captures have TRIM{integrator + 1} at {captures[0].codes[integrator]}, "
                            "so the delay can't be told from the RC")
    sigma = noise_in_band / loop.FULL_SCALE * math.sqrt(loop.OSR)

    # Coarse grid on the first bits, then descents on more bits
    starts, _ = _coarse_starts(stimulus, captures, sigma, STARTS)
    middle = _Problem(stimulus, captures, MIDDLE_BITS, sigma)
    candidates = [_descend(middle, start, 30, 0.1) for start in starts]
    theta = min(candidates, key=lambda candidate: candidate[1])[0]

    # Stop early when even the shorter fit lies far outside the believable loop
    _check_range(theta, 0.1)
    full = _Problem(stimulus, captures, MAX_BITS, sigma)
    theta, _, converged = _descend(full, theta, FULL_ITERATIONS, 0.01)
    rc1, rc2, delay, inverse_gain, lag1, lag2 = (float(value) for value in theta)

    # Refuse a fit that wanders, one outside the believable loop, or one that needs more noise than the loop has
    if not converged:
        raise TrimError(f"the fit did not settle within {FULL_ITERATIONS} steps")
    _check_range(theta, 0.0)
    noise = max(full.noise_rms(theta)) * loop.FULL_SCALE / math.sqrt(loop.OSR)
    if noise > NOISE_LIMIT:
        raise TrimError(f"the fit needs {noise * 1e6:.1f} uVrms of input noise in band to explain the bits, "
                        f"more than the {NOISE_LIMIT * 1e6:.0f} uVrms limit")
    trim1, trim2 = pick_codes(rc1, rc2)
    return Estimate(rc1, rc2, delay, trim1, trim2, inverse_gain, lag1, lag2, full.offsets(), noise,
                    time.perf_counter() - started)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Integrator trim codes from two captures")
    parser.add_argument("stimulus")
    parser.add_argument("capture_a")
    parser.add_argument("capture_b")
    options = parser.parse_args(arguments)
    try:
        result = estimate(options.stimulus, [options.capture_a, options.capture_b])
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim1 = {result.trim1}")
    print(f"trim2 = {result.trim2}")
    print(f"rc1 = {result.rc1:.5f}")
    print(f"rc2 = {result.rc2:.5f}")
    print(f"delay = {result.delay:.5f}")
    print(f"opamp_gain_db = {result.opamp_gain_db:.1f}")
    print(f"opamp1_pole_ns = {result.lag_s * 1e9:.2f}")
    print(f"opamp2_pole_ns = {result.lag2_s * 1e9:.2f}")
    print(f"noise_uvrms = {result.noise_in_band * 1e6:.2f}")
    print(f"fit_s = {result.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
