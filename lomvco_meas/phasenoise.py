# ============================================================================
#  phasenoise.py  phase-noise estimate by term at the steepest point
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from .checks import MeasurementError, positive, trace, window
from .leeson import (carrier_power_w, corner_crossing, fm_dbc, leeson_dbc, noise_factor_from_psd,
                     sum_dbc)
from .netlist import load_listing, tail_devices
from .rawfile import device_noise, load_noise_raw, named_noise
from .tune import cycle_mean, cycle_means
from .waveform import diff_peak, zero_crossings
from .wrdata import load_wrdata

CODES = (0, 4, 7)
SENSE_OHM = 1.0
CHORD_V = 0.05
TUNE_RANGE = (0.2, 1.0)
CHORD_STEP_V = 0.001
SEARCH_SHORTFALL = 0.03          # the deck's chord against the ramp's steepest
SIDE_TOLERANCE_V = 1e-3          # pair runs against search +- 25 mV
BIAS = ("294u", "306u")
BIAS_STEP = 0.04                 # 294 to 306 uA of 300 uA
INJECT_A = 100e-6
BEAT_HZ = 300e6
TUNE_WINDOW = (8e-9, 14e-9)
PUSH_WINDOW = (8e-9, 18e-9)
MIN_FIT_CYCLES = 12
TERMS = ("core", "tune", "tail_flicker", "tail_white", "tail_fold", "total")
GATES = ("v(xdut.xfine.gp)", "v(xdut.xfine.gn)")
COLUMNS = ("time", "v(xdut.p)", "v(xdut.n)") + GATES + ("v(vtune)",)


@dataclass(frozen=True)
class PhaseNoiseTerms:
    """Terms of the phase-noise estimate in dBc/Hz on the offsets of the noise runs."""

    offsets: np.ndarray
    core: np.ndarray
    tune: np.ndarray
    tail_flicker: np.ndarray
    tail_white: np.ndarray
    tail_fold: np.ndarray
    total: np.ndarray
    source: np.ndarray
    corner_hz: float
    code: int
    tune_v: float
    f0_hz: float
    q: float
    rp_ohm: float
    amplitude_v: float
    noise_factor: float
    kvco_hz_per_v: float
    ramp_kvco_hz_per_v: float
    push_hz_per_a: float
    fold_hz_per_a: float
    fold_density_a: float
    tail_flicker_a: np.ndarray
    gate_offset_v: float
    drift: float

    def at(self, term, offset):
        """One term at offset Hz, interpolated on log frequency as the bench does."""
        if term not in TERMS + ("source",):
            raise MeasurementError(f"no term {term!r}; terms are {', '.join(TERMS)}")
        return self._interpolate(getattr(self, term), offset)

    def tail_flicker_density(self, offset):
        """Tail flicker current at ct in A/sqrt(Hz) at offset Hz."""
        return self._interpolate(self.tail_flicker_a, offset)

    def _interpolate(self, values, offset):
        delta = positive("offset", offset)
        if not self.offsets[0] <= delta <= self.offsets[-1]:
            raise MeasurementError(
                f"offset {delta:g} Hz is outside the noise runs ({self.offsets[0]:g} to "
                f"{self.offsets[-1]:g} Hz)")
        return float(np.interp(np.log10(delta), np.log10(self.offsets), values))


# ----------------------------------------------------------------------------
#  Steepest chord of a tune ramp
# ----------------------------------------------------------------------------

def ramp_curve(t, tank, gate_mean):
    """Frequency against the cycle mean of the gates on a rising ramp, as (gate V, Hz).

    Each cycle runs from one rising crossing of tank to the next. The curve starts at the
    lowest gate mean, where the ramp takes over from the start-up, and must rise from there.
    """
    t, tank = trace(t, tank, name="tank")
    t, gate_mean = trace(t, gate_mean, name="gate_mean")
    crossings = zero_crossings(t, tank, "rising")
    if crossings.size < MIN_FIT_CYCLES:
        raise MeasurementError(f"the ramp holds {crossings.size} rising crossings")
    centres, gates = cycle_means(t, gate_mean, tank, crossings[0], crossings[-1])
    hertz = 1.0 / np.diff(crossings)
    if centres.size != hertz.size:
        raise MeasurementError("the ramp's cycles and gate means differ in number")
    first = int(np.argmin(gates))
    gates, hertz = gates[first:], hertz[first:]
    if gates.size < 2 or np.any(np.diff(gates) <= 0.0):
        raise MeasurementError("the gate mean does not rise through the ramp")
    return gates, hertz


def ramp_chords(gates, hertz, tune_range=TUNE_RANGE, chord=CHORD_V, step=CHORD_STEP_V):
    """Slopes in Hz/V of chord-wide secants of the ramp's curve, as (centres, slopes).

    Centres run every step so that every chord lies inside tune_range; the ramp must cover
    the whole range.
    """
    low, high = tune_range
    if gates[0] > low or gates[-1] < high:
        raise MeasurementError(
            f"the ramp covers {gates[0]:.3f} to {gates[-1]:.3f} V, not {low} to {high} V")
    count = int(round((high - low - chord) / step)) + 1
    centres = low + chord / 2.0 + step * np.arange(count)
    slopes = (np.interp(centres + chord / 2.0, gates, hertz)
              - np.interp(centres - chord / 2.0, gates, hertz)) / chord
    return centres, slopes


def steepest_chord(centres, slopes):
    """(centre, slope) of the chord of largest |slope|; the first one wins a tie."""
    index = int(np.argmax(np.abs(slopes)))
    return float(centres[index]), float(slopes[index])


def check_search(centres, slopes, chosen, shortfall=SEARCH_SHORTFALL):
    """Ramp slope at the deck's chosen centre; raises when it falls short of the steepest."""
    _, steepest = steepest_chord(centres, slopes)
    if not centres[0] - 1e-9 <= chosen <= centres[-1] + 1e-9:
        raise MeasurementError(f"the chosen point {chosen:g} V has a chord outside the tune range")
    slope = float(np.interp(chosen, centres, slopes))
    if abs(slope) < (1.0 - shortfall) * abs(steepest):
        raise MeasurementError(
            f"the chord at {chosen:g} V has {slope / 1e6:.1f} MHz/V on the ramp, the steepest "
            f"{steepest / 1e6:.1f} MHz/V")
    return slope


# ----------------------------------------------------------------------------
#  Settled runs
# ----------------------------------------------------------------------------

def cycle_fit(t, tank, t_start, t_stop, beat_hz=None):
    """Frequency at the window's centre, change across it and deviation at a beat, in Hz.

    Cycle frequencies between rising crossings are fitted by least squares with a quadratic
    in time and, when beat_hz is given, a sinusoid at beat_hz whose peak is the deviation
    (0 without a beat). Cycles must number at least 12 and, with a beat, span one period.
    """
    t, tank = trace(t, tank, name="tank")
    start, stop = window(t, t_start, t_stop)
    crossings = zero_crossings(t, tank, "rising")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < MIN_FIT_CYCLES + 1:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds {crossings.size} rising crossings, "
            f"{MIN_FIT_CYCLES + 1} needed")
    centres = 0.5 * (crossings[1:] + crossings[:-1])
    hertz = 1.0 / np.diff(crossings)
    middle = 0.5 * (start + stop)
    elapsed = centres - middle
    columns = [np.ones_like(elapsed), elapsed, elapsed**2]
    if beat_hz is not None:
        beat = positive("beat_hz", beat_hz)
        if beat * (crossings[-1] - crossings[0]) < 1.0:
            raise MeasurementError(f"the window holds less than one period of {beat:g} Hz")
        columns += [np.cos(2 * math.pi * beat * centres), np.sin(2 * math.pi * beat * centres)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, hertz, rcond=None)
    deviation = float(np.hypot(*coefficients[3:5])) if beat_hz is not None else 0.0
    return float(coefficients[0]), float(coefficients[1] * (stop - start)), deviation


def settled_run(path, limits, inject_hz=None):
    """Readings of one settled run over limits (start, stop) in s.

    Returns frequency (Hz), change across the window (Hz), differential peak (V), mean of
    the fine gates and of vtune (V) over whole cycles, and the peak deviation (Hz) at the
    beat between inject_hz and twice the run's frequency (0 without injection).
    """
    trace_ = load_wrdata(path)
    missing = [name for name in COLUMNS if name not in trace_]
    if missing:
        raise MeasurementError(f"{path}: column {missing[0]} is missing")
    t = trace_["time"]
    tank = trace_["v(xdut.p)"] - trace_["v(xdut.n)"]
    start, stop = limits
    hertz, change, _ = cycle_fit(t, tank, start, stop)
    deviation = 0.0
    if inject_hz is not None:
        beat = positive("inject_hz", inject_hz) - 2.0 * hertz
        hertz, change, deviation = cycle_fit(t, tank, start, stop, beat)
    gates = 0.5 * (trace_[GATES[0]] + trace_[GATES[1]])
    return {
        "hertz": hertz, "change": change, "peak": diff_peak(t, tank, start, stop),
        "gate": cycle_mean(t, gates, tank, start, stop),
        "vtune": cycle_mean(t, trace_["v(vtune)"], tank, start, stop),
        "deviation": deviation,
    }


# ----------------------------------------------------------------------------
#  Run log
# ----------------------------------------------------------------------------

def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error


def log_value(log, name):
    """The one value printed as 'name = value' in the deck's log; raises unless exactly one."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} values of {name} in run.log, 1 expected")
    return positive(name, found[0])


# ----------------------------------------------------------------------------
#  Terms
# ----------------------------------------------------------------------------

def phase_noise_terms(folder, code, kelvin):
    """Every term of the phasenoise bench's estimate for one code at its steepest point.

    folder holds the bench's outputs for one corner, code is 0, 4 or 7 and kelvin the run's
    temperature. The terms are those that benches/phasenoise_post.py prints at 1 MHz: the
    core's white floor by Leeson, the fine cell's FM term at the settled Kvco, the tail's
    flicker and white noise at the pushing, and the tail's white noise near 2 f0 folded by
    the injected conversion, both sidebands counted. Kvco, pushing and the conversion are
    taken as flat over offset. Raises on a missing or garbled input.
    """
    folder = Path(folder)
    temperature = positive("kelvin", kelvin)
    log = read_log(folder)
    tail = log_value(log, f"itail_c{code}_ma") * 1e-3
    point = log_value(log, f"search_c{code}_v")
    inject_hz = log_value(log, f"inject_c{code}_hz")

    # steepest chord of the ramp
    ramp = load_wrdata(folder / f"phasenoise_ramp_c{code}.txt")
    missing = [name for name in COLUMNS if name not in ramp]
    if missing:
        raise MeasurementError(f"{folder}: ramp column {missing[0]} is missing")
    gates, hertz = ramp_curve(ramp["time"], ramp["v(xdut.p)"] - ramp["v(xdut.n)"],
                              0.5 * (ramp[GATES[0]] + ramp[GATES[1]]))
    centres, slopes = ramp_chords(gates, hertz)
    check_search(centres, slopes, point)
    ramp_kvco = steepest_chord(centres, slopes)[1]

    # loaded tank and the pair's white noise
    tank = load_wrdata(folder / f"phasenoise_tank_c{code}.txt")
    frequency, conductance, susceptance = tank["frequency"], tank["gtank"], tank["btot"]
    f_small = float(zero_crossings(frequency, susceptance, "rising")[0])
    rp = 1.0 / positive("tank conductance", np.interp(f_small, frequency, conductance))
    slope = float(np.interp(f_small, frequency, np.gradient(susceptance, frequency)))
    q = positive("tank Q", f_small * slope * rp / 2.0)
    pair = load_wrdata(folder / f"phasenoise_pair_c{code}.txt")
    white_band = pair["onoise_spectrum"][pair["frequency"] >= 1e8]
    if white_band.size == 0:
        raise MeasurementError(f"{folder}: the pair noise run does not reach 100 MHz")
    white = float(np.median(white_band**2)) / SENSE_OHM**2 / 4.0
    factor = noise_factor_from_psd(white + 4.0 * BOLTZMANN * temperature / rp, rp, temperature)

    # settled runs: tune slope against the gate means
    low = settled_run(folder / f"phasenoise_tran_c{code}_low.txt", TUNE_WINDOW)
    high = settled_run(folder / f"phasenoise_tran_c{code}_high.txt", TUNE_WINDOW)
    for run, side in ((low, -0.5), (high, 0.5)):
        if abs(run["vtune"] - (point + side * CHORD_V)) > SIDE_TOLERANCE_V:
            raise MeasurementError(
                f"code {code}: a tune run sits at {run['vtune']:.4f} V, "
                f"{point:g} V {side * CHORD_V * 1e3:+.0f} mV expected")
    kvco = (high["hertz"] - low["hertz"]) / (high["gate"] - low["gate"])

    # pushing at the point, each run taken back to its vtune by Kvco, and the fold
    bias = [settled_run(folder / f"phasenoise_tran_c{code}_i{current}.txt", PUSH_WINDOW,
                        inject_hz) for current in BIAS]
    for run in bias:
        if abs(run["vtune"] - point) > SIDE_TOLERANCE_V:
            raise MeasurementError(
                f"code {code}: a pushing run sits at {run['vtune']:.4f} V, {point:g} V expected")
    corrected = [run["hertz"] - kvco * (run["gate"] - run["vtune"]) for run in bias]
    push = (corrected[1] - corrected[0]) / (BIAS_STEP * tail)
    f0 = 0.5 * (bias[0]["hertz"] + bias[1]["hertz"])
    amplitude = 0.5 * (bias[0]["peak"] + bias[1]["peak"])
    fold = 0.5 * (bias[0]["deviation"] + bias[1]["deviation"]) / INJECT_A
    runs = [low, high] + bias
    gate_offset = max(abs(run["gate"] - run["vtune"]) for run in runs)
    drift = max(abs(run["change"]) for run in runs) / f0

    # noise densities against offset
    gate = load_noise_raw(folder / f"phasenoise_gate_c{code}.raw")
    offsets = gate["frequency"]
    tune_noise, _ = device_noise(gate, "n.xdut.xfine.")
    source_noise = named_noise(gate, ["rvt"])
    tap = load_noise_raw(folder / f"phasenoise_tap_c{code}.raw")
    if tap["frequency"].shape != offsets.shape or not np.allclose(tap["frequency"], offsets):
        raise MeasurementError(f"{folder}: the gate and tap noise runs differ in frequency")
    names = tail_devices(load_listing(folder / "phasenoise_listing.txt"), "vdd", "xdut.ct",
                         "n.xdut.")
    transimpedance = tap["onoise_spectrum"] / tap["inoise_spectrum"]
    total = named_noise(tap, names)
    flicker = named_noise(tap, [f"{name}_flicker" for name in names])
    tail_flicker = flicker / transimpedance
    tail_white = np.sqrt(np.clip(total**2 - flicker**2, 1e-60, None)) / transimpedance

    # tail noise near 2 f0, input-referred at ict as at baseband
    near = load_noise_raw(folder / f"phasenoise_fold_c{code}.raw")
    band = near["frequency"]
    if not band[0] <= 2.0 * f0 <= band[-1]:
        raise MeasurementError(
            f"{folder}: the fold noise run ({band[0]:g} to {band[-1]:g} Hz) misses 2 f0")
    near_tail = named_noise(near, names) / (near["onoise_spectrum"] / near["inoise_spectrum"])
    fold_density = float(np.interp(2.0 * f0, band, near_tail))

    # terms against offset
    power = carrier_power_w(amplitude, rp)
    core = np.array([leeson_dbc(f0, offset, q, power, factor, temperature) for offset in offsets])
    tune_term = fm_dbc(kvco, tune_noise, offsets)
    flicker_term = fm_dbc(push, tail_flicker, offsets)
    white_term = fm_dbc(push, tail_white, offsets)
    fold_term = fm_dbc(fold, np.full(offsets.size, fold_density), offsets) + 10.0 * np.log10(2.0)
    square = sum_dbc(core, tune_term, white_term, fold_term)

    return PhaseNoiseTerms(
        offsets=offsets, core=core, tune=tune_term, tail_flicker=flicker_term,
        tail_white=white_term, tail_fold=fold_term, total=sum_dbc(square, flicker_term),
        source=fm_dbc(kvco, source_noise, offsets),
        corner_hz=corner_crossing(offsets, flicker_term, square), code=code, tune_v=point,
        f0_hz=f0, q=q, rp_ohm=rp, amplitude_v=amplitude, noise_factor=factor,
        kvco_hz_per_v=kvco, ramp_kvco_hz_per_v=ramp_kvco, push_hz_per_a=push,
        fold_hz_per_a=fold, fold_density_a=fold_density, tail_flicker_a=tail_flicker,
        gate_offset_v=gate_offset, drift=drift)


def worst(terms, offset=1e6):
    """The terms whose total at offset is highest; the first one wins a tie."""
    if not terms:
        raise MeasurementError("no code to compare")
    totals = [term.at("total", offset) for term in terms]
    return terms[int(np.argmax(totals))]
