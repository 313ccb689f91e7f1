# ============================================================================
#  test_phasenoise.py  steepest chord, cycle fit and worst code
# ============================================================================

import math

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.phasenoise import (check_search, cycle_fit, ramp_chords, ramp_curve,
                                    steepest_chord, worst)

F0 = 5e9


def tone(hertz, deviation=0.0, beat=300e6, drift=0.0, stop=18e-9):
    t = np.arange(0.0, stop + 1e-12, 2e-12)
    phase = 2 * math.pi * (hertz * t + 0.5 * drift * t**2)
    if deviation:
        phase += deviation / beat * np.sin(2 * math.pi * beat * t + 0.4)
    return t, np.sin(phase)


# ----------------------------------------------------------------------------
#  Cycle fit
# ----------------------------------------------------------------------------

def test_cycle_fit_reads_frequency_drift_and_deviation():
    t, tank = tone(F0, deviation=1e6, drift=1e6 / 10e-9)
    hertz, change, deviation = cycle_fit(t, tank, 8e-9, 18e-9, 300e6)

    assert hertz == pytest.approx(F0 + 1e6 * 1.3, abs=2e4)
    assert change == pytest.approx(1e6, rel=0.02)
    assert deviation == pytest.approx(1e6, rel=0.01)


def test_cycle_fit_without_beat_reports_no_deviation():
    t, tank = tone(F0)
    hertz, change, deviation = cycle_fit(t, tank, 8e-9, 18e-9)
    assert hertz == pytest.approx(F0, rel=1e-7)
    assert abs(change) < 1e3
    assert deviation == 0.0


def test_cycle_fit_needs_a_beat_period_and_cycles():
    t, tank = tone(F0, deviation=1e6)
    with pytest.raises(MeasurementError, match="one period"):
        cycle_fit(t, tank, 8e-9, 11e-9, 300e6)
    with pytest.raises(MeasurementError, match="rising crossings"):
        cycle_fit(t, tank, 8e-9, 9e-9)
    with pytest.raises(MeasurementError, match="outside"):
        cycle_fit(t, tank, 8e-9, 30e-9)


# ----------------------------------------------------------------------------
#  Steepest chord
# ----------------------------------------------------------------------------

def ramp(point=0.45, width=0.1, swing=-40e6):
    t = np.arange(0.0, 22e-9 + 1e-12, 2e-12)
    gate = 0.15 + 0.9 * t / t[-1]
    hertz = F0 + swing * np.tanh((gate - point) / width)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(t))))
    return t, np.sin(phase), gate + 0.01 * np.sin(2 * phase)


def test_steepest_chord_of_a_known_curve():
    gates, hertz = ramp_curve(*ramp())
    centres, slopes = ramp_chords(gates, hertz)
    centre, slope = steepest_chord(centres, slopes)

    assert centres[0] == pytest.approx(0.225) and centres[-1] == pytest.approx(0.975)
    assert centre == pytest.approx(0.45, abs=5e-3)
    assert slope == pytest.approx(-40e6 * 2 * math.tanh(0.25) / 0.05, rel=2e-3)
    assert check_search(centres, slopes, 0.46) == pytest.approx(slope, rel=0.03)
    with pytest.raises(MeasurementError, match="steepest"):
        check_search(centres, slopes, 0.6)
    with pytest.raises(MeasurementError, match="outside"):
        check_search(centres, slopes, 0.21)


def test_steepest_chord_takes_the_largest_magnitude_in_either_order():
    centres = np.array([0.3, 0.4, 0.5])
    assert steepest_chord(centres, np.array([-5e8, -9e8, 7e8])) == (0.4, -9e8)
    assert steepest_chord(centres, np.array([9e8, -5e8, -7e8])) == (0.3, 9e8)


def test_ramp_must_cover_the_tune_range_and_rise():
    gates, hertz = ramp_curve(*ramp())
    with pytest.raises(MeasurementError, match="covers"):
        ramp_chords(gates[gates < 0.9], hertz[gates < 0.9])
    t, tank, gate = ramp()
    with pytest.raises(MeasurementError, match="does not rise"):
        ramp_curve(t, tank, np.where(t > 15e-9, 0.5, gate))


# ----------------------------------------------------------------------------
#  Worst code
# ----------------------------------------------------------------------------

class Terms:
    def __init__(self, code, total):
        self.code, self.total = code, total

    def at(self, term, offset):
        return self.total


def test_worst_is_the_highest_total_in_either_order():
    quiet, loud = Terms(4, -114.0), Terms(0, -109.0)
    assert worst([quiet, loud]).code == 0
    assert worst([loud, quiet]).code == 0
    with pytest.raises(MeasurementError, match="no code"):
        worst([])
