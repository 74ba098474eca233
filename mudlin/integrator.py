"""Integrator around a single-pole op-amp."""

import cmath
import math

from scipy.optimize import brentq

from mudlin import loop

# The integrator_ugf bench reads each integrator's lag from its phase at this frequency
LAG_FREQUENCY_HZ = 4e6


def loads(g1, g2, k1_prime, resonator):
    """Conductance at each integrator's summing node over its input path's."""
    load1 = 1 + loop.FULL_SCALE / loop.REFERENCE + resonator / g1 * loop.FULL_SCALE / loop.SCALE2
    load2 = 1 + k1_prime / g2 * loop.SCALE1 / loop.REFERENCE
    return load1, load2


def design_loads(design_delay):
    """Summing-node loads of the integrators with the coefficients derived at design_delay."""
    _, k1_prime, k2_prime = loop.eld_coefficients(design_delay)
    g2 = k2_prime / loop.G1
    return loads(loop.G1, g2, k1_prime, loop.resonator_coefficient(g2))


# The integrator with the virtual-ground error v and the output x follows
#   dv/dt = rate (r - load v) - dx/dt,  dx/dt = (v - inverse_gain x)/lag
# so its output over its input is rate / (s + (s lag + inverse_gain)(s + rate load)). rate is
# 2 pi times the unity-gain frequency around an ideal op-amp, and lag is 1/(2 pi GBW). Any
# consistent time unit will do.

def response(omega, rate, load, inverse_gain, lag):
    """Output over input at the angular frequency omega, sign dropped."""
    s = 1j * omega
    return rate / (s + (s * lag + inverse_gain) * (s + rate * load))


def rate_for_unity_gain(omega, load, inverse_gain, lag):
    """rate that puts the integrator's unity gain at omega.

    |s + (s lag + a)(s + rate load)| = rate is a quadratic in rate, and the root wanted is the
    one near omega (1 + omega lag load), where the op-amp's pole slows the integrator.
    """
    a, b = inverse_gain, omega * lag
    quadratic = (a * load) ** 2 + (b * load) ** 2 - 1
    linear = 2 * omega * load * b
    constant = (omega * b) ** 2 + (omega * (1 + a)) ** 2

    # With b load of 1 or more the pole holds the gain below one at omega whatever the rate
    if quadratic >= 0:
        raise ValueError(f"no integrator around a pole of {lag:.4g} reaches unity gain at {omega:.4g}")
    root = math.sqrt(linear ** 2 - 4 * quadratic * constant)
    return (-linear - root) / (2 * quadratic)


def lag_at(omega, rate, load, inverse_gain, lag):
    """Excess phase over omega, as the integrator_ugf bench reads it."""
    phase = cmath.phase(response(omega, rate, load, inverse_gain, lag))
    return (-phase - math.pi / 2) / omega


def from_measured(ugf_hz, lag_s, load, a0):
    """Unity-gain frequency around an ideal op-amp and the op-amp's GBW that give the measured pair."""
    omega_u = 2 * math.pi * ugf_hz
    omega_lag = 2 * math.pi * LAG_FREQUENCY_HZ

    def mismatch(pole):
        rate = rate_for_unity_gain(omega_u, load, 1 / a0, pole)
        return lag_at(omega_lag, rate, load, 1 / a0, pole) - lag_s

    # The lag read at 4 MHz grows with the pole, and the pole lies above it, because the
    # op-amp's pole also slows the integrator
    pole = brentq(mismatch, 0.5 * lag_s, 3 * lag_s, xtol=1e-18)
    rate = rate_for_unity_gain(omega_u, load, 1 / a0, pole)
    return rate / (2 * math.pi), 1 / (2 * math.pi * pole)
