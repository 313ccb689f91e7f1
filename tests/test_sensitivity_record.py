# ============================================================================
#  test_sensitivity_record.py  reading sensitivity runs and budget misses
# ============================================================================

import json

import pytest

from lomvco_meas import MeasurementError
from scripts.sensitivity_record import budget_misses, main, read_corner


def write_run(runs, corner, least, free=5.1):
    folder = runs / corner / "spec" / "sensitivity" / corner
    folder.mkdir(parents=True)
    (folder / "sensitivity.json").write_text(json.dumps({"least_v": least, "free_in_ghz": free}))
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n")
    return folder


def test_misses_are_inside_the_band_only():
    corners = {"tt": ({4.0e9: None, 4.5e9: 0.1, 6.0e9: 0.3}, 5.0, ""),
               "ss_hot": ({4.5e9: None, 6.5e9: 0.4}, 4.6, "")}
    assert budget_misses(corners) == [("tt", 6.0, 0.3), ("ss_hot", 4.5, None)]
    corners = {"ss_hot": ({4.5e9: None, 6.5e9: 0.4}, 4.6, ""),
               "tt": ({4.0e9: None, 4.5e9: 0.1, 6.0e9: 0.3}, 5.0, "")}
    assert budget_misses(corners) == [("ss_hot", 4.5, None), ("tt", 6.0, 0.3)]


def test_a_run_at_the_budget_meets_it():
    assert budget_misses({"tt": ({4.3e9: 0.2, 6.2e9: 0.199}, 5.0, "")}) == []


def test_read_corner(tmp_path):
    write_run(tmp_path, "tt", {"4.3e+09": 0.049, "6.2e+09": None})
    least, free, conditions = read_corner(tmp_path, "tt")
    assert least == {4.3e9: 0.049, 6.2e9: None}
    assert free == 5.1
    assert conditions == "tt, 1.2 V, 27 C"


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_corner(tmp_path, "tt")
    folder = write_run(tmp_path, "ss_hot", {"4.3e+09": 0.05})
    (folder / "sensitivity.json").write_text('{"least_v": {"4.3e+09": 0.05}}')
    with pytest.raises(MeasurementError):
        read_corner(tmp_path, "ss_hot")
    assert main(["--runs", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "x.rst")]) == 1
