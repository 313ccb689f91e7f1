# ============================================================================
#  test_logic.py  counts printed by the logic's testbenches
# ============================================================================

from pathlib import Path

import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.logic import printed_counts

CASES = Path(__file__).parent / "cases"
NAMES = ["unknowns", "error_misses", "search_misses"]
FINISHED = "calreset finished"


def small_log():
    return (CASES / "calreset_small.log").read_text()


def test_counts_are_read_by_name():
    counts = printed_counts(small_log(), NAMES, FINISHED)

    assert counts == {"unknowns": 1, "error_misses": 2, "search_misses": 0}


def test_order_of_the_lines_does_not_matter():
    lines = small_log().splitlines()
    swapped = "\n".join([lines[4], lines[3], *lines[:3], *lines[5:]]) + "\n"

    assert printed_counts(swapped, NAMES, FINISHED)["error_misses"] == 2
    assert printed_counts(swapped, NAMES, FINISHED)["unknowns"] == 1


def test_a_run_cut_short_fails():
    with pytest.raises(MeasurementError, match="did not reach"):
        printed_counts(small_log().replace(FINISHED, ""), NAMES, FINISHED)


@pytest.mark.parametrize("log", ["", "   \n", None])
def test_an_empty_log_fails(log):
    with pytest.raises(MeasurementError):
        printed_counts(log, NAMES, FINISHED)


def test_a_missing_count_fails():
    with pytest.raises(MeasurementError, match="search_misses"):
        printed_counts(small_log().replace("search_misses = 0\n", ""), NAMES, FINISHED)


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_a_garbled_count_fails(value):
    with pytest.raises(MeasurementError):
        printed_counts(small_log().replace("unknowns = 1", f"unknowns = {value}"), NAMES, FINISHED)


def test_a_repeated_count_fails():
    with pytest.raises(MeasurementError, match="twice"):
        printed_counts(small_log() + "unknowns = 0\n", NAMES, FINISHED)
