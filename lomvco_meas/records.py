# ============================================================================
#  records.py  tuning curves and band selection from the model
# ============================================================================

from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, finite


class Selection(NamedTuple):
    target: float
    code: int
    vtune: float


def _curve(code, tunes, hertz):
    try:
        tunes = np.asarray(tunes, dtype=float)
        hertz = np.asarray(hertz, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the curve of code {code} is not numeric") from error
    if tunes.ndim != 1 or tunes.shape != hertz.shape or tunes.size < 2:
        raise MeasurementError(f"the curve of code {code} needs two equal columns of 2 points or more")
    if not (np.all(np.isfinite(tunes)) and np.all(np.isfinite(hertz))):
        raise MeasurementError(f"the curve of code {code} holds a value that is not finite")
    if np.any(np.diff(tunes) <= 0.0):
        raise MeasurementError(f"the vtune of code {code} does not rise")
    if np.any(np.diff(hertz) >= 0.0):
        raise MeasurementError(f"the frequency of code {code} does not fall with vtune")
    return tunes, hertz


def kvco_curve(tunes, hertz, code=0):
    """df/dvtune in Hz/V at each point of a falling tune curve, by central differences."""
    tunes, hertz = _curve(code, tunes, hertz)
    return np.gradient(hertz, tunes)


def band_select(curves, targets, center):
    """The code for each target frequency, and the vtune at which it reaches it.

    curves maps each code to (vtune, Hz) of its tune curve. Of the codes whose curve
    covers a target, the one whose vtune lies nearest center is taken, the lower code on a
    tie. Raises when a target lies in no code's range.
    """
    if not curves:
        raise MeasurementError("no tune curves to select from")
    center = finite("center", center)
    checked = {int(code): _curve(code, *curve) for code, curve in curves.items()}
    selections = []
    for target in targets:
        target = finite("target", target)
        found = []
        for code, (tunes, hertz) in sorted(checked.items()):
            if hertz[-1] <= target <= hertz[0]:
                vtune = float(np.interp(target, hertz[::-1], tunes[::-1]))
                found.append((abs(vtune - center), code, vtune))
        if not found:
            raise MeasurementError(f"no code reaches {target / 1e9:.4g} GHz")
        _, code, vtune = min(found)
        selections.append(Selection(target, code, vtune))
    return selections
