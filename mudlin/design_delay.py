"""Design delay of the loop coefficients."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

# Hold BLAS to one thread before numpy loads
# OpenBLAS otherwise spins extra threads on the small matrix products, and two processes took about three cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np
from scipy.linalg import expm

from mudlin import loop, loopsim, spectrum

# Retimer and DAC driver delay per corner, in ns (comparator bench, dac_delay_ns)
DAC_DELAY = {"tt": 0.567, "slow": 0.900, "fast": 0.406}

# Integrator 1 and 2 lags in ns at the longest and the shortest operating point of each corner
# Each lag is the excess phase of the integrator at 4 MHz over 2 pi 4 MHz (integrator bench,
# patched copy, codes 0, 16 and 31 at input common modes 0.5 and 0.7 V).
LAGS = {
    "tt": {"code 0, 0.5 V": (6.74, 4.53), "code 31, 0.7 V": (5.26, 4.29)},
    "slow": {"code 0, 0.5 V": (7.66, 5.76), "code 31, 0.7 V": (1.05, 5.22)},
    "fast": {"code 0, 0.5 V": (6.04, 3.70), "code 31, 0.7 V": (4.66, 3.49)},
}

DUTIES = (0.45, 0.50, 0.55)
TONES = (7e3, 21e3, 42e3, 63e3)
AMPLITUDE = 0.5
RC_SCALES = ((0.98, 0.98), (0.98, 1.02), (1.02, 0.98), (1.02, 1.02))

# Input-referred noise in band, in volts
NOISE = 10e-6
SEEDS = (7, 8)

RECORD = 65536
SETTLE = 1024


@dataclass(frozen=True)
class RealDelay:
    """One corner's loop timing in periods: DAC edge after the rising clock edge and both lags."""

    corner: str
    point: str
    duty: float
    dac: float
    lag1: float
    lag2: float

    @property
    def total(self):
        """Delay of the path through both integrators."""
        return self.duty + self.dac + self.lag1 + self.lag2


def real_delays():
    """Every corner's timing at each duty and at both ends of its lag range."""
    delays = []
    for corner, points in LAGS.items():
        for point, (lag1, lag2) in points.items():
            for duty in DUTIES:
                delays.append(RealDelay(corner, point, duty, DAC_DELAY[corner] * 1e-9 / loop.PERIOD,
                                        lag1 * 1e-9 / loop.PERIOD, lag2 * 1e-9 / loop.PERIOD))
    return delays


def equivalent_loop(design_delay, real, rc1=1.0, rc2=1.0):
    """Ideal loop with the same sampled pulse response as the real one.

    Integrator 2's lag delays the K1' path and both lags delay the K2 path, while the K0 path sees
    the DAC edge alone. Running the ideal loop at the K2 path's delay keeps every sample after the
    first, and raising K0 by K1' lag1 restores the first.
    """
    k0, k1_prime, _ = loop.eld_coefficients(design_delay)
    return loopsim.LoopParameters.designed(design_delay, k0=k0 + k1_prime * real.lag1 / rc2,
                                           delay=real.total, rc1=rc1, rc2=rc2)


def lagged_pulse_response(design_delay, real, cycles):
    """Sampled response to one DAC pulse of a loop whose integrators each carry a first-order lag."""
    k0, k1_prime, k2_prime = loop.eld_coefficients(design_delay)
    g2 = k2_prime / loop.G1
    a = np.zeros((5, 5))
    a[1, 0], a[1, 1] = 1 / real.lag1, -1 / real.lag1
    a[2, 1] = g2
    a[3, 2], a[3, 3] = 1 / real.lag2, -1 / real.lag2
    start = real.duty + real.dac
    edges = [start, start + 1.0]

    # Step through the pulse edges and the samples
    state = np.zeros(5)
    state[4] = 1.0
    now = 0.0
    response = []
    for n in range(1, cycles + 1):
        for edge in [e for e in edges if now < e < n] + [n]:
            drive = 1.0 if edges[0] <= now < edges[1] else 0.0
            a[0, 4], a[2, 4] = loop.G1 * drive, k1_prime * drive
            state = expm(a * (edge - now)) @ state
            now = edge
        direct = k0 if edges[0] <= n < edges[1] else 0.0
        response.append(state[3] + direct)
    return np.array(response)


def pulse_mismatch(design_delay, real, cycles=12):
    """Largest difference between the lagged loop's and the equivalent loop's sampled pulse responses."""
    equivalent = equivalent_loop(design_delay, real)
    ideal = loop.pulse_response(equivalent.k0, equivalent.k1_prime, 1.0, equivalent.delay, cycles)
    return float(np.max(np.abs(lagged_pulse_response(design_delay, real, cycles) - ideal)))


def noise_sigma():
    """Noise per period in full-scale units that puts NOISE in the band."""
    return NOISE / loop.FULL_SCALE * np.sqrt(loop.OSR)


def in_band_noise(samples):
    """In-band rms of a noise sequence in volts, from its spectrum."""
    power = np.abs(np.fft.rfft(samples)) ** 2 * 2 / samples.size ** 2
    edge = spectrum.band_edge_bin(samples.size)
    return float(np.sqrt(np.sum(power[1:edge + 1])) * loop.FULL_SCALE)


def case_sndr(design_delay, real, tone, rc1, rc2, record=RECORD, seed=SEEDS[0]):
    """SNDR of one tone at one timing and one pair of RC scales."""
    tone_bin = spectrum.coherent_bin(tone, record)
    cycles = SETTLE + record
    noise = np.random.default_rng(seed).normal(0.0, noise_sigma(), cycles)
    parameters = equivalent_loop(design_delay, real, rc1, rc2)
    bits, _, _ = loopsim.simulate(parameters, cycles, amplitude=AMPLITUDE, frequency=tone_bin / record,
                                  noise=noise)
    return spectrum.sndr(bits[SETTLE:], tone_bin)


def worst_case(job):
    """Worst SNDR over every timing, tone and RC scale at one design delay and one seed, with its case."""
    design_delay, record, seed = job
    worst = (np.inf, None)
    for real in real_delays():
        for tone in TONES:
            for rc1, rc2 in RC_SCALES:
                value = case_sndr(design_delay, real, tone, rc1, rc2, record, seed)
                if value < worst[0]:
                    worst = (value, (real, tone, rc1, rc2))
    return design_delay, seed, worst


def describe(case):
    real, tone, rc1, rc2 = case
    return (f"{real.corner}, {real.point}, duty {real.duty:.2f}, {tone / 1e3:.0f} kHz, "
            f"rc {rc1:.2f}/{rc2:.2f}")


def print_delays():
    """Print each corner's timing and its equivalent loop at the current design delay, return the worst mismatch."""
    print(f"{'corner':6} {'operating point':16} {'dac':>6} {'lag1':>6} {'lag2':>6}"
          f" {'total at 45/50/55 %':>22} {'pulse error':>12}")
    worst = 0.0
    for corner, points in LAGS.items():
        for point in points:
            rows = [real for real in real_delays() if real.corner == corner and real.point == point]
            totals = "/".join(f"{real.total:.3f}" for real in rows)
            mismatch = max(pulse_mismatch(loop.DESIGN_DELAY, real) for real in rows)
            first = rows[0]
            print(f"{corner:6} {point:16} {first.dac:6.4f} {first.lag1:6.4f} {first.lag2:6.4f}"
                  f" {totals:>22} {mismatch:12.4f}")
            worst = max(worst, mismatch)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Worst-case SNDR of the ideal loop against its design delay")
    parser.add_argument("--first", type=float, default=0.56, help="first design delay, periods")
    parser.add_argument("--last", type=float, default=0.72, help="last design delay, periods")
    parser.add_argument("--step", type=float, default=0.01, help="periods")
    parser.add_argument("--record", type=int, default=RECORD, help="cycles in each SNDR record")
    parser.add_argument("--seeds", type=int, nargs="+", default=SEEDS, help="seeds of the input noise")
    parser.add_argument("--processes", type=int, default=2, choices=(1, 2))
    options = parser.parse_args(arguments)

    # Check the noise level and the equivalent loops
    sample = np.random.default_rng(options.seeds[0]).normal(0.0, noise_sigma(), 1 << 20)
    measured = in_band_noise(sample)
    print(f"noise sigma = {noise_sigma():.4g} FS a period, {measured * 1e6:.2f} uVrms in band")
    if abs(measured / NOISE - 1) > 0.03:
        print(f"design_delay: the noise sequence gives {measured * 1e6:.2f} uVrms, not {NOISE * 1e6:.0f}", file=sys.stderr)
        return 1
    mismatch = print_delays()
    if mismatch > 0.02:
        print(f"design_delay: the equivalent loop misses the lagged one by {mismatch:.4f}", file=sys.stderr)
        return 1

    # Sweep the design delay, with today's typical delay added
    count = int(round((options.last - options.first) / options.step)) + 1
    delays = sorted(set(np.round(options.first + options.step * np.arange(count), 4))
                    | {round(loop.effective_delay(), 4), round(loop.DESIGN_DELAY, 4)})
    cases = len(real_delays()) * len(TONES) * len(RC_SCALES) * len(options.seeds)
    print(f"{len(delays)} design delays, {cases} cases each, {options.record} cycles a record, "
          f"seeds {' '.join(map(str, options.seeds))}")
    print(f"{'design':>7} {'K0':>6} {'K1prime':>8} {'worst SNDR':>11} {'by seed':>14}  worst case")
    results = {}
    jobs = [(tau, options.record, seed) for tau in delays for seed in options.seeds]
    with ProcessPoolExecutor(max_workers=options.processes) as pool:
        for design_delay, seed, worst in pool.map(worst_case, jobs):
            results.setdefault(design_delay, {})[seed] = worst
            if len(results[design_delay]) < len(options.seeds):
                continue

            # Print a design delay once every seed is in
            k0, k1_prime, _ = loop.eld_coefficients(design_delay)
            value, case = min(results[design_delay].values(), key=lambda item: item[0])
            by_seed = "/".join(f"{results[design_delay][seed][0]:.2f}" for seed in options.seeds)
            print(f"{design_delay:7.4f} {k0:6.3f} {k1_prime:8.3f} {value:11.2f} {by_seed:>14}  {describe(case)}",
                  flush=True)
            results[design_delay] = value

    # Pick the best worst case
    best = max(results, key=results.get)
    print(f"best design delay = {best:.4f} T, worst SNDR {results[best]:.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
