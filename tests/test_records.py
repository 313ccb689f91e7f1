# ============================================================================
#  test_records.py  tuning slope and band selection
# ============================================================================

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.records import band_select, kvco_curve

TUNES = np.linspace(0.2, 1.0, 9)


def line(top, slope=-400e6):
    return TUNES, top + slope * (TUNES - 0.2)


def test_kvco_of_a_straight_curve():
    assert kvco_curve(*line(5.5e9)) == pytest.approx(np.full(9, -400e6), rel=1e-9)


def test_kvco_of_a_parabola_at_its_points():
    hertz = 5.5e9 - 500e6 * TUNES ** 2
    assert kvco_curve(TUNES, hertz)[4] == pytest.approx(-1000e6 * TUNES[4], rel=1e-9)


def test_kvco_refuses_a_rising_curve():
    with pytest.raises(MeasurementError, match="does not fall"):
        kvco_curve(TUNES, 5e9 + 1e8 * TUNES)


@pytest.mark.parametrize("bad", [float("nan"), "x"])
def test_kvco_refuses_a_garbled_point(bad):
    hertz = list(line(5.5e9)[1])
    hertz[3] = bad
    with pytest.raises(MeasurementError):
        kvco_curve(TUNES, hertz)


def test_band_select_takes_the_code_nearest_mid_tune():
    # code 0 covers 5.5 to 5.18 GHz, code 1 5.3 to 4.98 GHz
    curves = {0: line(5.5e9), 1: line(5.3e9)}
    chosen = band_select(curves, [5.4e9, 5.2e9, 5.0e9], 0.6)

    assert [pick.code for pick in chosen] == [0, 1, 1]
    assert chosen[0].vtune == pytest.approx(0.45)
    assert chosen[1].vtune == pytest.approx(0.45)
    assert chosen[2].vtune == pytest.approx(0.95)


@pytest.mark.parametrize("order", [1, -1])
def test_band_select_does_not_depend_on_the_order_of_codes(order):
    curves = dict(list({0: line(5.5e9), 1: line(5.3e9)}.items())[::order])
    assert band_select(curves, [5.25e9], 0.6)[0].code == 0


def test_band_select_fails_outside_every_band():
    with pytest.raises(MeasurementError, match="no code reaches 5.6 GHz"):
        band_select({0: line(5.5e9), 1: line(5.3e9)}, [5.6e9], 0.6)


def test_band_select_fails_without_curves():
    with pytest.raises(MeasurementError):
        band_select({}, [5e9], 0.6)
