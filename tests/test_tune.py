# ============================================================================
#  test_tune.py  gate settling, Kvco and resistor load
# ============================================================================

import math

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.tune import (cycle_mean, cycle_means, fine_range_farad, kvco, load_siemens,
                              settling_tau, worst_magnitude)

HERTZ = 5e9
STEP = 2e-12


def tank_and_time(stop=20e-9):
    t = np.arange(0.0, stop, STEP)
    return t, np.sin(2 * math.pi * HERTZ * t + 0.3)


def exponential(tau, final=0.625, step=-0.05, stop=40e-9, spacing=0.2e-9):
    t = np.arange(0.0, stop, spacing)
    return t, final + step * np.exp(-t / tau)


# ----------------------------------------------------------------------------
#  Means over whole cycles
# ----------------------------------------------------------------------------

def test_cycle_mean_of_swinging_gate_gives_its_offset():
    t, tank = tank_and_time()
    gate = 0.6 + 0.003 + 0.35 * np.sin(2 * math.pi * HERTZ * t + 1.1)

    # the window starts and ends part way through a cycle
    assert cycle_mean(t, gate, tank, 16.03e-9, 19.97e-9) == pytest.approx(0.603, abs=2e-5)


def test_cycle_mean_of_negative_offset():
    t, tank = tank_and_time()
    gate = 0.2 - 0.004 + 0.35 * np.sin(2 * math.pi * HERTZ * t)

    assert cycle_mean(t, gate, tank, 12e-9, 16e-9) == pytest.approx(0.196, abs=2e-5)


def test_cycle_means_follow_a_slow_change():
    t, tank = tank_and_time()
    gate = 0.6 + 1e6 * t + 0.3 * np.sin(2 * math.pi * HERTZ * t)
    centres, means = cycle_means(t, gate, tank, 2e-9, 18e-9)

    assert means == pytest.approx(0.6 + 1e6 * centres, abs=2e-5)
    assert np.all(np.diff(centres) == pytest.approx(1 / HERTZ, rel=1e-6))


def test_cycle_mean_needs_two_crossings():
    t, tank = tank_and_time()
    with pytest.raises(MeasurementError, match="crossings"):
        cycle_mean(t, 0.6 + 0 * t, tank, 10e-9, 10.1e-9)


def test_cycle_mean_window_outside_data():
    t, tank = tank_and_time()
    with pytest.raises(MeasurementError, match="outside"):
        cycle_mean(t, 0.6 + 0 * t, tank, 16e-9, 24e-9)


def test_cycle_mean_garbled_input():
    t, tank = tank_and_time()
    gate = 0.6 + 0 * t
    gate[100] = np.nan
    with pytest.raises(MeasurementError):
        cycle_mean(t, gate, tank, 2e-9, 6e-9)
    with pytest.raises(MeasurementError):
        cycle_mean(t, gate[:-5], tank, 2e-9, 6e-9)
    with pytest.raises(MeasurementError):
        cycle_mean(t, None, tank, 2e-9, 6e-9)


# ----------------------------------------------------------------------------
#  Settling time constant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [2.5e-9, 5e-9, 10e-9])
def test_settling_tau_recovered(tau):
    assert settling_tau(*exponential(tau)) == pytest.approx(tau, rel=1e-3)


def test_settling_tau_of_rising_step_with_ripple():
    t, y = exponential(4e-9, final=0.575, step=0.05)
    y = y + 2e-4 * np.sin(2 * math.pi * 0.37e9 * t)

    assert settling_tau(t, y) == pytest.approx(4e-9, rel=0.03)


def test_settling_tau_of_flat_trace_fails():
    t = np.arange(0.0, 40e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        settling_tau(t, 0.6 + 0 * t)


def test_settling_tau_of_a_ramp_fails():
    t = np.arange(0.0, 40e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        settling_tau(t, 0.575 + 1e6 * t)


def test_settling_tau_of_two_time_constants_fails():
    t = np.arange(0.0, 80e-9, 0.2e-9)
    y = 0.625 - 0.025 * np.exp(-t / 1e-9) - 0.025 * np.exp(-t / 30e-9)
    with pytest.raises(MeasurementError, match="not one exponential"):
        settling_tau(t, y)


def test_settling_tau_garbled_input():
    t, y = exponential(5e-9)
    with pytest.raises(MeasurementError):
        settling_tau(t[:5], y[:5])
    y[3] = np.inf
    with pytest.raises(MeasurementError):
        settling_tau(t, y)
    with pytest.raises(MeasurementError):
        settling_tau(t[::-1], y)


# ----------------------------------------------------------------------------
#  Kvco, load and fine range
# ----------------------------------------------------------------------------

def test_kvco_of_falling_curve_is_negative():
    assert kvco(4.900e9, 0.575, 4.876e9, 0.625) == pytest.approx(-480e6)


def test_kvco_same_in_both_orders():
    assert kvco(4.876e9, 0.625, 4.900e9, 0.575) == pytest.approx(-480e6)
    assert kvco(4.800e9, 0.2, 4.900e9, 1.0) == pytest.approx(125e6)


def test_kvco_bad_points():
    with pytest.raises(MeasurementError, match="both points"):
        kvco(4.9e9, 0.6, 4.8e9, 0.6)
    with pytest.raises(MeasurementError):
        kvco(float("nan"), 0.575, 4.8e9, 0.625)
    with pytest.raises(MeasurementError):
        kvco(-4.9e9, 0.575, 4.8e9, 0.625)
    with pytest.raises(MeasurementError):
        kvco(4.9e9, "x", 4.8e9, 0.625)


def test_load_known_answer():
    assert load_siemens(45e-6, 1.0) == pytest.approx(90e-6)
    assert load_siemens(45e-6, 0.5) == pytest.approx(360e-6)


def test_load_bad_input():
    with pytest.raises(MeasurementError):
        load_siemens(-1e-6, 1.0)
    with pytest.raises(MeasurementError):
        load_siemens(45e-6, 0.0)
    with pytest.raises(MeasurementError):
        load_siemens(float("nan"), 1.0)


def test_fine_range_known_answer():
    # 1.2 nH at 5.2 and 4.83 GHz: 780.6 fF and 904.8 fF
    assert fine_range_farad(5.2e9, 4.83e9, 1.2e-9) == pytest.approx(124.2e-15, rel=2e-3)


def test_fine_range_swapped_ends_fail():
    with pytest.raises(MeasurementError, match="not below"):
        fine_range_farad(4.83e9, 5.2e9, 1.2e-9)
    with pytest.raises(MeasurementError):
        fine_range_farad(5.2e9, 4.83e9, 0.0)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude({"gp_c0": -3.0, "gn_c0": 2.0}) == ("gp_c0", -3.0)
    assert worst_magnitude({"gn_c0": 2.0, "gp_c0": -3.0}) == ("gp_c0", -3.0)
    assert worst_magnitude({"gp_c0": 1.0, "gn_c7": 3.5}) == ("gn_c7", 3.5)
    assert worst_magnitude({"gn_c7": 3.5, "gp_c0": 1.0}) == ("gn_c7", 3.5)


def test_worst_magnitude_bad_input():
    with pytest.raises(MeasurementError):
        worst_magnitude({})
    with pytest.raises(MeasurementError):
        worst_magnitude({"gp_c0": float("nan"), "gn_c0": 1.0})
