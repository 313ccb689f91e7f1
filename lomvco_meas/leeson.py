# ============================================================================
#  leeson.py  phase noise estimates from tank Q and .noise
# ============================================================================

import numpy as np
from scipy.constants import k as BOLTZMANN

from .checks import MeasurementError, finite, positive, vector

MIN_FIT_POINTS = 4


# ----------------------------------------------------------------------------
#  Inputs to the Leeson formula
# ----------------------------------------------------------------------------

def carrier_power_w(diff_peak_v, rp_ohm):
    """Estimated carrier power in W in the tank: Vpk^2 / (2 Rp), Vpk the differential peak."""
    return positive("diff_peak_v", diff_peak_v) ** 2 / (2.0 * positive("rp_ohm", rp_ohm))


def noise_factor_from_psd(i_noise_psd, rp_ohm, temp_k):
    """Estimated noise factor F of the oscillator core, i_noise_psd / (4kT / Rp).

    i_noise_psd is the total differential current noise density across the tank in A^2/Hz,
    in its white region: the tank's own loss plus the active devices. rp_ohm is the tank's
    parallel loss resistance across p and n, and temp_k the temperature in K. A result below
    1 means the tank's own noise was left out, or an amplitude density (A/sqrt(Hz)) was given.
    """
    density = positive("i_noise_psd", i_noise_psd)
    tank = 4.0 * BOLTZMANN * positive("temp_k", temp_k) / positive("rp_ohm", rp_ohm)
    factor = density / tank
    if factor < 1.0:
        raise MeasurementError(
            f"noise density {density:.3g} A^2/Hz is below the tank's own 4kT/Rp = {tank:.3g} A^2/Hz")
    return factor


def flicker_corner(freqs, psd):
    """Estimated 1/f corner in Hz, A / B from a fit of psd = A / f + B.

    psd is a power density (V^2/Hz or A^2/Hz), so ngspice's onoise_spectrum, in V/sqrt(Hz),
    must be squared first. The fit minimises the relative error, so every decade counts alike.
    Raises when either fitted term is not positive.
    """
    freq = vector("freqs", freqs, MIN_FIT_POINTS)
    density = vector("psd", psd, MIN_FIT_POINTS)
    if freq.size != density.size:
        raise MeasurementError(f"freqs has {freq.size} points but psd has {density.size}")
    if np.any(freq <= 0.0) or np.any(density <= 0.0):
        raise MeasurementError("freqs and psd must be positive")
    if np.any(np.diff(freq) <= 0.0):
        raise MeasurementError("freqs must increase")

    design = np.column_stack((1.0 / freq, np.ones_like(freq))) / density[:, None]
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    if flicker <= 0.0 or white <= 0.0:
        raise MeasurementError(f"fit is not positive (A = {flicker:.3g}, B = {white:.3g})")
    return float(flicker / white)


# ----------------------------------------------------------------------------
#  Leeson formula
# ----------------------------------------------------------------------------

def leeson_dbc(f0, offset, q, power_w, noise_factor, temp_k, corner_hz=0.0):
    """Estimated single-sideband phase noise in dBc/Hz at offset Hz from the carrier f0 Hz.

    L = 10 log10((2 F k T / Ps) (1 + (f0 / (2 Q df))^2) (1 + fc / df)), with q the loaded tank
    Q, power_w the carrier power Ps in the tank, noise_factor F, temp_k T and corner_hz fc.
    """
    carrier = positive("f0", f0)
    delta = positive("offset", offset)
    quality = positive("q", q)
    power = positive("power_w", power_w)
    factor = finite("noise_factor", noise_factor)
    if factor < 1.0:
        raise MeasurementError(f"noise_factor must be at least 1, got {factor:g}")
    temperature = positive("temp_k", temp_k)
    corner = finite("corner_hz", corner_hz)
    if corner < 0.0:
        raise MeasurementError(f"corner_hz must not be negative, got {corner:g}")

    floor = 2.0 * factor * BOLTZMANN * temperature / power
    resonator = 1.0 + (carrier / (2.0 * quality * delta)) ** 2
    flicker = 1.0 + corner / delta
    return float(10.0 * np.log10(floor * resonator * flicker))
