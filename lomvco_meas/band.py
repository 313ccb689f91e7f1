# ============================================================================
#  band.py  tuning range and code overlap of the bank
# ============================================================================

from typing import NamedTuple

import numpy as np

from .checks import MeasurementError

TUNE_DECIMALS = 9


class BandFigures(NamedTuple):
    f_low: float
    f_high: float
    overlap: float
    worst_pair: tuple


def _table(rows):
    if rows is None:
        raise MeasurementError("band table is missing")
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError("band table must hold rows of (code, vtune, frequency)") from error
    if table.ndim != 2 or table.shape[1] != 3:
        raise MeasurementError(f"band table must have 3 columns, got shape {table.shape}")
    if table.shape[0] < 4:
        raise MeasurementError(f"band table has {table.shape[0]} rows, at least 4 needed")
    if not np.all(np.isfinite(table)):
        row = int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])
        raise MeasurementError(f"band table row {row} is not finite: {table[row].tolist()}")
    if np.any(table[:, 0] != np.round(table[:, 0])) or np.any(table[:, 0] < 0):
        raise MeasurementError("codes must be whole numbers from 0 up")
    if np.any(table[:, 2] <= 0.0):
        raise MeasurementError("frequencies must be positive")
    return table


def _bands(table):
    codes = table[:, 0].astype(int)
    tunes = np.round(table[:, 1], TUNE_DECIMALS)
    tune_ends = (float(tunes.min()), float(tunes.max()))
    if tune_ends[0] == tune_ends[1]:
        raise MeasurementError("band table holds a single vtune, both ends are needed")

    present = sorted(set(codes.tolist()))
    missing = sorted(set(range(present[0], present[-1] + 1)) - set(present))
    if missing:
        raise MeasurementError(f"codes {missing} are missing from the band table")
    if len(present) < 2:
        raise MeasurementError("band table holds a single code, at least 2 needed")

    bands = {}
    for code, tune, freq in zip(codes.tolist(), tunes.tolist(), table[:, 2].tolist()):
        points = bands.setdefault(code, {})
        if tune in points:
            raise MeasurementError(f"code {code} appears twice at vtune {tune:g} V")
        points[tune] = freq

    for code, points in bands.items():
        for end in tune_ends:
            if end not in points:
                raise MeasurementError(f"code {code} has no point at the vtune end {end:g} V")
    return present, bands


def band_figures(rows):
    """Band figures from rows of (code, vtune in V, frequency in Hz), in any order.

    f_low and f_high are the lowest and highest frequency of the table. The overlap of codes
    c and c + 1 is min(high) - max(low) of their two ranges over vtune, negative for a gap,
    and overlap is the smallest of these, found at worst_pair. Every code must reach both vtune
    ends, and the frequency must fall from each code to the next at every common vtune.
    """
    table = _table(rows)
    codes, bands = _bands(table)

    overlaps = []
    for code in codes[:-1]:
        upper, lower = bands[code], bands[code + 1]
        for tune in sorted(set(upper) & set(lower)):
            if not lower[tune] < upper[tune]:
                raise MeasurementError(
                    f"frequency does not fall from code {code} to {code + 1} at vtune {tune:g} V "
                    f"({upper[tune]:.6g} Hz to {lower[tune]:.6g} Hz)")
        overlap = (min(max(upper.values()), max(lower.values()))
                   - max(min(upper.values()), min(lower.values())))
        overlaps.append(overlap)

    worst = int(np.argmin(overlaps))
    return BandFigures(
        f_low=float(table[:, 2].min()),
        f_high=float(table[:, 2].max()),
        overlap=float(overlaps[worst]),
        worst_pair=(codes[worst], codes[worst] + 1),
    )


def which_worst(rows):
    """Pair of adjacent codes (c, c + 1) with the smallest overlap."""
    return band_figures(rows).worst_pair
