# ============================================================================
#  test_band.py  tuning range and code overlap
# ============================================================================

import numpy as np
import pytest

from lomvco_meas import MeasurementError, band_figures, which_worst

MHZ = 1e6
TUNES = (0.2, 0.6, 1.0)
HIGH = [5700, 5600, 5480, 5360, 5240, 5120, 5000, 4880]
LOW = [5540, 5440, 5320, 5200, 5080, 4960, 4840, 4720]


def table(high, low):
    rows = []
    for code, (top, bottom) in enumerate(zip(high, low)):
        middle = 0.5 * (top + bottom)
        for tune, freq in zip(TUNES, (top, middle, bottom)):
            rows.append((code, tune, freq * MHZ))
    return rows


def with_high(code, value):
    high = list(HIGH)
    high[code] = value
    return high


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

def test_worst_overlap_at_first_pair():
    figures = band_figures(table(with_high(1, 5565), LOW))

    assert figures.f_low == pytest.approx(4720 * MHZ)
    assert figures.f_high == pytest.approx(5700 * MHZ)
    assert figures.overlap == pytest.approx(25 * MHZ)
    assert figures.worst_pair == (0, 1)


def test_gap_at_later_pair():
    rows = table(with_high(6, 4950), LOW)
    figures = band_figures(rows)

    assert figures.overlap == pytest.approx(-10 * MHZ)
    assert figures.worst_pair == (5, 6)
    assert which_worst(rows) == (5, 6)


def test_row_order_does_not_matter():
    rows = table(with_high(6, 4950), LOW)
    shuffled = [rows[index] for index in np.random.default_rng(1).permutation(len(rows))]

    assert band_figures(shuffled) == band_figures(rows)


def test_frequency_rising_with_tune_gives_same_figures():
    rows = [(code, 1.2 - tune, freq) for code, tune, freq in table(with_high(1, 5565), LOW)]
    figures = band_figures(rows)

    assert figures.overlap == pytest.approx(25 * MHZ)
    assert figures.worst_pair == (0, 1)


def test_extremes_come_from_any_code():
    high = with_high(3, 5375)
    low = list(LOW)
    low[7] = 4700
    figures = band_figures(table(high, low))

    assert figures.f_low == pytest.approx(4700 * MHZ)
    assert figures.f_high == pytest.approx(5700 * MHZ)


# ----------------------------------------------------------------------------
#  Bad tables
# ----------------------------------------------------------------------------

def without(rows, code, tune):
    return [row for row in rows if not (row[0] == code and row[1] == tune)]


def test_missing_code_raises():
    rows = [row for row in table(HIGH, LOW) if row[0] != 3]
    with pytest.raises(MeasurementError, match=r"codes \[3\] are missing"):
        band_figures(rows)


@pytest.mark.parametrize("tune", [0.2, 1.0])
def test_missing_tune_end_raises(tune):
    with pytest.raises(MeasurementError, match="vtune end"):
        band_figures(without(table(HIGH, LOW), 4, tune))


def test_frequency_rising_with_code_raises():
    rows = table(HIGH[::-1], LOW[::-1])
    with pytest.raises(MeasurementError, match="does not fall from code 0 to 1"):
        band_figures(rows)


def test_crossing_at_middle_tune_raises():
    rows = [(code, tune, 5530 * MHZ if (code, tune) == (2, 0.6) else freq)
            for code, tune, freq in table(HIGH, LOW)]
    with pytest.raises(MeasurementError, match="does not fall from code 1 to 2 at vtune 0.6"):
        band_figures(rows)


BAD_TABLES = {
    "missing": None,
    "empty": [],
    "single code": [row for row in table(HIGH, LOW) if row[0] == 0] * 2,
    "single tune": [(code, 0.6, 5e9 - code * 1e8) for code in range(8)],
    "nan": [(0, 0.2, np.nan)] + table(HIGH, LOW)[1:],
    "text": [("zero", 0.2, 5.7e9)] + table(HIGH, LOW)[1:],
    "two columns": [row[:2] for row in table(HIGH, LOW)],
    "fractional code": [(0.5, 0.2, 5.7e9)] + table(HIGH, LOW)[1:],
    "negative frequency": [(0, 0.2, -5.7e9)] + table(HIGH, LOW)[1:],
    "repeated row": table(HIGH, LOW) + [table(HIGH, LOW)[4]],
}


@pytest.mark.parametrize("rows", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_bad_table_raises(rows):
    with pytest.raises(MeasurementError):
        band_figures(rows)
