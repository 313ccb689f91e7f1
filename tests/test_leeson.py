# ============================================================================
#  test_leeson.py  phase noise estimates
# ============================================================================

import numpy as np
import pytest

from lomvco_meas.leeson import corner_crossing, fm_dbc, sum_dbc
from lomvco_meas import (MeasurementError, carrier_power_w, flicker_corner, leeson_dbc,
                         noise_factor_from_psd)

BOLTZMANN = 1.380649e-23
NOMINAL = dict(f0=5.2e9, offset=1e6, q=10.0, power_w=1e-3, noise_factor=2.0, temp_k=300.0)
TANK_OHM = 377.0


# ----------------------------------------------------------------------------
#  Leeson formula
# ----------------------------------------------------------------------------

def test_leeson_known_value():
    # 10 log10(2 * 2 * k * 300 / 1 mW * (1 + 260^2))
    assert leeson_dbc(**NOMINAL) == pytest.approx(-119.508, abs=0.01)


def test_leeson_slopes_and_corner():
    base = leeson_dbc(**NOMINAL)

    assert leeson_dbc(**{**NOMINAL, "offset": 10e6}) - base == pytest.approx(-19.99, abs=0.01)
    assert leeson_dbc(**{**NOMINAL, "q": 20.0}) - base == pytest.approx(-6.02, abs=0.01)
    assert leeson_dbc(**{**NOMINAL, "power_w": 2e-3}) - base == pytest.approx(-3.01, abs=0.01)
    assert leeson_dbc(**NOMINAL, corner_hz=1e6) - base == pytest.approx(3.01, abs=0.01)
    assert leeson_dbc(**NOMINAL, corner_hz=1e5) - base == pytest.approx(0.414, abs=0.01)


@pytest.mark.parametrize("name, value", [
    ("q", 0.0), ("offset", -1e6), ("power_w", np.nan), ("f0", None), ("noise_factor", 0.5),
    ("temp_k", "hot"), ("corner_hz", -1.0),
])
def test_leeson_bad_input_raises(name, value):
    arguments = {**NOMINAL, name: value}
    with pytest.raises(MeasurementError):
        leeson_dbc(**arguments)


# ----------------------------------------------------------------------------
#  Noise factor and carrier power
# ----------------------------------------------------------------------------

def test_noise_factor_over_tank_noise():
    tank = 4.0 * BOLTZMANN * 300.0 / TANK_OHM
    assert noise_factor_from_psd(3.0 * tank, TANK_OHM, 300.0) == pytest.approx(3.0, rel=1e-6)
    assert noise_factor_from_psd(tank, TANK_OHM, 300.0) == pytest.approx(1.0, rel=1e-6)


def test_noise_factor_below_tank_noise_raises():
    tank = 4.0 * BOLTZMANN * 300.0 / TANK_OHM
    with pytest.raises(MeasurementError, match="below"):
        noise_factor_from_psd(0.5 * tank, TANK_OHM, 300.0)
    with pytest.raises(MeasurementError):
        noise_factor_from_psd(np.nan, TANK_OHM, 300.0)
    with pytest.raises(MeasurementError):
        noise_factor_from_psd(3.0 * tank, 0.0, 300.0)


def test_carrier_power():
    assert carrier_power_w(1.0, TANK_OHM) == pytest.approx(1.0 / 754.0)
    with pytest.raises(MeasurementError):
        carrier_power_w(-1.0, TANK_OHM)


# ----------------------------------------------------------------------------
#  Flicker corner
# ----------------------------------------------------------------------------

FREQS = np.logspace(3, 9, 61)


def test_flicker_corner_exact():
    psd = 1e-22 * (1.0 + 2e5 / FREQS)
    assert flicker_corner(FREQS, psd) == pytest.approx(2e5, rel=1e-6)


def test_flicker_corner_noisy():
    psd = 1e-22 * (1.0 + 2e5 / FREQS) * np.random.default_rng(3).lognormal(0.0, 0.05, FREQS.size)
    assert flicker_corner(FREQS, psd) == pytest.approx(2e5, rel=0.05)


BAD_SPECTRA = {
    "rising": (FREQS, 1e-22 * FREQS / 1e6),
    "too few": (FREQS[:3], 1e-22 * (1.0 + 2e5 / FREQS[:3])),
    "zero frequency": (np.concatenate(([0.0], FREQS[1:])), np.full(FREQS.size, 1e-22)),
    "negative psd": (FREQS, -1e-22 * (1.0 + 2e5 / FREQS)),
    "descending": (FREQS[::-1], 1e-22 * (1.0 + 2e5 / FREQS[::-1])),
    "lengths differ": (FREQS, np.full(FREQS.size - 1, 1e-22)),
    "nan": (FREQS, np.where(FREQS > 1e6, np.nan, 1e-22)),
    "missing": (FREQS, None),
}


@pytest.mark.parametrize("freqs, psd", BAD_SPECTRA.values(), ids=BAD_SPECTRA.keys())
def test_bad_spectrum_raises(freqs, psd):
    with pytest.raises(MeasurementError):
        flicker_corner(freqs, psd)


# ----------------------------------------------------------------------------
#  Phase noise by term
# ----------------------------------------------------------------------------

def test_fm_term_of_known_slope_and_density():
    # 600 MHz/V and 3.75 nV/sqrt(Hz) at 1 MHz: (2.25 Hz)^2 / (2e12 Hz^2), about -116 dBc/Hz
    assert fm_dbc(600e6, 3.75e-9, 1e6) == pytest.approx(10 * np.log10(2.25**2 / 2e12), abs=1e-9)
    assert fm_dbc(600e6, 3.75e-9, 1e6) == pytest.approx(-115.96, abs=0.01)


def test_fm_term_doubles_by_six_db_and_falls_with_offset():
    base = fm_dbc(600e6, 1e-9, 1e6)
    assert fm_dbc(1200e6, 1e-9, 1e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert fm_dbc(-600e6, 1e-9, 1e6) == pytest.approx(base)
    assert fm_dbc(600e6, 1e-9, np.array([1e6, 1e7])) == pytest.approx([base, base - 20.0])


def test_fm_term_refuses_bad_input():
    with pytest.raises(MeasurementError):
        fm_dbc(0.0, 1e-9, 1e6)
    with pytest.raises(MeasurementError):
        fm_dbc(600e6, -1e-9, 1e6)
    with pytest.raises(MeasurementError):
        fm_dbc(600e6, 1e-9, np.nan)


def test_power_sum_of_equal_terms_is_three_db_up():
    assert sum_dbc(-116.0, -116.0) == pytest.approx(-112.9897, abs=1e-3)
    assert sum_dbc(-118.0, -116.0, -116.0) == pytest.approx(-111.80, abs=0.01)
    assert sum_dbc(-100.0, -140.0) == pytest.approx(sum_dbc(-140.0, -100.0))
    with pytest.raises(MeasurementError):
        sum_dbc()
    with pytest.raises(MeasurementError):
        sum_dbc(-100.0, np.inf)


def test_corner_of_cubic_against_square_law():
    offsets = np.logspace(3, 9, 61)
    # the cubic term equals the square one at 600 kHz
    square = -114.0 - 20 * np.log10(offsets / 1e6)
    cubic = square + 10 * np.log10(6e5 / offsets)
    assert corner_crossing(offsets, cubic, square) == pytest.approx(6e5, rel=1e-6)


def test_corner_refuses_swapped_terms_or_no_crossing():
    offsets = np.logspace(3, 9, 61)
    square = -114.0 - 20 * np.log10(offsets / 1e6)
    cubic = square + 10 * np.log10(6e5 / offsets)
    with pytest.raises(MeasurementError):
        corner_crossing(offsets, square, cubic)
    with pytest.raises(MeasurementError):
        corner_crossing(offsets, square - 200.0 + 0 * cubic, square)
    with pytest.raises(MeasurementError):
        corner_crossing(offsets[::-1], cubic[::-1], square[::-1])
