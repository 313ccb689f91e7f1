# ============================================================================
#  phasenoise.py  phase-noise estimate by term against offset
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from .checks import MeasurementError, positive
from .leeson import (carrier_power_w, corner_crossing, fm_dbc, leeson_dbc, noise_factor_from_psd,
                     sum_dbc)
from .netlist import load_listing, tail_devices
from .rawfile import device_noise, load_noise_raw, named_noise
from .waveform import diff_peak, frequency, zero_crossings
from .wrdata import load_wrdata

SENSE_OHM = 1.0
TUNE = (0.575, 0.625)
BIAS = ("294u", "306u")
BIAS_STEP = 0.04                 # 294 to 306 uA of 300 uA
WINDOWS = ((14e-9, 17e-9), (17e-9, 20e-9))
TERMS = ("core", "tune", "tail_flicker", "tail_white", "total")


@dataclass(frozen=True)
class PhaseNoiseTerms:
    """Terms of the phase-noise estimate in dBc/Hz on the offsets of the noise runs."""

    offsets: np.ndarray
    core: np.ndarray
    tune: np.ndarray
    tail_flicker: np.ndarray
    tail_white: np.ndarray
    total: np.ndarray
    corner_hz: float
    f0_hz: float
    q: float
    kvco_hz_per_v: float
    push_hz_per_a: float

    def at(self, term, offset):
        """One term at offset Hz, interpolated on log frequency as the bench does."""
        if term not in TERMS:
            raise MeasurementError(f"no term {term!r}; terms are {', '.join(TERMS)}")
        delta = positive("offset", offset)
        if not self.offsets[0] <= delta <= self.offsets[-1]:
            raise MeasurementError(
                f"offset {delta:g} Hz is outside the noise runs ({self.offsets[0]:g} to "
                f"{self.offsets[-1]:g} Hz)")
        return float(np.interp(np.log10(delta), np.log10(self.offsets), getattr(self, term)))


# ----------------------------------------------------------------------------
#  Settled transients
# ----------------------------------------------------------------------------

def _settled_frequency_and_peak(path):
    trace = load_wrdata(path)
    for name in ("time", "v(xdut.p)", "v(xdut.n)"):
        if name not in trace:
            raise MeasurementError(f"{path}: column {name} is missing")
    t = trace["time"]
    tank = trace["v(xdut.p)"] - trace["v(xdut.n)"]
    start, stop = WINDOWS[0][0], WINDOWS[-1][1]
    return frequency(t, tank, start, stop), diff_peak(t, tank, start, stop)


def _tail_current_a(folder, code):
    path = Path(folder) / "run.log"
    try:
        log = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from error
    found = re.findall(rf"^itail_c{code}_ma = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} tail currents for code {code}, 1 expected")
    try:
        return positive(f"itail_c{code}_ma", found[0]) * 1e-3
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error


# ----------------------------------------------------------------------------
#  Terms
# ----------------------------------------------------------------------------

def phase_noise_terms(folder, code, kelvin):
    """Every term of the phasenoise bench's estimate at every offset of its noise runs.

    folder holds the bench's outputs for one corner, code is 4 or 0 and kelvin the run's
    temperature. The terms are those that benches/phasenoise_post.py prints at 1 MHz: the
    core's white floor by Leeson, the fine cell's FM term at the measured Kvco, and the tail's
    flicker and white noise at the measured pushing. Kvco and pushing come from settled runs
    and are taken as flat over offset. Raises on a missing or garbled input.
    """
    folder = Path(folder)
    temperature = positive("kelvin", kelvin)
    tail = _tail_current_a(folder, code)

    # loaded tank and the pair's white noise
    tank = load_wrdata(folder / f"phasenoise_tank_c{code}.txt")
    hertz, conductance, susceptance = tank["frequency"], tank["gtank"], tank["btot"]
    f_small = float(zero_crossings(hertz, susceptance, "rising")[0])
    rp = 1.0 / positive("tank conductance", np.interp(f_small, hertz, conductance))
    slope = float(np.interp(f_small, hertz, np.gradient(susceptance, hertz)))
    q = positive("tank Q", f_small * slope * rp / 2.0)
    pair = load_wrdata(folder / f"phasenoise_pair_c{code}.txt")
    white_band = pair["onoise_spectrum"][pair["frequency"] >= 1e8]
    if white_band.size == 0:
        raise MeasurementError(f"{folder}: the pair noise run does not reach 100 MHz")
    white = float(np.median(white_band**2)) / SENSE_OHM**2 / 4.0
    factor = noise_factor_from_psd(white + 4.0 * BOLTZMANN * temperature / rp, rp, temperature)

    # settled slopes: tune voltage and tail current
    tune_runs = [_settled_frequency_and_peak(folder / f"phasenoise_tran_c{code}_v{tune}.txt")
                 for tune in TUNE]
    bias_runs = [_settled_frequency_and_peak(folder / f"phasenoise_tran_c{code}_i{bias}.txt")
                 for bias in BIAS]
    kvco = (tune_runs[1][0] - tune_runs[0][0]) / (TUNE[1] - TUNE[0])
    push = (bias_runs[1][0] - bias_runs[0][0]) / (BIAS_STEP * tail)
    f0 = 0.5 * (bias_runs[0][0] + bias_runs[1][0])
    amplitude = 0.5 * (bias_runs[0][1] + bias_runs[1][1])

    # noise densities against offset
    gate = load_noise_raw(folder / f"phasenoise_gate_c{code}.raw")
    offsets = gate["frequency"]
    tune_noise, _ = device_noise(gate, "n.xdut.xfine.")
    tap = load_noise_raw(folder / f"phasenoise_tap_c{code}.raw")
    if tap["frequency"].shape != offsets.shape or not np.allclose(tap["frequency"], offsets):
        raise MeasurementError(f"{folder}: the gate and tap noise runs differ in frequency")
    transimpedance = tap["onoise_spectrum"] / tap["inoise_spectrum"]
    names = tail_devices(load_listing(folder / "phasenoise_listing.txt"), "vdd", "xdut.ct",
                         "n.xdut.")
    total = named_noise(tap, names)
    flicker = named_noise(tap, [f"{name}_flicker" for name in names])
    tail_flicker = flicker / transimpedance
    tail_white = np.sqrt(np.clip(total**2 - flicker**2, 1e-60, None)) / transimpedance

    # terms against offset
    power = carrier_power_w(amplitude, rp)
    core = np.array([leeson_dbc(f0, offset, q, power, factor, temperature) for offset in offsets])
    tune_term = fm_dbc(kvco, tune_noise, offsets)
    flicker_term = fm_dbc(push, tail_flicker, offsets)
    white_term = fm_dbc(push, tail_white, offsets)
    square = sum_dbc(core, tune_term, white_term)

    return PhaseNoiseTerms(
        offsets=offsets, core=core, tune=tune_term, tail_flicker=flicker_term,
        tail_white=white_term, total=sum_dbc(square, flicker_term),
        corner_hz=corner_crossing(offsets, flicker_term, square), f0_hz=f0, q=q,
        kvco_hz_per_v=kvco, push_hz_per_a=push)
