"""Ideal loop integrated exactly between clock events."""

from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from mudlin import loop

# State order: integrator 1, integrator 2, tone cosine, tone sine, held input, DAC level
X1, X2, COSINE, SINE, HELD, DAC = range(6)


@dataclass
class LoopParameters:
    """Loop in loop units, time in periods. rc1 and rc2 are each integrator's RC over nominal."""

    k0: float
    k1_prime: float
    g1: float = loop.G1
    g2: float = 1.25
    resonator: float = 0.0
    rc1: float = 1.0
    rc2: float = 1.0
    delay: float = 0.5
    offset: float = 0.0

    @classmethod
    def designed(cls, design_delay, **changes):
        """Coefficients derived at design_delay, with the resonator of the designed NTF."""
        k0, k1_prime, k2_prime = loop.eld_coefficients(design_delay)
        g2 = k2_prime / loop.G1
        values = dict(k0=k0, k1_prime=k1_prime, g2=g2, resonator=loop.resonator_coefficient(g2),
                      delay=design_delay)
        values.update(changes)
        return cls(**values)


def system_matrix(parameters, frequency=0.0):
    """Continuous-time state matrix, frequency of the tone in cycles a period."""
    p = parameters
    a = np.zeros((6, 6))
    a[X1, [HELD, SINE]] = p.g1 / p.rc1
    a[X1, DAC] = -p.g1 / p.rc1
    a[X1, X2] = -p.resonator / p.rc1
    a[X2, X1] = p.g2 / p.rc2
    a[X2, DAC] = -p.k1_prime / p.rc2
    omega = 2 * np.pi * frequency
    a[COSINE, SINE] = -omega
    a[SINE, COSINE] = omega
    return a


def simulate(parameters, cycles, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0,
             noise=None, initial=(0.0, 0.0), first_bit=1.0):
    """Bits and the states at each sampling instant.

    dc and amplitude are in full-scale units, frequency in cycles a period. noise, if given, is
    added to the held input during each period (one value a period). Returns (bits, x1, x2),
    where bit n is decided at time n from x2 - k0 d.
    """
    p = parameters
    if not 0.0 < p.delay < 1.0:
        raise ValueError(f"delay must lie inside one period, got {p.delay}")
    a = system_matrix(p, frequency)
    before_edge = expm(a * p.delay)
    after_edge = expm(a * (1.0 - p.delay))

    state = np.zeros(6)
    state[[X1, X2]] = initial
    state[COSINE] = amplitude * np.cos(phase)
    state[SINE] = amplitude * np.sin(phase)
    state[DAC] = first_bit
    held = np.full(cycles, float(dc))
    if noise is not None:
        held = held + np.asarray(noise, dtype=float)[:cycles]

    bits = np.empty(cycles)
    x1 = np.empty(cycles)
    x2 = np.empty(cycles)
    for n in range(cycles):
        state[HELD] = held[n]
        x1[n] = state[X1]
        x2[n] = state[X2]

        # Decide on the rising edge, DAC still at the last bit
        comparator = state[X2] - p.k0 * state[DAC] + p.offset
        bit = 1.0 if comparator > 0 else -1.0
        bits[n] = bit

        # Retimed DAC edge at the loop delay
        state = before_edge @ state
        state[DAC] = bit
        state = after_edge @ state
    return bits, x1, x2
