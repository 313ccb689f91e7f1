# ============================================================================
#  codestep.py  amplitude dip and settling after a band code step
# ============================================================================

from dataclasses import dataclass

import numpy as np

from .checks import MeasurementError, finite, positive, trace, window
from .waveform import diff_peak, envelope, frequency, zero_crossings

AMPLITUDE_BAND = 0.02
FREQUENCY_BAND = 1e-3
MIN_CYCLES = 4
LOGIC_MARGIN = 0.25
EDGE_LIMITS = (0.1, 0.9)


@dataclass(frozen=True)
class CodeStep:
    amp_before: float
    amp_after: float
    amp_low: float
    t_low: float
    dip: float
    dip_pct: float
    t_amp: float
    f_before: float
    f_after: float
    f_min: float
    f_max: float
    t_freq: float


# ----------------------------------------------------------------------------
#  Cycle by cycle
# ----------------------------------------------------------------------------

def _inside(t, v, t_start, t_stop):
    t, v = trace(t, v)
    start, stop = window(t, t_start, t_stop)
    kept = (t >= start) & (t <= stop)
    return t[kept], v[kept]


def cycle_amplitudes(t, v, t_start, t_stop):
    """Amplitude of each cycle in [t_start, t_stop], as (times, amplitudes).

    Each value is the mean of two neighbouring half-cycle peaks of |v|, so a differential
    offset does not read as a change of amplitude. Its time is the mean of the two peak times.
    """
    times, peaks = envelope(*_inside(t, v, t_start, t_stop))
    if peaks.size < MIN_CYCLES + 1:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds {peaks.size} whole half cycles, "
            f"at least {MIN_CYCLES + 1} needed")
    return 0.5 * (times[:-1] + times[1:]), 0.5 * (peaks[:-1] + peaks[1:])


def cycle_frequencies(t, v, t_start, t_stop):
    """Frequency of each whole cycle in [t_start, t_stop], as (cycle centres, Hz).

    A cycle runs from one rising zero crossing of v to the next.
    """
    crossings = zero_crossings(*_inside(t, v, t_start, t_stop), "rising")
    if crossings.size < MIN_CYCLES + 1:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s holds {crossings.size} rising crossings, "
            f"at least {MIN_CYCLES + 1} needed")
    return 0.5 * (crossings[:-1] + crossings[1:]), 1.0 / np.diff(crossings)


# ----------------------------------------------------------------------------
#  Settling and dip
# ----------------------------------------------------------------------------

def settle_time(times, values, final, band, t_from):
    """Time from t_from until values stay within final x (1 +- band) for good.

    The entry into the band is interpolated between the last value outside it and the next.
    Raises when no value after t_from lies outside the band (no step to time) or the last
    value is still outside it.
    """
    times, values = trace(times, values, name="values")
    target = finite("final", final)
    tolerance = positive("band", band) * abs(target)
    start = finite("t_from", t_from)

    after = times >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"fewer than 2 values after {start:.6g} s")
    times, error = times[after], values[after] - target
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        raise MeasurementError(f"values never leave the band of {band:g} about {target:.6g}")
    last = int(outside[-1])
    if last == times.size - 1:
        raise MeasurementError(f"values end outside the band of {band:g} about {target:.6g}")

    # cross the band edge on the side where the last outside value lies
    edge = np.copysign(tolerance, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


def lowest_after(times, values, t_from):
    """Time and value of the lowest value at or after t_from."""
    times, values = trace(times, values, min_length=1, name="values")
    start = finite("t_from", t_from)
    after = np.flatnonzero(times >= start)
    if after.size == 0:
        raise MeasurementError(f"no values after {start:.6g} s")
    index = int(after[np.argmin(values[after])])
    return float(times[index]), float(values[index])


def band_code(t, bits, at, high):
    """Band code from its bit waveforms, most significant first, at time at for a high of high.

    A bit between a quarter and three quarters of high is an error, not a guess.
    """
    level = positive("high", high)
    moment = finite("at", at)
    if not bits:
        raise MeasurementError("no bit waveforms")
    code = 0
    for index, bit in enumerate(bits):
        time, volts = trace(t, bit, min_length=2, name=f"bit {index}")
        if not time[0] <= moment <= time[-1]:
            raise MeasurementError(
                f"{moment:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
        fraction = float(np.interp(moment, time, volts)) / level
        if LOGIC_MARGIN < fraction < 1.0 - LOGIC_MARGIN:
            raise MeasurementError(f"bit {index} is at {fraction:.2f} of high at {moment:.6g} s")
        code = 2 * code + int(fraction >= 0.5)
    return code


def edge_time(t, v, high, t_from):
    """10 to 90 % time of the first logic edge of v after t_from, for a logic high of high.

    The edge rises when v is low at t_from and falls when it is high. Raises when v is between
    the levels at t_from or does not complete its edge.
    """
    time, volts = trace(t, v)
    level = positive("high", high)
    start = finite("t_from", t_from)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"fewer than 2 samples after {start:.6g} s")
    time, fraction = time[after], volts[after] / level

    low_limit, high_limit = EDGE_LIMITS
    if fraction[0] <= low_limit:
        first, last = low_limit, high_limit
    elif fraction[0] >= high_limit:
        fraction, first, last = -fraction, -high_limit, -low_limit
    else:
        raise MeasurementError(f"v is at {fraction[0]:.2f} of high at {start:.6g} s")

    def crossing(limit, begin):
        index = begin + int(np.argmax(fraction[begin:] >= limit))
        if fraction[index] < limit:
            raise MeasurementError(f"v does not complete its edge after {start:.6g} s")
        share = (limit - fraction[index - 1]) / (fraction[index] - fraction[index - 1])
        return index, time[index - 1] + share * (time[index] - time[index - 1])

    index, begin_time = crossing(first, 1)
    return float(crossing(last, index)[1] - begin_time)


# ----------------------------------------------------------------------------
#  One code step
# ----------------------------------------------------------------------------

def code_step(t, v, t_step, before, final, amplitude_band=AMPLITUDE_BAND,
              frequency_band=FREQUENCY_BAND):
    """Amplitude and frequency figures of one code step of the tank voltage v.

    before and final are (start, stop) windows of the settled oscillation ahead of the step
    and at the end of the run. The dip is the lower of the two settled amplitudes less the
    lowest cycle amplitude after t_step, so it is negative when the envelope stays above
    both. f_min and f_max are the extreme cycle frequencies after t_step. The settling times
    run from t_step.
    """
    t, v = trace(t, v)
    step = finite("t_step", t_step)
    before_start, before_stop = window(t, *before)
    final_start, final_stop = window(t, *final)
    if not before_stop <= step < final_start:
        raise MeasurementError(
            f"t_step {step:.6g} s must lie between the window before ({before_stop:.6g} s) "
            f"and the final window ({final_start:.6g} s)")

    amp_before = diff_peak(t, v, before_start, before_stop)
    amp_after = diff_peak(t, v, final_start, final_stop)
    f_before = frequency(t, v, before_start, before_stop)
    f_after = frequency(t, v, final_start, final_stop)

    times, amplitudes = cycle_amplitudes(t, v, step, t[-1])
    t_low, amp_low = lowest_after(times, amplitudes, step)
    reference = min(amp_before, amp_after)
    t_amp = settle_time(times, amplitudes, amp_after, amplitude_band, step)

    centres, hertz = cycle_frequencies(t, v, step, t[-1])
    t_freq = settle_time(centres, hertz, f_after, frequency_band, step)

    return CodeStep(amp_before=amp_before, amp_after=amp_after, amp_low=amp_low,
                    t_low=t_low - step, dip=reference - amp_low,
                    dip_pct=100.0 * (reference - amp_low) / reference, t_amp=t_amp,
                    f_before=f_before, f_after=f_after, f_min=float(np.min(hertz)),
                    f_max=float(np.max(hertz)), t_freq=t_freq)
