"""Loop coefficients and component values."""

import math

import numpy as np
from scipy.linalg import expm

PERIOD = 62.5e-9
OSR = 64

# NRZ prototype H(s) = K1/s + K2/s^2 in units of the period
K1 = 1.5
K2 = 1.0

# Signal scaling in volts per loop unit
FULL_SCALE = 0.25
REFERENCE = 1.0
SCALE1 = 0.25
SCALE2 = 0.05

# Integrator 1 and 2 choices
G1 = 0.8
R_IN = 10e3
C2 = 2e-12
R_ARM = 500e3
R_SUMMER = 25e3

# rppd at typical (kit model): sheet, width bias and end resistance
RPPD_SHEET = 260.0
RPPD_WIDTH_BIAS = 0.012e-6
RPPD_END = 70.0e-6

# Delays at typical, in seconds, from the first schematic benches
# The retimer and driver delay is the comparator bench's dac_delay_ns. The
# integrator lag is the real part of integrator 1's noise gain at its unity-gain
# frequency (1.42) over 2 pi times the 49.2 MHz that the opamp1 bench printed
# then. It stays as the trim fit's start, while the extracted integrators lag
# 4.4 to 6.4 ns (integrator_ugf bench).
RETIMER_AND_DRIVER = 0.57e-9
INTEGRATOR_LAG = 4.6e-9

# Delay at which K0 and K1' are derived, in periods
# It lies above effective_delay() because it maximises the worst-tone SNDR over every corner's
# extracted delays and 45 to 55% clock duty, where both integrators lag (python3 -m mudlin.design_delay).
DESIGN_DELAY = 0.64


def eld_coefficients(tau, k1=K1, k2=K2):
    """K0, K1' and K2' from the Taylor expansion of H(s) exp(s tau), tau in periods."""
    k0 = k1 * tau + k2 * tau ** 2 / 2
    k1_prime = k1 + k2 * tau
    k2_prime = k2
    return k0, k1_prime, k2_prime


def effective_delay(retimer_and_driver=RETIMER_AND_DRIVER, integrator_lag=INTEGRATOR_LAG):
    """Half a period plus the retimer, driver and integrator lags, in periods."""
    return 0.5 + (retimer_and_driver + integrator_lag) / PERIOD


def resonator_coefficient(g2):
    """Resonator feedback gr that puts the NTF zeros at omega0 = pi/(OSR sqrt 3)."""
    omega0 = math.pi / (OSR * math.sqrt(3))
    return omega0 ** 2 / g2


def pulse_response(k0, k1_prime, k2_prime, tau, cycles, g1=G1, resonator=0.0):
    """Sampled response of the CIFB loop filter to one NRZ DAC pulse delayed by tau periods.

    The states are integrated exactly (matrix exponential), so the result
    does not lean on the Taylor expansion that it is used to check.
    """
    g2 = k2_prime / g1
    a = np.array([[0.0, -resonator], [g2, 0.0]])
    b = np.array([g1, k1_prime])

    def advance(state, duration, drive):
        # Augment the input as a constant state to integrate it exactly
        m = np.zeros((3, 3))
        m[:2, :2] = a
        m[:2, 2] = b * drive
        return (expm(m * duration) @ np.append(state, 1.0))[:2]

    response = []
    state = np.zeros(2)
    edges = [tau, tau + 1.0]
    now = 0.0
    for n in range(1, cycles + 1):
        # Step to sample n, splitting at the pulse edges
        for edge in [e for e in edges if now < e < n] + [n]:
            drive = 1.0 if edges[0] <= now < edges[1] else 0.0
            state = advance(state, edge - now, drive)
            now = edge
        direct = k0 if edges[0] <= n < edges[1] else 0.0
        response.append(state[1] + direct)
    return np.array(response)


def ntf_pulse_response(numerator, denominator, cycles):
    """Impulse response of the loop filter L(z) = 1/NTF(z) - 1, from sample 1 on."""
    from scipy.signal import lfilter

    impulse = np.zeros(cycles + 1)
    impulse[0] = 1.0
    loop = lfilter(np.polysub(denominator, numerator), numerator, impulse)
    return loop[1:]


def rppd_resistance(width, length):
    """Resistance of an rppd body at typical, from the kit's model."""
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS) + RPPD_END / width


def rppd_length(resistance, width):
    """Body length that gives an rppd resistance at typical, rounded to 10 nm."""
    length = (resistance - RPPD_END / width) * (width + RPPD_WIDTH_BIAS) / RPPD_SHEET
    return round(length * 1e8) / 1e8


def component_values(tau):
    """Resistors and capacitors of both integrators, the resonator and the summer."""
    k0, k1_prime, k2_prime = eld_coefficients(tau)
    g2 = k2_prime / G1
    c1 = PERIOD / (G1 * R_IN)
    r12 = SCALE1 * PERIOD / (SCALE2 * g2 * C2)
    r_dac2 = REFERENCE * PERIOD / (SCALE2 * k1_prime * C2)
    r_resonator = SCALE2 * PERIOD / (SCALE1 * resonator_coefficient(g2) * c1)
    shunt = R_ARM * R_ARM / (r_resonator - 2 * R_ARM)
    return {
        "k0": k0, "k1_prime": k1_prime, "k2_prime": k2_prime, "g1": G1, "g2": g2,
        "r_in": R_IN,
        "r_dac1": R_IN * REFERENCE / FULL_SCALE,
        "c1": c1,
        "r12": r12,
        "r_dac2": r_dac2,
        "c2": C2,
        "r_resonator": r_resonator,
        "r_arm": R_ARM,
        "r_bridge": 2 * shunt,
        "r_summer": R_SUMMER,
        "r_k0": R_SUMMER * REFERENCE / (SCALE2 * k0),
    }


def main():
    print(f"effective delay = {effective_delay():.4f} T")
    print(f"design delay = {DESIGN_DELAY:.4f} T")
    for name, value in component_values(DESIGN_DELAY).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
