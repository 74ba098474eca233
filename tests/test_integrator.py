"""Integrator around a single-pole op-amp."""

import math

import pytest

from mudlin import integrator

LOAD = 1.254


def test_rate_puts_unity_gain_where_asked():
    for lag in (0.0, 0.06, 0.12):
        rate = integrator.rate_for_unity_gain(0.8, LOAD, 1e-3, lag)
        print(f"lag {lag}: rate {rate:.5f}")
        assert abs(integrator.response(0.8, rate, LOAD, 1e-3, lag)) == pytest.approx(1.0, abs=1e-12)


def test_measured_pair_comes_back():
    ugf, lag = 1.9e6, 5.8e-9
    ideal, gbw = integrator.from_measured(ugf, lag, LOAD, 2000.0)
    print(f"ideal {ideal / 1e6:.4f} MHz, GBW {gbw / 1e6:.2f} MHz")
    omega = 2 * math.pi * ugf
    rate = 2 * math.pi * ideal
    pole = 1 / (2 * math.pi * gbw)
    assert abs(integrator.response(omega, rate, LOAD, 1 / 2000.0, pole)) == pytest.approx(1.0, abs=1e-9)
    omega_lag = 2 * math.pi * integrator.LAG_FREQUENCY_HZ
    assert integrator.lag_at(omega_lag, rate, LOAD, 1 / 2000.0, pole) == pytest.approx(lag, rel=1e-9)

    # The pole slows the integrator, so the op-amp-free frequency lies above the measured one
    assert ideal > ugf * (1 + 2 * math.pi * ugf * LOAD * lag) * 0.99


def test_pole_too_slow_for_unity_gain_is_refused():
    with pytest.raises(ValueError, match="unity gain"):
        integrator.rate_for_unity_gain(0.8, LOAD, 1e-3, 1.0)
