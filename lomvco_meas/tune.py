# ============================================================================
#  tune.py  tune port: gate settling, Kvco and resistor load
# ============================================================================

import math

import numpy as np
from scipy.optimize import minimize_scalar

from .checks import MeasurementError, finite, positive, trace, window
from .waveform import zero_crossings

MIN_FIT_POINTS = 8
MAX_FIT_RESIDUAL = 0.05


# ----------------------------------------------------------------------------
#  Averages over whole cycles
# ----------------------------------------------------------------------------

def _integral(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def _rising(t, tank, t_start, t_stop, needed):
    start, stop = window(t, t_start, t_stop)
    crossings = zero_crossings(t, tank, "rising")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < needed:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {crossings.size} rising crossings of the "
            f"tank, {needed} needed")
    return crossings


def cycle_mean(t, v, tank, t_start, t_stop):
    """Mean of v over the whole tank cycles in [t_start, t_stop].

    The average runs from the first to the last rising zero crossing of tank inside the
    window, so a part cycle of a swinging node does not bias it.
    """
    t, v = trace(t, v)
    t, tank = trace(t, tank, name="tank")
    first, *_, last = _rising(t, tank, t_start, t_stop, 2)
    return _integral(t, v, first, last) / (last - first)


def cycle_means(t, v, tank, t_start, t_stop):
    """Mean of v over each tank cycle in [t_start, t_stop], as (cycle centres, means)."""
    t, v = trace(t, v)
    t, tank = trace(t, tank, name="tank")
    crossings = _rising(t, tank, t_start, t_stop, 3)
    means = np.array([_integral(t, v, begin, end) / (end - begin)
                      for begin, end in zip(crossings[:-1], crossings[1:])])
    return 0.5 * (crossings[:-1] + crossings[1:]), means


# ----------------------------------------------------------------------------
#  Settling
# ----------------------------------------------------------------------------

def settling_tau(t, y):
    """Time constant in s of y = final + step exp(-(t - t[0]) / tau), fitted by least squares.

    For each trial tau the final value and step are linear, so only tau is searched, between
    a tenth of the first interval and the whole span. Raises when the fit leaves more than
    5% of the step unexplained (rms), or tau lands on a bound of the search.
    """
    t, y = trace(t, y, min_length=MIN_FIT_POINTS, name="y")
    elapsed = t - t[0]
    span = elapsed[-1]

    def solve(tau):
        basis = np.column_stack((np.ones_like(elapsed), np.exp(-elapsed / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return coefficients, y - basis @ coefficients

    def cost(log_tau):
        return float(np.sum(solve(math.exp(log_tau))[1] ** 2))

    low, high = math.log(0.1 * elapsed[1]), math.log(span)
    result = minimize_scalar(cost, bounds=(low, high), method="bounded",
                             options={"xatol": 1e-6})
    tau = math.exp(result.x)
    (final, step), residual = solve(tau)
    if abs(step) == 0.0 or not math.isfinite(step):
        raise MeasurementError("y holds no step to fit")
    if min(result.x - low, high - result.x) < 1e-3:
        raise MeasurementError(f"fitted tau {tau:.3g} s lies on a bound of the search")
    rms = math.sqrt(float(np.mean(residual ** 2)))
    if rms > MAX_FIT_RESIDUAL * abs(step):
        raise MeasurementError(
            f"y is not one exponential: rms residual {rms:.3g} against a step of {abs(step):.3g}")
    return tau


# ----------------------------------------------------------------------------
#  Tuning and noise
# ----------------------------------------------------------------------------

def kvco(f_first, v_first, f_second, v_second):
    """Tuning slope df/dv in Hz/V between two settled points; negative when f falls."""
    f_first = positive("f_first", f_first)
    f_second = positive("f_second", f_second)
    v_first = finite("v_first", v_first)
    v_second = finite("v_second", v_second)
    if v_second == v_first:
        raise MeasurementError(f"both points are at {v_first:g} V")
    return (f_second - f_first) / (v_second - v_first)


def load_siemens(power_w, diff_peak_v):
    """Differential conductance that dissipates power_w at a differential peak diff_peak_v."""
    power = finite("power", power_w)
    if power < 0.0:
        raise MeasurementError(f"power must not be negative, got {power:g} W")
    peak = positive("differential peak", diff_peak_v)
    return 2.0 * power / peak ** 2


def fine_range_farad(f_high, f_low, inductance):
    """Tank capacitance swept between two frequencies of one code, for a tank inductance."""
    f_high = positive("f_high", f_high)
    f_low = positive("f_low", f_low)
    henry = positive("inductance", inductance)
    if not f_low < f_high:
        raise MeasurementError(f"f_low {f_low:.6g} Hz is not below f_high {f_high:.6g} Hz")
    return (1.0 / (2.0 * math.pi * f_low) ** 2 - 1.0 / (2.0 * math.pi * f_high) ** 2) / henry


def columns(wave, *names):
    """The named columns of a loaded wrdata file; a missing one is an error."""
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasurementError(f"columns {missing} are missing")
    return [wave[name] for name in names]


def worst_magnitude(values):
    """Key and value of the entry of largest magnitude in a dict of figures."""
    if not values:
        raise MeasurementError("no values to pick a worst from")
    checked = {key: finite(str(key), value) for key, value in values.items()}
    key = max(checked, key=lambda name: abs(checked[name]))
    return key, checked[key]
