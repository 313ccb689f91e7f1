# ============================================================================
#  test_calsearch.py  calibration search stimulus, trace and margins
# ============================================================================

import math
from pathlib import Path

import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.calsearch import (Search, check_log, judge, read_vcd, schedule, searches,
                                   spares_hz, target_count, targets)
from lomvco_meas.model import Parameters

CASES = Path(__file__).parent / "cases"
HENRY = 1.2e-9
MADE_UP = Parameters(c_fixed=640e-15, c_unit=46e-15, c_fine=75e-15, v_mid=0.36, v_scale=0.27)
SMALL_TARGETS = [4.8e9, 5.0e9, 5.2e9]


def hertz(code, tune):
    farad = 640e-15 + code * 46e-15 + 75e-15 * math.tanh((tune - 0.36) / 0.27)
    return 1.0 / (2 * math.pi * math.sqrt(HENRY * farad))


def small_trace():
    return (CASES / "cal_search_small.vcd").read_text()


def done_search(target, code, error=False, start=1e-6, time=9e-6):
    return Search(target, target_count(target), start, code, start + time, error)


# ----------------------------------------------------------------------------
#  Targets and stimulus
# ----------------------------------------------------------------------------

def test_targets_every_20_mhz():
    values = targets(4.8e9, 5.6e9, 20e6)

    assert len(values) == 41
    assert values[0] == 4.8e9 and values[-1] == pytest.approx(5.6e9, rel=1e-12)


def test_target_counts():
    assert target_count(4.8e9) == 768
    assert target_count(5.6e9) == 896
    assert target_count(5.0e9, ref_hz=125e6) == 640
    with pytest.raises(MeasurementError, match="12 bits"):
        target_count(70e9)


def test_schedule_rows():
    plan = schedule(SMALL_TARGETS)
    rows = [line.split() for line in plan.text.splitlines() if not line.startswith("*")]

    assert plan.counts == [768, 800, 832]
    assert plan.starts == pytest.approx([0.22e-6, 14.22e-6, 28.22e-6])
    assert plan.stop == pytest.approx(42.2e-6)
    assert rows[0][:3] == ["0.000000000000e+00", "0s", "0s"]
    assert rows[1][1] == "1s"

    # 800 = 0b0011_0010_0000, most significant bit first
    second_start = rows[6]
    assert float(second_start[0]) == pytest.approx(14.22e-6)
    assert second_start[2] == "1s"
    assert "".join(bit[0] for bit in second_start[3:]) == "001100100000"


# ----------------------------------------------------------------------------
#  Log and trace
# ----------------------------------------------------------------------------

def test_trace_times_and_values():
    traces = read_vcd(small_trace())
    stamps, values = traces["done"]

    assert stamps[1] == pytest.approx(8.975072e-6)
    assert values.tolist() == [0, 1, 0, 1]


def test_searches_read_code_error_and_time():
    found = searches(read_vcd(small_trace()), schedule(SMALL_TARGETS))

    assert [search.code for search in found] == [6, None, 7]
    assert [search.error for search in found] == [False, False, True]
    assert found[0].done - found[0].start == pytest.approx(8.755072e-6)
    assert found[1].done is None


def test_a_missing_node_fails():
    text = small_trace().replace("$var wire 1 ' code0 $end\n", "")
    with pytest.raises(MeasurementError):
        read_vcd(text)


def test_a_garbled_value_fails():
    with pytest.raises(MeasurementError, match="value"):
        read_vcd(small_trace().replace("#245411\n1\"", "#245411\nx\""))


def test_time_that_goes_back_fails():
    with pytest.raises(MeasurementError, match="goes back"):
        read_vcd(small_trace().replace("#3155071", "#155071"))


def test_a_cut_header_fails():
    with pytest.raises(MeasurementError):
        read_vcd(small_trace().split("$enddefinitions")[0])
    with pytest.raises(MeasurementError):
        read_vcd("")


def test_a_missing_start_fails():
    text = small_trace().replace("#28220000\n1!\n#28320000\n0!\n", "")
    with pytest.raises(MeasurementError, match="start of target 2"):
        searches(read_vcd(text), schedule(SMALL_TARGETS))


def test_a_search_that_never_started_fails():
    lines = [line for line in small_trace().splitlines() if not line.endswith('"') or "$var" in line]
    text = "\n".join(lines) + "\n"
    text = text.replace("$dumpvars\n", "$dumpvars\n0\"\n")
    with pytest.raises(MeasurementError, match="never started"):
        searches(read_vcd(text), schedule(SMALL_TARGETS))


def test_log_checks():
    check_log("Circuit: lomvco cal_search\nNo. of Data Rows : 1549714\n")
    for line in ("Error: no such vector", "d_cosim failed to load simulation binary.", "**** Error ****",
                 "WARNING: output scheduled with impossible delay (-1e-12) at 1e-6/1e-6."):
        with pytest.raises(MeasurementError):
            check_log(f"Circuit: lomvco cal_search\n{line}\n")
    with pytest.raises(MeasurementError, match="empty"):
        check_log("\n")


# ----------------------------------------------------------------------------
#  Margins
# ----------------------------------------------------------------------------

def test_spare_of_a_known_band():
    # band 6 at 4.8 GHz: 108.5 MHz below its top, 181.8 MHz above its bottom
    expected = min(hertz(6, 0.2) - 4.8e9, 4.8e9 - hertz(6, 1.0))

    assert spares_hz(MADE_UP, HENRY, 4.8e9)[6] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(108.49e6, abs=0.01e6)


def test_the_best_band_passes():
    result = judge(MADE_UP, HENRY, [done_search(4.8e9, 6)])

    assert result.failures == 0
    assert result.worst_spare == pytest.approx(108.49e6, abs=0.01e6)
    assert result.shortfall == pytest.approx(0.0, abs=1.0)
    assert result.search_time == pytest.approx(9e-6)


def test_a_band_one_off_fails():
    # at 5.0 GHz band 4 spares 150.9 MHz, band 5 only 42.7 and band 3 21.7
    for code, spare in ((5, 42.66e6), (3, 21.65e6)):
        result = judge(MADE_UP, HENRY, [done_search(5.0e9, code)])
        assert result.failures == 1
        assert result.worst_spare == pytest.approx(spare, abs=0.01e6)
        assert result.shortfall == pytest.approx(150.87e6 - spare, abs=0.01e6)


def test_a_search_that_never_finished_fails():
    unfinished = Search(5.0e9, 800, 1e-6, None, None, False)
    result = judge(MADE_UP, HENRY, [done_search(4.8e9, 6), unfinished])

    assert result.failures == 1
    assert result.rows[1].failed
    assert result.worst_spare == pytest.approx(108.49e6, abs=0.01e6)


def test_an_error_fails_even_on_a_good_band():
    result = judge(MADE_UP, HENRY, [done_search(5.0e9, 4, error=True, time=11e-6)])

    assert result.failures == 1
    assert result.worst_spare is None
    assert result.search_time == pytest.approx(11e-6)


def test_worst_and_shortfall_in_both_orders():
    # 4.8 GHz on band 6: spare 108.5, shortfall 0
    # 5.3 GHz on band 3: spare 47.7, shortfall 133.8 against band 2
    # 5.2 GHz on band 2: spare 81.5, shortfall 66.2 against band 3
    found = [done_search(4.8e9, 6, time=8e-6), done_search(5.3e9, 3, time=12e-6),
             done_search(5.2e9, 2, time=9e-6)]
    for order in (found, found[::-1]):
        result = judge(MADE_UP, HENRY, order)
        assert result.failures == 1
        assert result.worst_spare == pytest.approx(47.69e6, abs=0.01e6)
        assert result.shortfall == pytest.approx(181.5e6 - 47.69e6, abs=0.01e6)
        assert result.search_time == pytest.approx(12e-6)


def test_a_code_outside_the_bands_fails():
    with pytest.raises(MeasurementError, match="not a band"):
        judge(MADE_UP, HENRY, [done_search(5.0e9, 8)])
