"""Model parameters of one corner from block simulations."""

import dataclasses
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from mudlin import blocks, integrator, loop
from mudlin.model import ModelParameters

# Comparator input pair, each side two 2 um by 0.3 um halves
# Its offset is not simulated by a block bench, so the model takes three sigma of the pair's
# threshold mismatch from the PDK's figure for the lv NMOS, 3.9 mV um over the root of the area.
NMOS_MISMATCH_MV_UM = 3.9
COMPARATOR_PAIR_AREA_UM2 = 2 * 2.0 * 0.3

# Block simulations and model runs started at once by one command bench, each a single thread
# The benches that use this end the sign-off run, when most of the machine is free.
WORKERS = 3


def comparator_offset_v():
    """Three sigma of the comparator's input offset, referred to integrator 2's output."""
    values = loop.component_values(design_delay())
    summer_gain = values["r_k0"] / (values["r_k0"] + values["r_summer"])
    sigma = math.sqrt(2) * NMOS_MISMATCH_MV_UM / math.sqrt(COMPARATOR_PAIR_AREA_UM2) * 1e-3
    return 3 * sigma / summer_gain


def design_delay():
    """Delay in periods at which K0 and K1' are derived."""
    return getattr(loop, "DESIGN_DELAY", loop.effective_delay())


@dataclass
class BlockFigures:
    """What the block benches printed at one corner."""

    gain1_db: float
    gbw1_hz: float
    gain2_db: float
    gbw2_hz: float
    decision_s: float
    dac_delay_s: float
    noise_vrms: float
    swing1_v: float
    swing2_v: float

    def write(self, path):
        lines = [f"{field.name} = {getattr(self, field.name)!r}\n" for field in dataclasses.fields(self)]
        Path(path).write_text("".join(lines))


class Corner:
    """Block simulations of one corner, run through the signoff header and netlist."""

    def __init__(self, header, netlist, folder):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.ugf_cache = {}

    def _run(self, bench, name=None, parameters=None):
        deck = blocks.compose(blocks.BENCHES / f"{bench}.sp", self.header, self.netlist, parameters)
        return blocks.run(deck, self.folder / "blocks", name or bench)

    def figures(self, code_pairs=()):
        """Run the op-amp, comparator, noise and swing benches, and the integrators at code_pairs."""
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {bench: pool.submit(self._run, bench) for bench in ("opamp1", "opamp2", "comparator", "noise", "swing")}
            integrators = [pool.submit(self.integrators, *codes) for codes in code_pairs]
            opamp1, opamp2, comparator, noise, swing = (jobs[bench].result() for bench in jobs)
            for job in integrators:
                job.result()
        gain1, gbw1 = blocks.need(opamp1, ["gain_db", "gbw_mhz"], "opamp1")
        gain2, gbw2 = blocks.need(opamp2, ["gain_db", "gbw_mhz"], "opamp2")
        decision, dac_delay = blocks.need(comparator, ["decision_ns", "dac_delay_ns"], "comparator")
        (noise_uvrms,) = blocks.need(noise, ["vin_uvrms"], "noise")
        swing1, swing2 = blocks.need(swing, ["swing1_v", "swing2_v"], "swing")
        result = BlockFigures(
            gain1_db=gain1, gbw1_hz=gbw1 * 1e6, gain2_db=gain2, gbw2_hz=gbw2 * 1e6,
            decision_s=decision * 1e-9, dac_delay_s=dac_delay * 1e-9, noise_vrms=noise_uvrms * 1e-6,
            swing1_v=swing1, swing2_v=swing2)
        result.write(self.folder / "blocks.txt")
        return result

    def integrators(self, code1, code2):
        """Unity-gain frequencies (Hz) and lags (s) of both integrators at one code on each."""
        key = (int(code1), int(code2))
        if key not in self.ugf_cache:
            figures = self._run("integrator_ugf", f"integrator_ugf_{key[0]}_{key[1]}",
                                {"code1": key[0], "code2": key[1]})
            ugf1, ugf2, lag1, lag2 = blocks.need(figures, ["ugf1_hz", "ugf2_hz", "lag1_ns", "lag2_ns"],
                                                 "integrator_ugf")
            if min(lag1, lag2) <= 0:
                raise blocks.BlockError(f"integrator lags of {lag1} and {lag2} ns are not delays")
            self.ugf_cache[key] = (ugf1, ugf2, lag1 * 1e-9, lag2 * 1e-9)
        return self.ugf_cache[key]


def model_parameters(figures, integrators, cycles, seed, duty=0.5, dc=0.0, amplitude=0.0, frequency_hz=0.0,
                     phase_rad=0.0, noise=True):
    """ModelParameters from a corner's block figures and its integrators' frequencies and lags.

    Each integrator's ideal unity-gain frequency and its op-amp's pole are set so that the model's
    integrator has the unity-gain frequency and the lag at 4 MHz measured on the transistors. The
    extracted integrators lag 10 to 25% more than the op-amp bench's GBW alone would make them, so
    the pole is not that GBW. The DC gain is the op-amp bench's, the worse of the two
    input common modes.
    """
    ugf1, ugf2, lag1, lag2 = integrators
    k0, k1_prime, k2_prime = loop.eld_coefficients(design_delay())
    g2 = k2_prime / loop.G1
    gains = (10 ** (figures.gain1_db / 20), 10 ** (figures.gain2_db / 20))
    loads = integrator.design_loads(design_delay())
    ideal1, gbw1 = integrator.from_measured(ugf1, lag1, loads[0], gains[0])
    ideal2, gbw2 = integrator.from_measured(ugf2, lag2, loads[1], gains[1])
    parameters = ModelParameters(
        cycles=int(cycles), seed=int(seed), period_s=loop.PERIOD, steps=32, duty=duty,
        k0=k0, k1_prime=k1_prime, g1=loop.G1, g2=g2, resonator=loop.resonator_coefficient(g2),
        ideal_ugf1_hz=ideal1, ideal_ugf2_hz=ideal2, a0_1=gains[0], a0_2=gains[1], gbw1_hz=gbw1, gbw2_hz=gbw2,
        swing1_v=figures.swing1_v, swing2_v=figures.swing2_v,
        offset_v=comparator_offset_v(), decision_s=figures.decision_s,
        dac_rise_s=figures.dac_delay_s, dac_fall_s=figures.dac_delay_s, dac_level=1.0,
        noise_vrms=figures.noise_vrms if noise else 0.0,
        dc=dc, amplitude=amplitude, frequency_hz=frequency_hz, phase_rad=phase_rad)
    parameters.validate()
    return parameters


def target_ugf():
    """Unity-gain frequencies of both integrators at nominal RC, g fs/(2 pi) in volts."""
    g2 = loop.eld_coefficients(design_delay())[2] / loop.G1
    ugf1 = loop.G1 / (2 * math.pi * loop.PERIOD) * loop.SCALE1 / loop.FULL_SCALE
    ugf2 = g2 / (2 * math.pi * loop.PERIOD) * loop.SCALE2 / loop.SCALE1
    return ugf1, ugf2


# Cycles run before a record starts, so that the start-up is not in it
SETTLE_CYCLES = 1024


def model_record(runs, figures, codes, cycles, seed, folder, duty=0.5, dc=0.0, amplitude=0.0,
                 frequency_hz=0.0, phase_rad=0.0):
    """Bits of a model run at the given codes, phase_rad at the record's first bit."""
    from mudlin.model import run_file

    settle_phase = 2 * math.pi * frequency_hz * SETTLE_CYCLES * loop.PERIOD
    parameters = model_parameters(figures, runs.integrators(*codes), cycles + SETTLE_CYCLES, seed, duty=duty,
                                  dc=dc, amplitude=amplitude, frequency_hz=frequency_hz,
                                  phase_rad=phase_rad - settle_phase)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters.write(folder / "parameters.txt")
    result = run_file(folder / "parameters.txt", folder / "work", parameters.cycles, folder / "bits.txt",
                      folder / "summary.txt")
    return result.bits[SETTLE_CYCLES:], result.summary


def trim_from_model(runs, figures, folder, seeds=(1, 2), phase_rad=0.0):
    """Two model captures at the trim procedure's codes, and the procedure's estimate."""
    from mudlin import trim

    stimulus = trim.Stimulus(phase_rad=phase_rad)

    def capture(codes, seed):
        print(f"corner: model capture at codes {codes[0]} and {codes[1]}", flush=True)
        bits, _ = model_record(runs, figures, codes, trim.MAX_BITS, seed,
                               Path(folder) / f"capture_{codes[0]}_{codes[1]}",
                               dc=stimulus.dc, amplitude=stimulus.amplitude,
                               frequency_hz=stimulus.frequency_hz, phase_rad=stimulus.phase_rad)
        trim.write_capture(Path(folder) / f"capture_{codes[0]}_{codes[1]}.txt", codes, bits)
        return trim.Capture(codes, bits)

    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(capture, codes, seed)
                for codes, seed in zip((trim.CAPTURE_A_CODES, trim.CAPTURE_B_CODES), seeds)]
        captures = [job.result() for job in jobs]
    estimate = trim.estimate(stimulus, captures)
    print(f"corner: trim procedure gives rc1 {estimate.rc1:.4f}, rc2 {estimate.rc2:.4f}, "
          f"delay {estimate.delay:.4f} T, codes {estimate.trim1} and {estimate.trim2}", flush=True)
    return estimate


def trimmed(runs, folder):
    """Block simulations at the capture codes, the trim procedure on two model captures, and
    both integrators at the picked codes: the figures, the estimate and those integrators."""
    from mudlin import trim

    figures = runs.figures((trim.CAPTURE_A_CODES, trim.CAPTURE_B_CODES))
    estimate = trim_from_model(runs, figures, folder)
    return figures, estimate, runs.integrators(estimate.trim1, estimate.trim2)
