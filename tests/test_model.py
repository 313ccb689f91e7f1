# ============================================================================
#  test_model.py  fit and check of the frequency model
# ============================================================================

import math

import numpy as np
import pytest

from benches import model as bench
from lomvco_meas import MeasurementError
from lomvco_meas.model import Parameters, agreement, disjoint, fit, model_hertz, points
from tests.test_tune_posts import HERTZ, gate_wave, write

HENRY = 1.2e-9
KNOWN = Parameters(c_fixed=640e-15, c_unit=46e-15, c_fine=75e-15, v_mid=0.36, v_scale=0.27)
FIT = bench.FIT_POINTS


def rows_of(parameters, keys):
    codes = [code for code, _ in keys]
    tunes = [tune for _, tune in keys]
    return list(zip(codes, tunes, model_hertz(parameters, codes, tunes, HENRY).tolist()))


# ----------------------------------------------------------------------------
#  Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    fitted = fit(rows_of(KNOWN, FIT), HENRY)

    for name, value in KNOWN._asdict().items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-5), name


def test_fit_recovers_other_parameters():
    other = Parameters(c_fixed=520e-15, c_unit=60e-15, c_fine=40e-15, v_mid=0.55, v_scale=0.4)
    fitted = fit(rows_of(other, FIT), HENRY)

    assert fitted.c_unit == pytest.approx(60e-15, rel=1e-5)
    assert fitted.v_mid == pytest.approx(0.55, rel=1e-5)


def test_model_equation_at_one_point():
    expected = 1.0 / (2 * math.pi * math.sqrt(HENRY * (640e-15 + 3 * 46e-15 + 75e-15 * math.tanh(
        (0.8 - 0.36) / 0.27))))
    assert model_hertz(KNOWN, [3], [0.8], HENRY)[0] == pytest.approx(expected, rel=1e-12)


def test_frequency_falls_with_code_and_tune():
    hertz = model_hertz(KNOWN, [0, 1, 1], [0.2, 0.2, 0.6], HENRY)
    assert hertz[0] > hertz[1] > hertz[2]


def test_fit_refuses_a_rising_tune_curve():
    rows = rows_of(KNOWN, FIT)
    code, tune, hertz = rows[1]
    rows[1] = (code, tune, rows[0][2] * 1.001)
    with pytest.raises(MeasurementError, match="not monotonic"):
        fit(rows, HENRY)


def test_fit_refuses_too_few_points():
    with pytest.raises(MeasurementError, match="fit points for"):
        fit(rows_of(KNOWN, FIT[:5]), HENRY)


def test_fit_refuses_points_of_one_b2_level():
    keys = [(0, 0.2), (0, 0.4), (0, 0.6), (0, 1.0), (3, 0.4), (3, 0.8), (2, 0.2), (1, 0.6)]
    with pytest.raises(MeasurementError, match="b2 = 1"):
        fit(rows_of(KNOWN, keys), HENRY)


def test_fit_fails_on_a_curve_it_cannot_follow():
    rows = rows_of(KNOWN, FIT)
    rows = [(code, tune, hertz * (1.03 if code == 3 else 1.0)) for code, tune, hertz in rows]
    with pytest.raises(MeasurementError, match="rms error"):
        fit(rows, HENRY)


@pytest.mark.parametrize("bad", [float("nan"), "5.1e9x", None])
def test_fit_fails_on_a_garbled_frequency(bad):
    rows = rows_of(KNOWN, FIT)
    rows[2] = (rows[2][0], rows[2][1], bad)
    with pytest.raises(MeasurementError):
        fit(rows, HENRY)


def test_fit_fails_on_a_missing_frequency():
    rows = [row[:2] if index == 3 else row for index, row in enumerate(rows_of(KNOWN, FIT))]
    with pytest.raises(MeasurementError):
        fit(rows, HENRY)


def test_points_refuse_a_code_outside_the_bank():
    with pytest.raises(MeasurementError, match="outside"):
        points([(8, 0.2, 5e9)])


# ----------------------------------------------------------------------------
#  Check points
# ----------------------------------------------------------------------------

def test_check_point_equal_to_a_fit_point_is_refused():
    with pytest.raises(MeasurementError, match="fit points too"):
        disjoint([(0, 0.2, 1.0), (3, 0.4, 1.0)], [(1, 0.3, 1.0), (3, 0.4, 1.0)])


def test_check_point_at_another_tune_is_accepted():
    disjoint([(0, 0.2, 1.0), (3, 0.4, 1.0)], [(3, 0.45, 1.0)])


def test_bench_points_are_disjoint():
    disjoint([(*key, 1.0) for key in bench.FIT_POINTS], [(*key, 1.0) for key in bench.CHECK_POINTS])


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_worst_point_in_either_order(order):
    transistors = [(1, 0.3, 5.0e9), (2, 0.8, 5.2e9), (6, 0.2, 4.8e9)][::order]
    model = [(1, 0.3, 5.005e9), (2, 0.8, 5.2e9 * 0.99), (6, 0.2, 4.8e9 * 1.002)][::order]
    result = agreement(model, transistors)

    assert result.worst == (2, 0.8)
    assert result.error_pct == pytest.approx(1.0, rel=1e-9)
    assert result.errors[(2, 0.8)] == pytest.approx(-1.0, rel=1e-9)
    assert result.errors[(6, 0.2)] == pytest.approx(0.2, rel=1e-9)


def test_agreement_of_a_model_at_twice_the_frequency():
    result = agreement([(1, 0.3, 10e9)], [(1, 0.3, 5e9)])
    assert result.error_pct == pytest.approx(100.0)


def test_agreement_fails_on_a_missing_point():
    with pytest.raises(MeasurementError, match="not in both"):
        agreement([(1, 0.3, 5e9)], [(1, 0.3, 5e9), (2, 0.8, 5.2e9)])


# ----------------------------------------------------------------------------
#  Bench output
# ----------------------------------------------------------------------------

def test_model_rows_read_each_printed_point():
    log = "model_c1_v0p30 = 5.123456e+00\nmodel_c6_v0p20 = 4.800000e+00\n"
    rows = bench.model_rows(log, [(6, 0.2), (1, 0.3)])
    assert rows == [(6, 0.2, 4.8e9), (1, 0.3, pytest.approx(5.123456e9))]


def test_model_rows_fail_on_a_missing_point():
    with pytest.raises(MeasurementError, match="model_c2_v0p80 was not printed"):
        bench.model_rows("model_c1_v0p30 = 5.1e+00\n", [(1, 0.3), (2, 0.8)])


def test_model_rows_fail_on_a_garbled_value():
    with pytest.raises(MeasurementError):
        bench.model_rows("model_c1_v0p30 = nan\n", [(1, 0.3)])


def test_model_deck_sets_each_bit_and_the_card():
    text = bench.model_deck(KNOWN, bench.point_lines([(5, 0.5)], 1.2), 1.2)
    assert "alter vb2 dc=1.2" in text and "alter vb1 dc=0" in text and "alter vb0 dc=1.2" in text
    assert "c_unit=4.6e-14" in text and "v_logic=0.6" in text
    assert "alter vvt dc=0.5" in text


@pytest.mark.parametrize("offset, settled", [(0.002, True), (0.005, False)])
def test_settled_rows_hold_the_gates_to_4_mv(tmp_path, offset, settled):
    write(tmp_path / "model_c1_v0p30.txt", gate_wave(20.1e-9, (0.0, -offset), tune=0.3))
    if settled:
        assert bench.settled_rows(tmp_path, [(1, 0.3)]) == [(1, 0.3, pytest.approx(HERTZ, rel=1e-4))]
    else:
        with pytest.raises(MeasurementError, match="not settled"):
            bench.settled_rows(tmp_path, [(1, 0.3)])


def test_settled_rows_fail_on_a_missing_run(tmp_path):
    with pytest.raises(MeasurementError):
        bench.settled_rows(tmp_path, [(1, 0.3)])
