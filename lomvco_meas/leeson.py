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


# ----------------------------------------------------------------------------
#  Phase noise by term
# ----------------------------------------------------------------------------

def fm_dbc(gain, density, offset):
    """Estimated phase noise in dBc/Hz of a noise that modulates the frequency.

    gain is the frequency's sensitivity to the noisy quantity (Hz/V or Hz/A), density that
    quantity's amplitude density at offset (V/sqrt(Hz) or A/sqrt(Hz)). Narrow-band FM gives
    L = (gain density)^2 / (2 offset^2). Arrays of density and offset give one value each.
    """
    slope = finite("gain", gain)
    noise = np.asarray(density, dtype=float)
    delta = np.asarray(offset, dtype=float)
    if np.any(~np.isfinite(noise)) or np.any(noise <= 0.0):
        raise MeasurementError("density must be positive and finite")
    if np.any(~np.isfinite(delta)) or np.any(delta <= 0.0):
        raise MeasurementError("offset must be positive and finite")
    if slope == 0.0:
        raise MeasurementError("gain is zero, so the term cannot be told from a missing one")
    result = 10.0 * np.log10((slope * noise) ** 2 / (2.0 * delta**2))
    return float(result) if result.ndim == 0 else result


def sum_dbc(*terms):
    """Power sum in dBc/Hz of terms in dBc/Hz (scalars or equal arrays)."""
    if not terms:
        raise MeasurementError("no term to sum")
    arrays = [np.asarray(term, dtype=float) for term in terms]
    if any(np.any(~np.isfinite(array)) for array in arrays):
        raise MeasurementError("a term is not finite")
    total = 10.0 * np.log10(sum(10.0 ** (array / 10.0) for array in arrays))
    return float(total) if total.ndim == 0 else total


def corner_crossing(freqs, steep_dbc, flat_dbc):
    """Offset in Hz where a steeper term (1/f^3) falls to meet a flatter sum (1/f^2).

    freqs increase; the two terms are sampled on them. The crossing is interpolated on
    log frequency. Raises when the steep term is not above the flat one at the lowest
    offset and below it at the highest, so a corner outside the sweep is never guessed.
    """
    freq = vector("freqs", freqs, 2)
    steep = vector("steep_dbc", steep_dbc, 2)
    flat = vector("flat_dbc", flat_dbc, 2)
    if not freq.size == steep.size == flat.size:
        raise MeasurementError("freqs and the two terms differ in length")
    if np.any(freq <= 0.0) or np.any(np.diff(freq) <= 0.0):
        raise MeasurementError("freqs must be positive and increase")
    difference = steep - flat
    if difference[0] <= 0.0 or difference[-1] >= 0.0:
        raise MeasurementError(
            f"the steep term does not cross the flat one between {freq[0]:g} and {freq[-1]:g} Hz")
    index = int(np.nonzero(difference <= 0.0)[0][0])
    low, high = np.log10(freq[index - 1]), np.log10(freq[index])
    share = difference[index - 1] / (difference[index - 1] - difference[index])
    return float(10.0 ** (low + share * (high - low)))
