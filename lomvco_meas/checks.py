# ============================================================================
#  checks.py  input checks shared by the measurements
# ============================================================================

import numpy as np


class MeasurementError(ValueError):
    """Raised when an input cannot give a trustworthy figure."""


# ----------------------------------------------------------------------------
#  Scalars
# ----------------------------------------------------------------------------

def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def positive(name, value):
    number = finite(name, value)
    if number <= 0.0:
        raise MeasurementError(f"{name} must be positive, got {number:g}")
    return number


# ----------------------------------------------------------------------------
#  Arrays and traces
# ----------------------------------------------------------------------------

def vector(name, values, min_length=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} holds a non-numeric value") from error
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < min_length:
        raise MeasurementError(f"{name} has {array.size} values, at least {min_length} needed")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name}[{index}] is {array[index]}")
    return array


def trace(t, v, min_length=3, name="v"):
    time = vector("t", t, min_length)
    value = vector(name, v, min_length)
    if time.size != value.size:
        raise MeasurementError(f"t has {time.size} samples but {name} has {value.size}")
    steps = np.diff(time)
    if np.any(steps <= 0.0):
        index = int(np.flatnonzero(steps <= 0.0)[0])
        raise MeasurementError(f"t does not increase at sample {index + 1} ({time[index + 1]:.6g} s)")
    return time, value


def window(t, t_start, t_stop):
    """Checks that [t_start, t_stop] lies inside the simulated time of t."""
    start = finite("t_start", t_start)
    stop = finite("t_stop", t_stop)
    if stop <= start:
        raise MeasurementError(f"window ends ({stop:.6g} s) before it starts ({start:.6g} s)")

    # ngspice can land its last point a rounding error short of the requested stop time
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s is outside the data ({t[0]:.6g} to {t[-1]:.6g} s)")
    return start, stop
