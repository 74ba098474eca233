"""Loop coefficient derivation against the designed NTF."""

import re
from pathlib import Path

import numpy as np
import pytest

from mudlin import design_delay, loop

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("tau", [0.5, 0.6])
def test_compensated_loop_matches_designed_ntf(tau):
    # Designed NTF of the NRZ prototype K1 = 1.5, K2 = 1 is (1 - 1/z)^2
    designed = loop.ntf_pulse_response([1, -2, 1], [1, 0, 0], 12)
    k0, k1_prime, k2_prime = loop.eld_coefficients(tau)
    compensated = loop.pulse_response(k0, k1_prime, k2_prime, tau, 12)
    assert np.allclose(compensated, designed, atol=1e-9)


def test_coefficients_of_the_plan():
    assert loop.eld_coefficients(0.5) == pytest.approx((0.875, 2.0, 1.0))
    assert loop.eld_coefficients(0.6) == pytest.approx((1.08, 2.1, 1.0))


def test_uncompensated_delay_misses_the_ntf():
    # Coefficients for T/2 in a loop delayed by 0.6 T must not match
    designed = loop.ntf_pulse_response([1, -2, 1], [1, 0, 0], 12)
    k0, k1_prime, k2_prime = loop.eld_coefficients(0.5)
    wrong = loop.pulse_response(k0, k1_prime, k2_prime, 0.6, 12)
    assert not np.allclose(wrong, designed, atol=1e-3)


def test_late_part_gives_the_scaled_sequence():
    # A part at 0.65 T with coefficients for 0.60 T: 1.876, 2.95, 3.95
    k0, k1_prime, k2_prime = loop.eld_coefficients(0.6)
    late = loop.pulse_response(k0, k1_prime, k2_prime, 0.65, 3)
    assert late == pytest.approx([1.87625, 2.95, 3.95], abs=1e-6)


def test_lagged_loop_matches_its_equivalent():
    # First-order integrator lags against the equivalent loop's pure delays and raised K0
    for real in design_delay.real_delays():
        assert design_delay.pulse_mismatch(loop.DESIGN_DELAY, real) < 0.02, real


def test_equivalent_loop_needs_the_raised_k0():
    real = design_delay.real_delays()[0]
    equivalent = design_delay.equivalent_loop(loop.DESIGN_DELAY, real)
    k0, _, _ = loop.eld_coefficients(loop.DESIGN_DELAY)
    lagged = design_delay.lagged_pulse_response(loop.DESIGN_DELAY, real, 12)
    plain = loop.pulse_response(k0, equivalent.k1_prime, 1.0, equivalent.delay, 12)
    assert np.max(np.abs(lagged - plain)) > 0.1


def test_resonator_puts_zeros_in_band():
    values = loop.component_values(0.5)
    omega0 = np.sqrt(values["g2"] * loop.resonator_coefficient(values["g2"]))
    frequency = omega0 / (2 * np.pi * loop.PERIOD)
    assert frequency == pytest.approx(72.2e3, rel=0.01)


def test_rppd_length_round_trip():
    for resistance, width in [(10e3, 2e-6), (500e3, 0.5e-6), (25e3, 1e-6)]:
        length = loop.rppd_length(resistance, width)
        assert loop.rppd_resistance(width, length) == pytest.approx(resistance, rel=1e-4)


def _rppd_lengths(cell):
    """Body length of each rppd instance in a leaf, by instance name."""
    text = (ROOT / "spice" / f"{cell}.sp").read_text()
    found = {}
    for name, width, length in re.findall(r"(?im)^(XR\w+)\s.*\brppd\s+w=([\d.]+)u\s+l=([\d.]+)u", text):
        found[name.upper()] = (float(width) * 1e-6, float(length) * 1e-6)
    return found


@pytest.mark.parametrize("cell, instance, name", [
    ("network1", "XRINP", "r_in"),
    ("network1", "XRAP", "r_arm"),
    ("network1", "XRBR", "r_bridge"),
    ("network2", "XR12P", "r12"),
    ("network2", "XRDP", "r_dac2"),
    ("summer", "XR2P", "r_summer"),
    ("summer", "XRKP", "r_k0"),
])
def test_netlist_resistors_follow_the_derivation(cell, instance, name):
    values = loop.component_values(loop.DESIGN_DELAY)
    lengths = _rppd_lengths(cell)
    # A long resistor is drawn as a chain of straight units named instance01, instance02 and on
    units = [lengths[instance]] if instance in lengths else [
        size for key, size in lengths.items() if re.fullmatch(rf"{instance}\d+", key)]
    assert units, f"no rppd {instance} in {cell}"
    total = sum(loop.rppd_resistance(width, length) for width, length in units)
    assert total == pytest.approx(values[name], rel=2e-3)


def test_dac1_is_four_input_units():
    lengths = _rppd_lengths("network1")
    units = [lengths[f"XRDP{k}"] for k in range(1, 5)]
    assert all(unit == lengths["XRINP"] for unit in units)
