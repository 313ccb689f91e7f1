# ============================================================================
#  chain.py  cycle errors, quadrature and duty of the divider chain
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .checks import MeasurementError, trace, window
from .waveform import zero_crossings

TOLERANCE = 0.25
MIN_CLOCK_CYCLES = 8


@dataclass
class ChainFigures:
    errors: int
    i_errors: int
    q_errors: int
    clock_errors: int
    lag_errors: int
    quadrature_deg: float
    duty_pct: float
    clock_cycles: int


def _edges(t, v, t_start, t_stop, direction="rising", required=True):
    # an output that never toggles has no edges, which the error counts show
    try:
        edges = zero_crossings(t, v, direction)
    except MeasurementError:
        if required:
            raise
        return np.array([])
    return edges[(edges >= t_start) & (edges <= t_stop)]


def input_phase(edges, times):
    """Input cycles elapsed at each of times, counted from the first input edge.

    The phase is interpolated linearly between the input's rising edges; a time
    outside them has no phase and raises.
    """
    times = np.asarray(times, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two input edges")
    if times.size and (times.min() < edges[0] or times.max() > edges[-1]):
        raise MeasurementError("an output edge lies outside the input's edges")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def cycle_errors(input_edges, output_edges, ratio, expected):
    """Output cycles not ratio input periods long, and cycles missing from expected.

    Each cycle between two rising output edges must last ratio input periods
    within a quarter of an input period. Cycles that should have been seen in
    the window (expected) but were not count as errors too, so a stopped or
    slow output fails.
    """
    if len(output_edges) < 2:
        return expected
    lengths = np.diff(input_phase(input_edges, output_edges))
    wrong = int(np.count_nonzero(np.abs(lengths - ratio) > TOLERANCE))
    return wrong + max(0, expected - len(lengths))


def quadrature(i_edges, q_edges):
    """Lag of Q behind I in degrees of the I period, one value a whole I cycle.

    For each I cycle the first Q rising edge after the I edge gives the lag;
    a cycle with no Q edge inside it has no lag (nan).
    """
    lags = []
    for start, stop in zip(i_edges[:-1], i_edges[1:]):
        inside = q_edges[(q_edges > start) & (q_edges <= stop)]
        lags.append(360.0 * (inside[0] - start) / (stop - start) if inside.size else np.nan)
    return np.array(lags)


def quadrature_error_deg(t, vi, vq, t_start, t_stop, min_cycles=4):
    """Mean lag of Q behind I over [t_start, t_stop], less 90 degrees.

    Raises when fewer than min_cycles whole I cycles are seen or when Q does
    not lag I by 0 to 180 degrees in every one of them.
    """
    trace(t, vi, name="I")
    trace(t, vq, name="Q")
    window(t, t_start, t_stop)
    lags = quadrature(_edges(t, vi, t_start, t_stop), _edges(t, vq, t_start, t_stop))
    if lags.size < min_cycles:
        raise MeasurementError(f"{lags.size} whole I cycles, {min_cycles} needed")
    if not np.all((lags > 0) & (lags < 180)):
        raise MeasurementError("Q does not lag I in every cycle")
    return float(np.mean(lags) - 90.0)


def _half_rate_errors(t, input_edges, vi, vq):
    """Cycle errors of I and of Q, and Q's lag a cycle, between the second and last
    but one input edges, so that every output edge has an input phase."""
    i_edges = _edges(t, vi, input_edges[1], input_edges[-2], required=False)
    q_edges = _edges(t, vq, input_edges[1], input_edges[-2], required=False)
    expected = (len(input_edges) - 3) // 2 - 1
    return (cycle_errors(input_edges, i_edges, 2, expected),
            cycle_errors(input_edges, q_edges, 2, expected),
            quadrature(i_edges, q_edges))


def duty_pct(t, v, t_start, t_stop):
    """Mean high time over period of v (centred on zero), in percent, whole cycles only."""
    rising = _edges(t, v, t_start, t_stop, "rising")
    falling = _edges(t, v, t_start, t_stop, "falling")
    duties = []
    for start, stop in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > start) & (falling < stop)]
        if fall.size != 1:
            raise MeasurementError("clk_div has not exactly one falling edge in a cycle")
        duties.append((fall[0] - start) / (stop - start))
    if not duties:
        raise MeasurementError("no whole clk_div cycle for the duty")
    return 100.0 * float(np.mean(duties))


def chain_figures(t, vin, vi, vq, vclk, t_start, t_stop):
    """Errors, quadrature and duty of one chain run over [t_start, t_stop].

    vin is the chain's differential input, vi and vq the differential I and Q
    outputs, and vclk clk_div less half its supply. The window must hold at
    least 8 clk_div cycles of the input, or the run is too short to judge.
    """
    for name, v in (("input", vin), ("I", vi), ("Q", vq), ("clk_div", vclk)):
        trace(t, v, name=name)
    window(t, t_start, t_stop)

    input_edges = _edges(t, vin, t_start, t_stop)
    periods = len(input_edges) - 1
    if periods // 16 < MIN_CLOCK_CYCLES:
        raise MeasurementError(
            f"the window holds {periods} input periods, under {16 * MIN_CLOCK_CYCLES}")

    i_errors, q_errors, lags = _half_rate_errors(t, input_edges, vi, vq)
    clock_edges = _edges(t, vclk, input_edges[1], input_edges[-2], required=False)
    clock_errors = cycle_errors(input_edges, clock_edges, 16, (periods - 2) // 16 - 1)

    lag_errors = int(np.count_nonzero(~((lags > 0) & (lags < 180))))
    good = lags[(lags > 0) & (lags < 180)]
    quadrature_deg = float(np.mean(good) - 90.0) if good.size else float("nan")

    try:
        duty = duty_pct(t, vclk, clock_edges[0], clock_edges[-1])
    except (IndexError, MeasurementError):
        duty = float("nan")

    errors = i_errors + q_errors + clock_errors + lag_errors
    if errors == 0 and not (np.isfinite(quadrature_deg) and np.isfinite(duty)):
        raise MeasurementError("a chain run without errors gave no quadrature or duty")
    return ChainFigures(errors, i_errors, q_errors, clock_errors, lag_errors,
                        quadrature_deg, duty, max(0, len(clock_edges) - 1))


def divides(t, vin, vi, vq, t_start, t_stop):
    """True when every I and Q cycle in the window lasts 2 input periods and Q lags I."""
    input_edges = _edges(t, vin, t_start, t_stop)
    span = len(input_edges) - 3
    if span < 8:
        raise MeasurementError(f"{span} input periods in the window, 8 needed")
    i_errors, q_errors, lags = _half_rate_errors(t, input_edges, vi, vq)
    return i_errors + q_errors == 0 and lags.size > 0 and bool(np.all((lags > 0) & (lags < 180)))


def sensitivity(passed):
    """Least amplitude from which every larger one divides, or None when the largest fails.

    passed maps input amplitude to whether the prescaler divided there.
    """
    if not passed:
        raise MeasurementError("no amplitudes")
    least = None
    for amplitude in sorted(passed, reverse=True):
        if not passed[amplitude]:
            break
        least = amplitude
    return least
