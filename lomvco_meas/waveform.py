# ============================================================================
#  waveform.py  frequency, amplitude and start-up of sampled waveforms
# ============================================================================

import numpy as np

from .checks import MeasurementError, finite, trace, window

DIRECTIONS = ("rising", "falling", "both")
MIN_HALF_CYCLE_SAMPLES = 3
MIN_WINDOW_SAMPLES = 16
SETTLED_FRACTION = 0.9


# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

def _cut(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    return (t[inside],) + tuple(value[inside] for value in values)


def _pair(name, limits):
    try:
        start, stop = limits
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be a (start, stop) pair, got {limits!r}") from error
    return start, stop


def _refine_maximum(t, y, k, first, stop):
    # parabola through the largest sample and its neighbours, on non-uniform steps
    if k == first or k == stop - 1:
        return t[k], y[k]
    left, right = t[k - 1] - t[k], t[k + 1] - t[k]
    rise_left, rise_right = y[k - 1] - y[k], y[k + 1] - y[k]
    determinant = left * right * (left - right)
    curvature = (rise_left * right - rise_right * left) / determinant
    slope = (rise_right * left**2 - rise_left * right**2) / determinant
    if curvature >= 0.0:
        return t[k], y[k]
    offset = -slope / (2.0 * curvature)
    if not left <= offset <= right:
        return t[k], y[k]
    return t[k] + offset, y[k] - slope**2 / (4.0 * curvature)


def _spans(t, crossings, min_samples, label):
    first = np.searchsorted(t, crossings[:-1], side="right")
    stop = np.searchsorted(t, crossings[1:], side="left")
    short = np.flatnonzero(stop - first < min_samples)
    if short.size:
        index = int(short[0])
        raise MeasurementError(
            f"the {label} from {crossings[index]:.6g} s holds {stop[index] - first[index]} samples, "
            f"at least {min_samples} needed (simulate with a smaller maximum step)")
    return first, stop


def _window_envelope(t, v, t_start, t_stop, min_peaks):
    t, v = trace(t, v)
    start, stop = window(t, t_start, t_stop)
    times, peaks = envelope(*_cut(t, (v,), start, stop))
    if peaks.size < min_peaks:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {peaks.size} whole half cycles, "
            f"at least {min_peaks} needed")
    return times, peaks


# ----------------------------------------------------------------------------
#  Crossings and frequency
# ----------------------------------------------------------------------------

def zero_crossings(t, v, direction="rising"):
    """Times at which v crosses zero, interpolated linearly between samples.

    direction is "rising", "falling" or "both". A sample at exactly zero counts as positive.
    Raises when v never crosses zero in the requested direction.
    """
    t, v = trace(t, v, min_length=2)
    if direction not in DIRECTIONS:
        raise MeasurementError(f"direction must be one of {DIRECTIONS}, got {direction!r}")

    before, after = v[:-1], v[1:]
    rising = (before < 0.0) & (after >= 0.0)
    falling = (before >= 0.0) & (after < 0.0)
    selected = {"rising": rising, "falling": falling, "both": rising | falling}[direction]
    index = np.flatnonzero(selected)
    if index.size == 0:
        raise MeasurementError(f"v has no {direction} zero crossing")

    fraction = -before[index] / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, t_start, t_stop):
    """Mean frequency in Hz over the rising zero crossings inside [t_start, t_stop].

    The period is the time from the first to the last rising crossing divided by the number of
    whole periods between them, so at least 3 rising crossings are needed.
    """
    t, v = trace(t, v)
    start, stop = window(t, t_start, t_stop)
    crossings = zero_crossings(*_cut(t, (v,), start, stop), "rising")
    if crossings.size < 3:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {crossings.size} rising crossings, 3 needed")
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


# ----------------------------------------------------------------------------
#  Amplitude
# ----------------------------------------------------------------------------

def envelope(t, v):
    """Peak of |v| in every whole half cycle, returned as (peak times, peak values).

    A half cycle runs from one zero crossing to the next. Its peak is refined with a parabola
    through the largest sample and its two neighbours. Every half cycle must hold at least
    3 samples, so an undersampled waveform raises instead of reading low.
    """
    t, v = trace(t, v)
    crossings = zero_crossings(t, v, "both")
    if crossings.size < 2:
        raise MeasurementError("v holds no whole half cycle")
    first, stop = _spans(t, crossings, MIN_HALF_CYCLE_SAMPLES, "half cycle")

    magnitude = np.abs(v)
    times = np.empty(first.size)
    peaks = np.empty(first.size)
    for index, (begin, end) in enumerate(zip(first, stop)):
        k = begin + int(np.argmax(magnitude[begin:end]))
        times[index], peaks[index] = _refine_maximum(t, magnitude, k, begin, end)
    return times, peaks


def diff_peak(t, v, t_start, t_stop):
    """Differential peak amplitude in V: the mean half-cycle peak of |v| in the window.

    Positive and negative half cycles are taken in equal numbers, so the figure is half the
    peak-to-peak value of v even when v carries an offset (for a sine, its amplitude).
    """
    peaks = _window_envelope(t, v, t_start, t_stop, min_peaks=4)[1]
    return float(np.mean(peaks[: peaks.size // 2 * 2]))


def ripple_pct(t, v, limits):
    """Envelope ripple in percent over limits = (t_start, t_stop): (max - min) / mean x 100."""
    start, stop = _pair("window", limits)
    peaks = _window_envelope(t, v, start, stop, min_peaks=4)[1]

    # average neighbouring half cycles so a differential offset does not read as ripple
    cycle = 0.5 * (peaks[:-1] + peaks[1:])
    return float((cycle.max() - cycle.min()) / cycle.mean() * 100.0)


def imbalance_pct(t, vp, vn, t_start, t_stop):
    """Single-ended amplitude imbalance in percent: |Ap - An| / ((Ap + An) / 2) x 100.

    Ap and An are the mean peak-to-peak swings of vp and vn over the whole cycles in the window.
    The cycles are bounded by the rising zero crossings of vp - vn.
    """
    t, vp = trace(t, vp, name="vp")
    t, vn = trace(t, vn, name="vn")
    start, stop = window(t, t_start, t_stop)
    t, vp, vn = _cut(t, (vp, vn), start, stop)

    crossings = zero_crossings(t, vp - vn, "rising")
    if crossings.size < 3:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {crossings.size} rising crossings of vp - vn, "
            "3 needed")
    first, stop_index = _spans(t, crossings, 2 * MIN_HALF_CYCLE_SAMPLES, "cycle")

    swings = np.empty((2, first.size))
    for row, value in enumerate((vp, vn)):
        for index, (begin, end) in enumerate(zip(first, stop_index)):
            high = _refine_maximum(t, value, begin + int(np.argmax(value[begin:end])), begin, end)[1]
            low = -_refine_maximum(t, -value, begin + int(np.argmin(value[begin:end])), begin, end)[1]
            swings[row, index] = high - low

    swing_p, swing_n = swings.mean(axis=1)
    if swing_p + swing_n <= 0.0:
        raise MeasurementError("vp and vn do not swing")
    return float(abs(swing_p - swing_n) / (0.5 * (swing_p + swing_n)) * 100.0)


def mean_and_swing(t, v, t_start, t_stop):
    """Time-weighted mean and peak-to-peak of v over [t_start, t_stop], as (mean, swing).

    The mean integrates v over the simulator's uneven steps, so a burst sampled densely does
    not outweigh the quiet time between bursts. At least 16 samples must lie in the window.
    """
    t, v = trace(t, v)
    start, stop = window(t, t_start, t_stop)
    inside_t, inside_v = _cut(t, (v,), start, stop)
    if inside_t.size < MIN_WINDOW_SAMPLES:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {inside_t.size} samples, "
            f"at least {MIN_WINDOW_SAMPLES} needed")
    area = float(np.sum(0.5 * (inside_v[1:] + inside_v[:-1]) * np.diff(inside_t)))
    return area / float(inside_t[-1] - inside_t[0]), float(inside_v.max() - inside_v.min())


# ----------------------------------------------------------------------------
#  Start-up
# ----------------------------------------------------------------------------

def t90(t, v, t_edge, final_window):
    """Start-up time in s from t_edge until the envelope reaches 90% of its final value for good.

    The final value is the mean envelope over final_window = (t_start, t_stop). The time at
    which the envelope last rises through 90% is interpolated between half-cycle peaks.
    Raises when the envelope is already there at t_edge or ends below it.
    """
    t, v = trace(t, v)
    final_start, final_stop = window(t, *_pair("final_window", final_window))
    edge = finite("t_edge", t_edge)
    if not t[0] <= edge < final_start:
        raise MeasurementError(
            f"t_edge {edge:.6g} s must lie between {t[0]:.6g} s and the final window start "
            f"{final_start:.6g} s")

    # only the waveform after the edge, because the idle tank before it can chatter around zero
    times, peaks = envelope(*_cut(t, (v,), edge, t[-1]))
    final_peaks = peaks[(times >= final_start) & (times <= final_stop)]
    if final_peaks.size < 4:
        raise MeasurementError(f"final window holds {final_peaks.size} half cycles, at least 4 needed")
    target = SETTLED_FRACTION * float(np.mean(final_peaks))

    below = np.flatnonzero(peaks < target)
    if below.size == 0:
        raise MeasurementError("envelope is already at 90% of its final value at t_edge")
    last = int(below[-1])
    if last == peaks.size - 1:
        raise MeasurementError("envelope ends below 90% of its final value")

    fraction = (target - peaks[last]) / (peaks[last + 1] - peaks[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - edge)


# ----------------------------------------------------------------------------
#  Comparison of two runs
# ----------------------------------------------------------------------------

def correlation(t1, v1, t2, v2, t_start, t_stop):
    """Normalised (Pearson) correlation of two runs over [t_start, t_stop], from -1 to 1.

    Both waveforms are interpolated linearly onto one uniform grid four times denser than
    the denser of the two runs inside the window.
    """
    t1, v1 = trace(t1, v1, name="v1")
    t2, v2 = trace(t2, v2, name="v2")
    start, stop = window(t1, t_start, t_stop)
    window(t2, start, stop)

    counts = [int(np.count_nonzero((time >= start) & (time <= stop))) for time in (t1, t2)]
    if min(counts) < MIN_WINDOW_SAMPLES:
        raise MeasurementError(
            f"window holds {min(counts)} samples of one run, at least {MIN_WINDOW_SAMPLES} needed")

    grid = np.linspace(start, stop, 4 * max(counts))
    first = np.interp(grid, t1, v1)
    second = np.interp(grid, t2, v2)
    first -= first.mean()
    second -= second.mean()
    norm = np.sqrt(np.dot(first, first) * np.dot(second, second))
    if norm == 0.0:
        raise MeasurementError("one run is flat in the window")
    return float(np.dot(first, second) / norm)
