"""Error statistics of the trim fit."""

import os

# Hold BLAS to one thread in every fitting process, which must be set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import functools  # noqa: E402
import math  # noqa: E402
import multiprocessing  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402

import numpy as np  # noqa: E402

from mudlin import loop, loopsim, trim  # noqa: E402

# Corner-like loops: name, rc1 and rc2 at code 16, delay in periods
CORNERS = (
    ("slow", 1.22, 1.20, 0.66),
    ("typical", 1.00, 1.00, 0.60),
    ("fast", 0.80, 0.82, 0.56),
)

TONE_AMPLITUDE = 0.25
TONE_HZ = 100e3
OFFSET_LIMIT = 0.02
WARMUP = 1024


def simulate_opamps(parameters, inverse_gains, lags, cycles, stimulus, noise):
    """Bits of the loop around single-pole op-amps from the fit's exact one-period maps, decided as loopsim does."""
    sampled = trim.sample_loop(parameters, inverse_gains, lags, stimulus.cycles_per_period)
    angle = 2 * np.pi * stimulus.cycles_per_period * np.arange(cycles) + stimulus.phase_rad
    held = stimulus.dc + np.asarray(noise, dtype=float)[:cycles]
    drive = (np.outer(held, sampled.held) + np.outer(stimulus.amplitude * np.cos(angle), sampled.tone[:, 0])
             + np.outer(stimulus.amplitude * np.sin(angle), sampled.tone[:, 1]))
    output = trim.OUTPUTS.index(trim.X2)
    state = np.zeros(len(trim.OUTPUTS))
    previous = 1.0
    bits = np.empty(cycles)
    for n in range(cycles):
        bit = 1.0 if state[output] - parameters.k0 * previous + parameters.offset > 0 else -1.0
        bits[n] = bit
        state = sampled.state.dot(state) + sampled.old_bit * previous + sampled.new_bit * bit + drive[n]
        previous = bit
    return bits


def simulate_captures(rc1, rc2, delay, seed, bits=trim.MAX_BITS, offset=None, phase=None,
                      noise_in_band=trim.NOISE_IN_BAND, codes=(trim.CAPTURE_A_CODES, trim.CAPTURE_B_CODES),
                      amplitude=TONE_AMPLITUDE, frequency_hz=TONE_HZ, dc=0.0, opamp_gain_db=None,
                      lag_s=loop.INTEGRATOR_LAG):
    """Stimulus and captures of the loop with input noise and a comparator offset.

    rc1 and rc2 are the RC scales at code 16 that each integrator shows at its unity gain. The
    offset and the tone's phase are drawn from the seed unless given. Without an op-amp gain the
    ideal loop of loopsim makes the bits, and with one opamp1 has that gain and a pole of lag_s
    at code 16, and opamp2 and the other codes follow the fit's op-amp ratios.
    Each capture starts after the loop has run for a while, and the tone has the same phase
    at the first bit of both.
    """
    rng = np.random.default_rng(seed)
    if phase is None:
        phase = rng.uniform(0.0, 2 * np.pi)
    if offset is None:
        offset = rng.uniform(-OFFSET_LIMIT, OFFSET_LIMIT)
    stimulus = trim.Stimulus(dc=dc, amplitude=amplitude, frequency_hz=frequency_hz, phase_rad=phase)
    sigma = noise_in_band / loop.FULL_SCALE * math.sqrt(loop.OSR)
    start = trim.Stimulus(dc=dc, amplitude=amplitude, frequency_hz=frequency_hz,
                          phase_rad=phase - 2 * np.pi * stimulus.cycles_per_period * WARMUP)
    captures = []
    for pair in codes:
        noise = rng.normal(0.0, sigma, WARMUP + bits)
        if opamp_gain_db is None:
            scales = [trim.capacitor_scale(code, index) * rc for index, (code, rc) in enumerate(zip(pair, (rc1, rc2)))]
            parameters = trim.design_parameters(rc1=scales[0], rc2=scales[1], delay=delay, offset=offset)
            levels, _, _ = loopsim.simulate(parameters, WARMUP + bits, dc=dc, amplitude=amplitude,
                                            frequency=stimulus.cycles_per_period, phase=start.phase_rad,
                                            noise=noise)
        else:
            inverse_gains, lags = trim.opamps(10 ** (-opamp_gain_db / 20), lag_s / loop.PERIOD,
                                              trim.LAG_RATIO * lag_s / loop.PERIOD, pair)
            ideal = trim.loop_rc(rc1, rc2, pair, inverse_gains, lags)
            parameters = trim.design_parameters(rc1=ideal[0], rc2=ideal[1], delay=delay, offset=offset)
            levels = simulate_opamps(parameters, inverse_gains, lags, WARMUP + bits, start, noise)
        captures.append(trim.Capture(tuple(pair), levels[WARMUP:], f"simulated capture at codes {pair}"))
    return stimulus, captures


def model_captures(rc1, rc2, delay, seed, work, gain_db=65.0, lag_s=loop.INTEGRATOR_LAG, bits=trim.MAX_BITS,
                   offset_v=0.5e-3, noise_in_band=trim.NOISE_IN_BAND, amplitude=TONE_AMPLITUDE,
                   frequency_hz=TONE_HZ):
    """Stimulus and captures of the SystemVerilog loop model with single-pole op-amps.

    rc1 and rc2 are the RC scales at code 16 that each integrator shows at its unity gain. opamp1
    has the DC gain gain_db and a pole of lag_s at code 16, and opamp2 and the other codes follow
    the fit's op-amp ratios. The clock has a 50% duty, so the DAC driver's delay makes up the rest
    of delay. The model runs in work, one folder for each capture.
    """
    from mudlin import model

    rng = np.random.default_rng(seed)
    phase = rng.uniform(0.0, 2 * np.pi)
    stimulus = trim.Stimulus(amplitude=amplitude, frequency_hz=frequency_hz, phase_rad=phase)
    dac_s = (delay - 0.5) * loop.PERIOD
    captures = []
    for pair in (trim.CAPTURE_A_CODES, trim.CAPTURE_B_CODES):
        inverse_gains, lags = trim.opamps(10 ** (-gain_db / 20), lag_s / loop.PERIOD, trim.LAG_RATIO * lag_s / loop.PERIOD,
                                          pair)
        ideal = trim.loop_rc(rc1, rc2, pair, inverse_gains, lags)
        gains = [1 / value for value in inverse_gains]
        gbws = [1 / (2 * math.pi * value * loop.PERIOD) for value in lags]
        nominal = model.ModelParameters.ideal(WARMUP + bits, design_delay=trim.design_delay())
        parameters = model.ModelParameters.ideal(
            WARMUP + bits, design_delay=trim.design_delay(), seed=int(seed) * 100 + pair[0],
            ideal_ugf1_hz=nominal.ideal_ugf1_hz / ideal[0], ideal_ugf2_hz=nominal.ideal_ugf2_hz / ideal[1],
            a0_1=gains[0], a0_2=gains[1], gbw1_hz=gbws[0], gbw2_hz=gbws[1], offset_v=offset_v,
            dac_rise_s=dac_s, dac_fall_s=dac_s, noise_vrms=noise_in_band, amplitude=amplitude,
            frequency_hz=frequency_hz,
            phase_rad=phase - 2 * np.pi * stimulus.cycles_per_period * WARMUP)
        run = model.run(parameters, f"{work}/codes_{pair[0]}_{pair[1]}")
        captures.append(trim.Capture(tuple(pair), run.bits[WARMUP:], f"model capture at codes {pair}"))
    return stimulus, captures


def _run_one(job):
    make_captures, name, rc1, rc2, delay, seed = job
    stimulus, captures = make_captures(rc1, rc2, delay, seed)
    try:
        result = trim.estimate(stimulus, captures)
    except trim.TrimError as error:
        return name, seed, None, str(error)
    return name, seed, result, None


def monte_carlo(make_captures, corners=CORNERS, seeds=range(30), jobs=1, report=print):
    """Fit errors over seeds at each corner.

    make_captures(rc1, rc2, delay, seed) returns a stimulus and two captures. Returns a row a
    corner with the mean, sigma and 3-sigma error of each RC scale in %, the delay error, the
    slowest and mean fit time, and the seeds whose fit was refused.
    """
    work = [(make_captures, name, rc1, rc2, delay, seed) for name, rc1, rc2, delay in corners for seed in seeds]
    truth = {name: (rc1, rc2, delay) for name, rc1, rc2, delay in corners}
    outcomes = {name: [] for name, *_ in corners}
    refused = {name: [] for name, *_ in corners}
    with multiprocessing.Pool(jobs) if jobs > 1 else _Serial() as pool:
        for name, seed, result, error in pool.imap_unordered(_run_one, work):
            if result is None:
                refused[name].append((seed, error))
                report(f"{name} seed {seed}: refused, {error}")
                continue
            rc1, rc2, delay = truth[name]
            errors = (100 * (result.rc1 / rc1 - 1), 100 * (result.rc2 / rc2 - 1), result.delay - delay)
            outcomes[name].append((errors, result.seconds))
            report(f"{name} seed {seed}: rc1 {errors[0]:+.3f} %, rc2 {errors[1]:+.3f} %, "
                   f"delay {errors[2]:+.4f} T, op-amps {result.opamp_gain_db:.1f} dB and {result.lag_s * 1e9:.2f} ns, "
                   f"noise {result.noise_in_band * 1e6:.2f} uVrms, codes {result.trim1} {result.trim2}, "
                   f"{result.seconds:.1f} s")

    rows = []
    for name, *_ in corners:
        errors = np.array([entry[0] for entry in outcomes[name]]).reshape(-1, 3)
        seconds = np.array([entry[1] for entry in outcomes[name]])
        row = {"corner": name, "fits": len(errors), "refused": refused[name]}
        for column, label in enumerate(("rc1", "rc2", "delay")):
            values = errors[:, column]
            mean = float(np.mean(values)) if values.size else math.nan
            sigma = float(np.std(values, ddof=1)) if values.size > 1 else math.nan
            row[f"{label}_mean"] = mean
            row[f"{label}_sigma"] = sigma
            row[f"{label}_3sigma"] = abs(mean) + 3 * sigma
            row[f"{label}_worst"] = float(np.max(np.abs(values))) if values.size else math.nan
        row["seconds_mean"] = float(np.mean(seconds)) if seconds.size else math.nan
        row["seconds_max"] = float(np.max(seconds)) if seconds.size else math.nan
        rows.append(row)
    return rows


class _Serial:
    """Stand-in for a pool that runs the jobs in this process."""

    def __enter__(self):
        return self

    def __exit__(self, *details):
        return False

    def imap_unordered(self, function, work):
        return map(function, work)


def print_table(rows, out=sys.stdout):
    header = ("corner", "fits", "refused", "rc1 mean %", "rc1 sigma %", "rc1 3-sigma %", "rc2 mean %",
              "rc2 sigma %", "rc2 3-sigma %", "delay sigma T", "fit s mean", "fit s max")
    print(" | ".join(header), file=out)
    for row in rows:
        cells = (row["corner"], str(row["fits"]), str(len(row["refused"])),
                 f"{row['rc1_mean']:+.3f}", f"{row['rc1_sigma']:.3f}", f"{row['rc1_3sigma']:.3f}",
                 f"{row['rc2_mean']:+.3f}", f"{row['rc2_sigma']:.3f}", f"{row['rc2_3sigma']:.3f}",
                 f"{row['delay_sigma']:.4f}", f"{row['seconds_mean']:.1f}", f"{row['seconds_max']:.1f}")
        print(" | ".join(cells), file=out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim fit errors over seeds at three corner-like loops")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=1, help="processes, each fitting on one thread")
    parser.add_argument("--bits", type=int, default=trim.MAX_BITS, help="bits a capture")
    parser.add_argument("--opamp-gain-db", type=float, help="op-amp gain, for op-amps with a pole")
    parser.add_argument("--lag-ns", type=float, default=loop.INTEGRATOR_LAG * 1e9,
                        help="integrator lag that each op-amp's pole gives, with --opamp-gain-db")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= 2:
        parser.error("use one or two processes")

    started = time.perf_counter()
    make_captures = functools.partial(simulate_captures, bits=options.bits, opamp_gain_db=options.opamp_gain_db,
                                      lag_s=options.lag_ns * 1e-9)
    opamps = ("ideal loop of loopsim" if options.opamp_gain_db is None
              else f"op-amps of {options.opamp_gain_db} dB lagging {options.lag_ns} ns")
    print(f"captures of {options.bits} bits, {opamps}", flush=True)
    rows = monte_carlo(make_captures, seeds=range(options.seeds), jobs=options.jobs,
                       report=lambda line: print(line, flush=True))
    print_table(rows)
    print(f"wall_s = {time.perf_counter() - started:.0f}")

    # Fail when a fit was refused or an RC scale misses 2% at 3 sigma
    worst = max(max(row["rc1_3sigma"], row["rc2_3sigma"]) for row in rows)
    if any(row["refused"] for row in rows) or not worst <= 2.0:
        print("trim_montecarlo: FAIL", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
