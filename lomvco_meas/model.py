# ============================================================================
#  model.py  fit and check of the Verilog-A frequency model
# ============================================================================

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import least_squares

from .checks import MeasurementError, positive

CODES = range(8)
TUNE_DECIMALS = 6
MAX_FIT_RMS = 0.005
MONOTONIC_GRID = 81


class Parameters(NamedTuple):
    c_fixed: float
    c_unit: float
    c_fine: float
    v_mid: float
    v_scale: float


# bounds of the fit, in F, V and a fraction
LOWER = Parameters(c_fixed=1e-15, c_unit=1e-16, c_fine=1e-16, v_mid=-1.0, v_scale=0.02)
UPPER = Parameters(c_fixed=1e-11, c_unit=1e-12, c_fine=1e-12, v_mid=3.0, v_scale=5.0)
SCALE = Parameters(c_fixed=1e-12, c_unit=1e-13, c_fine=1e-13, v_mid=1.0, v_scale=1.0)


# ----------------------------------------------------------------------------
#  Points
# ----------------------------------------------------------------------------

def points(rows, name="points"):
    """Rows of (code, vtune in V, frequency in Hz) as three arrays, checked.

    Codes are whole numbers 0 to 7 and frequencies positive and finite; a point may not
    appear twice. Raises on an empty, ragged or non-numeric table.
    """
    if rows is None:
        raise MeasurementError(f"{name} are missing")
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} must be rows of (code, vtune, frequency)") from error
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
        raise MeasurementError(f"{name} must be rows of (code, vtune, frequency), got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise MeasurementError(f"{name} row {row} is not finite: {table[row].tolist()}")
    codes, tunes, hertz = table.T
    if np.any(codes != np.round(codes)) or np.any((codes < 0) | (codes > 7)):
        raise MeasurementError(f"{name} hold a code outside 0 to 7")
    if np.any(hertz <= 0.0):
        raise MeasurementError(f"{name} hold a frequency that is not positive")
    keys = point_keys(codes, tunes)
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"{name} hold a point twice")
    return codes.astype(int), tunes, hertz


def point_keys(codes, tunes):
    return list(zip(np.asarray(codes, dtype=int).tolist(), np.round(tunes, TUNE_DECIMALS).tolist()))


def disjoint(fit_rows, check_rows):
    """Raises when a check point (code and vtune) is also a fit point."""
    fit = set(point_keys(*points(fit_rows, "fit points")[:2]))
    shared = [key for key in point_keys(*points(check_rows, "check points")[:2]) if key in fit]
    if shared:
        raise MeasurementError(f"check points {shared} are fit points too")


# ----------------------------------------------------------------------------
#  The model's equation
# ----------------------------------------------------------------------------

def tank_farad(parameters, codes, tunes):
    """Tank capacitance of the model at codes and vtune, as model/lomvco.va computes it."""
    p = Parameters(*parameters)
    codes = np.asarray(codes, dtype=float)
    tunes = np.asarray(tunes, dtype=float)
    return p.c_fixed + p.c_unit * codes + p.c_fine * np.tanh((tunes - p.v_mid) / p.v_scale)


def model_hertz(parameters, codes, tunes, inductance):
    """Frequency of the model in Hz at codes and vtune, for a tank inductance in H."""
    henry = positive("inductance", inductance)
    farad = tank_farad(parameters, codes, tunes)
    if np.any(farad <= 0.0):
        raise MeasurementError("the model's tank capacitance is not positive")
    return 1.0 / (2.0 * math.pi * np.sqrt(henry * farad))


# ----------------------------------------------------------------------------
#  Fit
# ----------------------------------------------------------------------------

def falls_with_tune(codes, tunes, hertz):
    """Raises unless the frequency of each code falls strictly as vtune rises."""
    for code in sorted(set(codes.tolist())):
        mine = codes == code
        order = np.argsort(tunes[mine])
        steps = np.diff(hertz[mine][order])
        if np.any(steps >= 0.0):
            raise MeasurementError(f"the tune curve of code {code} is not monotonic")


def _start(codes, tunes, hertz, inductance):
    farad = 1.0 / ((2.0 * math.pi * hertz) ** 2 * inductance)
    tune_mid = 0.5 * (tunes.min() + tunes.max())
    tune_span = max(tunes.max() - tunes.min(), 0.1)
    basis = np.column_stack((np.ones_like(farad), codes, np.tanh((tunes - tune_mid) / (0.5 * tune_span))))
    (c_fixed, c_unit, c_fine), *_ = np.linalg.lstsq(basis, farad, rcond=None)
    guess = Parameters(c_fixed, c_unit, c_fine, tune_mid, 0.5 * tune_span)
    return np.clip(guess, np.array(LOWER) * 1.001, np.array(UPPER) * 0.999)


def fit(rows, inductance):
    """Parameters of the model fitted to rows of (code, vtune in V, frequency in Hz).

    Least squares on the relative frequency error. Each code's points must fall with vtune,
    the rows must hold at least two points more than the model has parameters, three
    vtunes of one code with b2 low and of one with b2 high, and two codes of each b2. The
    fit fails when it does not converge, leaves an rms error above 0.5% (half the model
    row), or gives a tune curve that does not fall over the tune range of the rows.
    """
    codes, tunes, hertz = points(rows, "fit points")
    henry = positive("inductance", inductance)
    if codes.size < len(Parameters._fields) + 2:
        raise MeasurementError(f"{codes.size} fit points for {len(Parameters._fields)} parameters")
    for level in (0, 1):
        side = (codes // 4) == level
        if len(set(codes[side].tolist())) < 2:
            raise MeasurementError(f"the fit points hold fewer than two codes with b2 = {level}")
        if max((len(set(tunes[side & (codes == code)].tolist())) for code in set(codes[side].tolist())),
               default=0) < 3:
            raise MeasurementError(f"no code with b2 = {level} has three vtunes among the fit points")
    falls_with_tune(codes, tunes, hertz)

    scale = np.array(SCALE)

    def residual(relative):
        return model_hertz(relative * scale, codes, tunes, henry) / hertz - 1.0

    start = _start(codes, tunes, hertz, henry) / scale
    result = least_squares(residual, start, bounds=(np.array(LOWER) / scale, np.array(UPPER) / scale),
                           x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasurementError(f"the fit did not converge: {result.message}")
    parameters = Parameters(*(result.x * scale).tolist())
    rms = math.sqrt(float(np.mean(result.fun ** 2)))
    if rms > MAX_FIT_RMS:
        raise MeasurementError(f"the fit leaves an rms error of {100 * rms:.3g}%")

    grid = np.linspace(tunes.min(), tunes.max(), MONOTONIC_GRID)
    for code in CODES:
        if np.any(np.diff(model_hertz(parameters, np.full_like(grid, code), grid, henry)) >= 0.0):
            raise MeasurementError(f"the fitted tune curve of code {code} is not monotonic")
    return parameters


# ----------------------------------------------------------------------------
#  Check
# ----------------------------------------------------------------------------

class Agreement(NamedTuple):
    error_pct: float
    worst: tuple
    errors: dict


def agreement(model_rows, transistor_rows):
    """Worst relative error in % of the model against the transistors at the same points.

    Both tables must hold exactly the same points. errors maps each (code, vtune) to its
    signed error in %, positive where the model is high.
    """
    model_codes, model_tunes, model_hz = points(model_rows, "model points")
    codes, tunes, hertz = points(transistor_rows, "transistor points")
    model = dict(zip(point_keys(model_codes, model_tunes), model_hz.tolist()))
    transistors = dict(zip(point_keys(codes, tunes), hertz.tolist()))
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise MeasurementError(f"points {missing} are not in both tables")
    errors = {key: 100.0 * (model[key] / transistors[key] - 1.0) for key in transistors}
    worst = max(errors, key=lambda key: abs(errors[key]))
    return Agreement(abs(errors[worst]), worst, errors)
