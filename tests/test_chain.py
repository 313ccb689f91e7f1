# ============================================================================
#  test_chain.py  divider chain cycle errors, quadrature and duty
# ============================================================================

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.chain import (chain_figures, cycle_errors, divides, duty_pct, quadrature,
                               quadrature_error_deg, sensitivity)

F_IN = 5e9
STEP = 2e-12
STOP = 40e-9


def square(t, period, lag=0.0, duty=0.5):
    """+-1 square wave; lag in seconds delays it, duty is its high fraction."""
    phase = np.mod((t - lag) / period, 1.0)
    return np.where(phase < duty, 1.0, -1.0) + 1e-3 * np.sin(2 * np.pi * t / period)


def chain_run(ratio_i=2, q_lag_deg=90.0, clock_ratio=16, clock_duty=0.5, stop=STOP):
    t = np.arange(0.0, stop, STEP)
    period = 1.0 / F_IN
    vin = np.sin(2 * np.pi * F_IN * t + 0.3)
    vi = square(t, ratio_i * period, lag=0.1 * period)
    vq = square(t, 2 * period, lag=0.1 * period + q_lag_deg / 360.0 * 2 * period)
    vclk = square(t, clock_ratio * period, lag=0.1 * period, duty=clock_duty)
    return t, vin, vi, vq, vclk


def test_a_correct_chain_has_no_errors():
    figures = chain_figures(*chain_run(), 2e-9, 38e-9)
    assert figures.errors == 0
    assert abs(figures.quadrature_deg) < 1.0
    assert figures.duty_pct == pytest.approx(50.0, abs=0.5)
    assert figures.clock_cycles >= 8


def test_q_leading_i_is_an_error_on_every_cycle():
    figures = chain_figures(*chain_run(q_lag_deg=-90.0), 2e-9, 38e-9)
    assert figures.lag_errors >= 60
    assert figures.i_errors == figures.q_errors == figures.clock_errors == 0


def test_quadrature_error_keeps_its_sign():
    late = chain_figures(*chain_run(q_lag_deg=100.0), 2e-9, 38e-9)
    early = chain_figures(*chain_run(q_lag_deg=80.0), 2e-9, 38e-9)
    assert late.quadrature_deg == pytest.approx(10.0, abs=1.0)
    assert early.quadrature_deg == pytest.approx(-10.0, abs=1.0)


def test_a_divide_by_three_is_counted():
    figures = chain_figures(*chain_run(ratio_i=3), 2e-9, 38e-9)
    assert figures.i_errors >= 40


def test_a_clock_at_half_rate_is_counted():
    figures = chain_figures(*chain_run(clock_ratio=32), 2e-9, 38e-9)
    assert figures.clock_errors >= 4


def test_a_stopped_clock_counts_its_missing_cycles():
    t, vin, vi, vq, _ = chain_run()
    figures = chain_figures(t, vin, vi, vq, -np.ones_like(t), 2e-9, 38e-9)
    assert figures.clock_errors >= 8
    assert figures.clock_cycles == 0


def test_duty_follows_the_high_time():
    t, _, _, _, vclk = chain_run(clock_duty=0.4)
    assert duty_pct(t, vclk, 2e-9, 38e-9) == pytest.approx(40.0, abs=0.5)
    t, _, _, _, vclk = chain_run(clock_duty=0.6)
    assert duty_pct(t, vclk, 2e-9, 38e-9) == pytest.approx(60.0, abs=0.5)


def test_quadrature_of_a_cycle_without_q_edge_is_nan():
    lags = quadrature(np.array([0.0, 1.0, 2.0]), np.array([0.25]))
    assert lags[0] == pytest.approx(90.0)
    assert np.isnan(lags[1])


def test_cycle_errors_counts_both_ways():
    input_edges = np.arange(0.0, 40.0)
    assert cycle_errors(input_edges, np.arange(1.0, 39.0, 2.0), 2, 18) == 0
    assert cycle_errors(input_edges, np.arange(1.0, 39.0, 4.0), 2, 18) == 10 + 8
    assert cycle_errors(input_edges, np.array([5.0]), 2, 18) == 18


def test_a_short_window_fails():
    with pytest.raises(MeasurementError):
        chain_figures(*chain_run(stop=20e-9), 1e-9, 19e-9)


def test_a_garbled_trace_fails():
    t, vin, vi, vq, vclk = chain_run()
    with pytest.raises(MeasurementError):
        chain_figures(t, vin[:-5], vi, vq, vclk, 2e-9, 38e-9)
    with pytest.raises(MeasurementError):
        chain_figures(t, vin, vi, vq, vclk, 2e-9, 80e-9)


def test_quadrature_error_of_the_mismatch_run():
    t, _, vi, vq, _ = chain_run(q_lag_deg=93.0, stop=10e-9)
    assert quadrature_error_deg(t, vi, vq, 1e-9, 9e-9) == pytest.approx(3.0, abs=0.5)
    t, _, vi, vq, _ = chain_run(q_lag_deg=87.0, stop=10e-9)
    assert quadrature_error_deg(t, vi, vq, 1e-9, 9e-9) == pytest.approx(-3.0, abs=0.5)


def test_quadrature_error_fails_when_q_leads_or_stops():
    t, _, vi, vq, _ = chain_run(q_lag_deg=-90.0, stop=10e-9)
    with pytest.raises(MeasurementError):
        quadrature_error_deg(t, vi, vq, 1e-9, 9e-9)
    with pytest.raises(MeasurementError):
        quadrature_error_deg(t, vi, -np.ones_like(t), 1e-9, 9e-9)


def test_divides_sees_a_good_and_a_wrong_divider():
    t, vin, vi, vq, _ = chain_run(stop=10e-9)
    assert divides(t, vin, vi, vq, 2e-9, 9e-9)
    t, vin, vi, vq, _ = chain_run(ratio_i=3, stop=10e-9)
    assert not divides(t, vin, vi, vq, 2e-9, 9e-9)
    t, vin, vi, vq, _ = chain_run(q_lag_deg=-90.0, stop=10e-9)
    assert not divides(t, vin, vi, vq, 2e-9, 9e-9)


def test_sensitivity_is_the_least_amplitude_above_every_failure():
    assert sensitivity({0.02: False, 0.05: True, 0.1: True, 0.2: True}) == 0.05
    # a pass below a failure does not count
    assert sensitivity({0.02: True, 0.05: False, 0.1: True, 0.2: True}) == 0.1
    assert sensitivity({0.1: True, 0.2: False}) is None
    with pytest.raises(MeasurementError):
        sensitivity({})
