# ============================================================================
#  test_waveform.py  waveform measurements against known signals
# ============================================================================

import numpy as np
import pytest

from lomvco_meas import (MeasurementError, correlation, diff_peak, envelope, frequency,
                         imbalance_pct, mean_and_swing, ripple_pct, t90, zero_crossings)

F0 = 5.2e9
OMEGA = 2.0 * np.pi * F0
PHASE = 0.3


def uneven_time(stop, seed, step_min=2e-12, step_max=8e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(stop / step_min) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def sine(time, amplitude=0.8, offset=0.0):
    return offset + amplitude * np.sin(OMEGA * time + PHASE)


# ----------------------------------------------------------------------------
#  Crossings and frequency
# ----------------------------------------------------------------------------

def test_frequency_of_uneven_sine():
    time = uneven_time(20e-9, seed=1)
    assert frequency(time, sine(time), 2e-9, 18e-9) == pytest.approx(F0, rel=1e-3)


def test_frequency_follows_window():
    time = uneven_time(20e-9, seed=2)
    step = 10e-9
    phase = np.where(time < step, 5.0e9 * time, 5.0e9 * step + 5.4e9 * (time - step))
    wave = np.sin(2.0 * np.pi * phase + PHASE)

    assert frequency(time, wave, 1e-9, 9e-9) == pytest.approx(5.0e9, rel=1e-3)
    assert frequency(time, wave, 11e-9, 19e-9) == pytest.approx(5.4e9, rel=1e-3)


def test_rising_and_falling_crossings():
    time = uneven_time(2e-9, seed=3)
    wave = sine(time)
    first_rising = (1.0 - PHASE / (2.0 * np.pi)) / F0

    rising = zero_crossings(time, wave, "rising")
    falling = zero_crossings(time, wave, "falling")
    both = zero_crossings(time, wave, "both")

    expected_rising = first_rising + np.arange(rising.size) / F0
    expected_falling = first_rising - 0.5 / F0 + np.arange(falling.size) / F0
    assert rising == pytest.approx(expected_rising, abs=0.1e-12)
    assert falling == pytest.approx(expected_falling, abs=0.1e-12)
    assert both.size == rising.size + falling.size
    assert np.all(np.diff(both) > 0.0)


def test_crossings_need_a_crossing_and_a_direction():
    time = uneven_time(1e-9, seed=4)
    with pytest.raises(MeasurementError):
        zero_crossings(time, np.full(time.size, 0.5), "rising")
    with pytest.raises(MeasurementError):
        zero_crossings(time, sine(time), "up")


def test_frequency_needs_three_rising_crossings():
    time = uneven_time(2e-9, seed=5)
    with pytest.raises(MeasurementError):
        frequency(time, sine(time), 0.1e-9, 0.4e-9)


# ----------------------------------------------------------------------------
#  Amplitude
# ----------------------------------------------------------------------------

def test_envelope_finds_every_half_cycle_peak():
    time = uneven_time(5e-9, seed=6)
    times, peaks = envelope(time, sine(time))

    assert peaks == pytest.approx(np.full(peaks.size, 0.8), rel=1e-4)
    assert peaks.size == pytest.approx(2 * 5e-9 * F0, abs=2)
    quarter = ((OMEGA * times + PHASE) / np.pi) % 1.0
    assert quarter == pytest.approx(np.full(quarter.size, 0.5), abs=1e-3)


def test_diff_peak_is_half_peak_to_peak():
    time = uneven_time(10e-9, seed=7)
    assert diff_peak(time, sine(time, 0.8), 1e-9, 9e-9) == pytest.approx(0.8, rel=1e-3)
    assert diff_peak(time, sine(time, 0.8, offset=0.05), 1e-9, 9e-9) == pytest.approx(0.8, rel=1e-3)


def test_diff_peak_with_offset_in_short_windows():
    time = uneven_time(3e-9, seed=17)
    wave = sine(time, 0.8, offset=0.05)
    for stop in np.arange(1.5e-9, 1.85e-9, 0.05e-9):
        assert diff_peak(time, wave, 1e-9, stop) == pytest.approx(0.8, rel=2e-3)


def test_envelope_rejects_undersampled_waveform():
    time = np.arange(0.0, 5e-9, 60e-12)
    with pytest.raises(MeasurementError, match="samples"):
        envelope(time, sine(time))


def test_imbalance_with_bigger_swing_on_either_side():
    time = uneven_time(10e-9, seed=8)
    small = 0.65 + 0.50 * np.sin(OMEGA * time + PHASE)
    large = 0.65 - 0.52 * np.sin(OMEGA * time + PHASE)
    expected = 0.04 / 1.02 * 100.0

    assert imbalance_pct(time, small, large, 1e-9, 9e-9) == pytest.approx(expected, abs=0.01)
    assert imbalance_pct(time, -large + 1.3, -small + 1.3, 1e-9, 9e-9) == pytest.approx(expected, abs=0.01)
    assert imbalance_pct(time, small, 1.3 - small, 1e-9, 9e-9) < 0.01


# ----------------------------------------------------------------------------
#  Start-up and settling
# ----------------------------------------------------------------------------

def start_up(time, edge, start, tau, final):
    amplitude = np.where(time < edge, start, start * np.exp((time - edge) / tau))
    return np.minimum(amplitude, final) * np.sin(OMEGA * time + PHASE)


def test_t90_of_exponential_start():
    time = uneven_time(100e-9, seed=9)
    edge, tau = 10e-9, 5e-9
    wave = start_up(time, edge, 1e-3, tau, 1.0)
    expected = tau * np.log(0.9 / 1e-3)

    assert t90(time, wave, edge, (80e-9, 100e-9)) == pytest.approx(expected, abs=0.1e-9)


def test_t90_uses_final_window_amplitude():
    time = uneven_time(100e-9, seed=10)
    edge, tau = 5e-9, 4e-9
    wave = start_up(time, edge, 1e-3, tau, 0.6)
    expected = tau * np.log(0.9 * 0.6 / 1e-3)

    assert t90(time, wave, edge, (80e-9, 100e-9)) == pytest.approx(expected, abs=0.1e-9)


def test_t90_fails_when_never_settled_or_already_running():
    time = uneven_time(100e-9, seed=11)
    decaying = np.exp(-time / 30e-9) * np.sin(OMEGA * time + PHASE)
    with pytest.raises(MeasurementError, match="ends below"):
        t90(time, decaying, 10e-9, (80e-9, 100e-9))
    with pytest.raises(MeasurementError, match="already"):
        t90(time, sine(time), 10e-9, (80e-9, 100e-9))
    with pytest.raises(MeasurementError):
        t90(time, sine(time), 90e-9, (80e-9, 100e-9))


def test_ripple_of_modulated_envelope():
    time = uneven_time(120e-9, seed=12)
    modulation = 1.0 + 0.05 * np.sin(2.0 * np.pi * 50e6 * time)
    wave = modulation * np.sin(OMEGA * time + PHASE)

    assert ripple_pct(time, wave, (20e-9, 120e-9)) == pytest.approx(10.0, abs=0.1)
    assert ripple_pct(time, sine(time), (20e-9, 120e-9)) < 0.05
    assert ripple_pct(time, sine(time, offset=0.05), (20e-9, 120e-9)) < 0.05


# ----------------------------------------------------------------------------
#  Mean and swing
# ----------------------------------------------------------------------------

def bursts(time, low=0.5e-3, high=2.7e-3, period=40e-9, width=10e-9):
    return np.where(np.mod(time, period) < width, high, low)


def test_mean_and_swing_of_bursts():
    # sampled ten times more densely inside the bursts, as the simulator steps there
    quiet = np.arange(0.0, 200e-9, 1e-9)
    busy = np.concatenate([np.arange(start, start + 10e-9, 0.1e-9) for start in np.arange(0.0, 200e-9, 40e-9)])
    time = np.unique(np.concatenate((quiet, busy, [200e-9])))

    mean, swing = mean_and_swing(time, bursts(time), 40e-9, 200e-9)
    assert mean == pytest.approx(0.5e-3 + 2.2e-3 / 4, rel=0.02)
    assert swing == pytest.approx(2.2e-3, rel=1e-6)


def test_mean_and_swing_keep_sign():
    time = uneven_time(100e-9, seed=20)
    mean, swing = mean_and_swing(time, -1.3e-3 + 0.2e-3 * np.sin(OMEGA * time), 10e-9, 90e-9)
    assert mean == pytest.approx(-1.3e-3, rel=0.01)
    assert swing == pytest.approx(0.4e-3, rel=0.01)


def test_mean_and_swing_of_steady_current():
    time = uneven_time(100e-9, seed=21)
    mean, swing = mean_and_swing(time, np.full(time.size, 15e-6), 10e-9, 90e-9)
    assert mean == pytest.approx(15e-6)
    assert swing == 0.0


def test_mean_and_swing_need_samples():
    time = np.linspace(0.0, 200e-9, 21)
    with pytest.raises(MeasurementError, match="samples"):
        mean_and_swing(time, bursts(time), 100e-9, 200e-9)


# ----------------------------------------------------------------------------
#  Comparison of two runs
# ----------------------------------------------------------------------------

def test_correlation_shows_phase_inversion():
    first_time = uneven_time(20e-9, seed=13)
    second_time = uneven_time(20e-9, seed=14)
    first = sine(first_time)

    inverted = correlation(first_time, first, second_time, -sine(second_time), 5e-9, 15e-9)
    same = correlation(first_time, first, second_time, sine(second_time), 5e-9, 15e-9)
    quadrature = correlation(first_time, first, second_time,
                             np.cos(OMEGA * second_time + PHASE), 5e-9, 15e-9)

    assert inverted < -0.999
    assert same > 0.999
    assert abs(quadrature) < 0.05


def test_correlation_rejects_flat_run():
    time = uneven_time(20e-9, seed=15)
    with pytest.raises(MeasurementError, match="flat"):
        correlation(time, sine(time), time, np.zeros(time.size), 5e-9, 15e-9)


# ----------------------------------------------------------------------------
#  Bad input
# ----------------------------------------------------------------------------

def clean_trace():
    time = uneven_time(10e-9, seed=16)
    return time, sine(time)


def with_nan(time, wave):
    wave = wave.copy()
    wave[100] = np.nan
    return time, wave


def with_step_back(time, wave):
    time = time.copy()
    time[50], time[51] = time[51], time[50]
    return time, wave


BAD_TRACES = {
    "nan": with_nan,
    "inf time": lambda time, wave: (np.where(time > 5e-9, np.inf, time), wave),
    "step back": with_step_back,
    "repeated time": lambda time, wave: (np.insert(time, 10, time[10]), np.insert(wave, 10, wave[10])),
    "lengths differ": lambda time, wave: (time, wave[:-1]),
    "empty": lambda time, wave: (np.array([]), np.array([])),
    "missing": lambda time, wave: (time, None),
    "text": lambda time, wave: (time, ["0.1"] * (time.size - 1) + ["high"]),
    "two-dimensional": lambda time, wave: (time, np.vstack((wave, wave))),
}

MEASUREMENTS = {
    "frequency": lambda time, wave: frequency(time, wave, 1e-9, 9e-9),
    "diff_peak": lambda time, wave: diff_peak(time, wave, 1e-9, 9e-9),
    "ripple_pct": lambda time, wave: ripple_pct(time, wave, (1e-9, 9e-9)),
    "t90": lambda time, wave: t90(time, wave, 1e-9, (5e-9, 9e-9)),
    "envelope": envelope,
    "zero_crossings": zero_crossings,
    "imbalance_pct": lambda time, wave: imbalance_pct(time, wave, np.zeros(np.size(time)), 1e-9, 9e-9),
    "correlation": lambda time, wave: correlation(time, wave, *clean_trace(), 1e-9, 9e-9),
    "mean_and_swing": lambda time, wave: mean_and_swing(time, wave, 1e-9, 9e-9),
}


@pytest.mark.parametrize("damage", BAD_TRACES.values(), ids=BAD_TRACES.keys())
@pytest.mark.parametrize("measure", MEASUREMENTS.values(), ids=MEASUREMENTS.keys())
def test_bad_trace_raises(measure, damage):
    with pytest.raises(ValueError):
        measure(*damage(*clean_trace()))


@pytest.mark.parametrize("limits", [(9e-9, 1e-9), (1e-9, 12e-9), (-1e-9, 5e-9), (1e-9, np.nan)])
def test_bad_window_raises(limits):
    time, wave = clean_trace()
    with pytest.raises(MeasurementError):
        frequency(time, wave, *limits)
    with pytest.raises(MeasurementError):
        diff_peak(time, wave, *limits)
    with pytest.raises(MeasurementError):
        ripple_pct(time, wave, limits)
    with pytest.raises(MeasurementError):
        imbalance_pct(time, wave, -wave, *limits)
    with pytest.raises(MeasurementError):
        mean_and_swing(time, wave, *limits)


def test_window_must_be_a_pair():
    time, wave = clean_trace()
    with pytest.raises(MeasurementError):
        ripple_pct(time, wave, 5e-9)
    with pytest.raises(MeasurementError):
        t90(time, wave, 1e-9, (5e-9,))
