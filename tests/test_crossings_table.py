# ============================================================================
#  test_crossings_table.py  reading the crossing logs and their verdicts
# ============================================================================

import re
from pathlib import Path

import pytest

from lomvco_meas import MeasurementError
from scripts.crossings_table import (core_source, crossing_entries, main, parse_figures,
                                     parse_log, usable_rows)

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "crossing_ss_cold_hv.log").read_text()
BENCHES = ["gneg", "tailnoise", "startup", "function", "power", "band"]

ROWS = [
    {"name": "gm_margin", "figure": "gneg.ratio", "min": 2.5, "corners": ["ss_cold", "ss_hot"]},
    {"name": "amplitude", "figure": "band.amp_in_v", "min": 0.4, "max": 1.3, "unit": "V"},
    {"name": "power", "figure": "power.supply_mw", "max": 10, "unit": "mW", "corners": ["tt"]},
    {"name": "function_tt", "figure": "function.out_pk_v", "min": 0.3, "corners": ["tt"]},
    {"name": "function", "figure": "function.out_pk_v", "min": 0.3, "unit": "V"},
    {"name": "phase_noise", "figure": "phasenoise.pn_1mhz_dbc", "max": -110, "stretch": True},
]


def verdicts(entries):
    return {(entry.bench, entry.figure): (entry.verdict, entry.failed) for entry in entries}


# ----------------------------------------------------------------------------
#  Bench lines
# ----------------------------------------------------------------------------

def test_figures_single_range_and_none():
    figures = parse_figures("ratio=3.617, amp_in_v=0.94625..1.1408, steps=1.2005e+05, f=none")

    assert figures["ratio"] == (3.617, 3.617)
    assert figures["amp_in_v"] == (0.94625, 1.1408)
    assert figures["steps"] == (120050.0, 120050.0)
    assert figures["f"] is None


def test_cut_figure_list_keeps_the_figures_before_the_cut():
    figures = parse_figures("f_c0_v02_ghz=5.7771, amp_in_v=0.85768..1.0308, "
                            "drift_c3_v02_ppm=-199.5 and 57 more")

    assert figures["f_c0_v02_ghz"] == (5.7771, 5.7771)
    assert figures["drift_c3_v02_ppm"] == (-199.5, -199.5)
    assert "and" not in "".join(figures)
    assert len(figures) == 3


def test_negative_figures_keep_their_sign():
    figures = parse_figures("ic_minus_mv=-0.89903, gpair_res=-0.013488..-0.0121")

    assert figures["ic_minus_mv"] == (-0.89903, -0.89903)
    assert figures["gpair_res"] == (-0.013488, -0.0121)


@pytest.mark.parametrize("body", ["ratio=3.6.1", "ratio 3.6", "ratio=", "ratio=3.6,amp=1",
                                  "ratio=3.6, ratio=3.7", "ratio=3.6 and more",
                                  "ratio=3.6 and 5 more, amp=1"])
def test_garbled_figures_fail(body):
    with pytest.raises(MeasurementError):
        parse_figures(body)


# ----------------------------------------------------------------------------
#  Whole log
# ----------------------------------------------------------------------------

def test_log_of_a_crossing():
    log = parse_log(LOG, "ss_cold_hv")

    assert log.started == "2026-12-23 05:58 UTC"
    assert (log.exit_code, log.wall_s) == (0, 425)
    assert set(log.figures) == set(BENCHES)
    assert log.figures["gneg"]["itail_ma"] == (4.8321, 4.8321)
    assert log.rows["gm_margin"].value == pytest.approx(3.61695)
    assert log.rows["band_low"].unit == "GHz"
    amplitude = log.rows["amplitude"]
    assert (amplitude.least, amplitude.greatest, amplitude.value) == (0.94625, 1.1408, 1.14083)
    assert core_source(log.source) == "schematic"


def test_failed_bench_is_kept_as_a_fault():
    text = LOG.replace(
        "tailnoise ss_cold_hv: reduction_c0_v02_db=13.419",
        "tailnoise ss_cold_hv: ngspice stopped: timestep too small; see x/run.log\nx: reduction=1")
    text = text.replace("row tail_filter, met on the schematic: 9.22495 dB (at least 6) at ss_cold_hv",
                        "row tail_filter, not measured: the bench failed")
    log = parse_log(text, "ss_cold_hv")

    assert "timestep too small" in log.faults["tailnoise"]
    assert "tailnoise" not in log.figures
    assert log.rows["tail_filter"].status == "not measured"


def test_row_of_another_corner_fails():
    with pytest.raises(MeasurementError, match="not ff_hot_lv"):
        parse_log(LOG.replace("ss_cold_hv", "ff_hot_lv", 1).replace(
            " at ss_cold_hv\n", " at ss_hot\n", 1), "ff_hot_lv")


@pytest.mark.parametrize("line", [
    "row band_low, met on the schematic: 4.36559 GHz at most 4.8 at ss_cold_hv",
    "row band_low, passed: 4.36559 GHz (at most 4.8) at ss_cold_hv",
    "row band_low, met: about 4.4 GHz (at most 4.8) at ss_cold_hv",
])
def test_garbled_row_fails(line):
    with pytest.raises(MeasurementError):
        parse_log(LOG + line + "\n", "ss_cold_hv")


@pytest.mark.parametrize("summary, source", [
    ("Schematic of lomvco_pair, lomvco_fine, lomvco_buf, lomvco_tail, lomvco_filter and 1 more",
     "schematic"),
    ("Schematic of lomvco_fine and lomvco_buf", "extracted"),
    ("Schematic of lomvco_fine, lomvco_buf, a, b, c and 2 more", "schematic"),
    ("Extracted netlists", "extracted"),
])
def test_core_source(summary, source):
    assert core_source(summary) == source


def test_unreadable_source_fails():
    with pytest.raises(MeasurementError):
        core_source("Netlists of some kind")


# ----------------------------------------------------------------------------
#  Verdicts
# ----------------------------------------------------------------------------

def test_rows_drop_stretch_and_duplicated_tt_rows():
    names = [row["name"] for row in usable_rows(ROWS)]

    assert names == ["gm_margin", "amplitude", "power", "function"]


def test_met_rows_pass_and_missed_rows_fail():
    log = parse_log(LOG, "ss_cold_hv")
    table = verdicts(crossing_entries("ss_cold_hv", log, BENCHES, usable_rows(ROWS)))
    assert table[("gneg", "gm_margin (ratio)")] == ("met", False)
    assert table[("band", "amplitude (amp_in_v)")] == ("met", False)

    missed = LOG.replace("row gm_margin, met on the schematic: 3.61695",
                         "row gm_margin, missed on the schematic: 2.1")
    log = parse_log(missed, "ss_cold_hv")
    table = verdicts(crossing_entries("ss_cold_hv", log, BENCHES, usable_rows(ROWS)))
    assert table[("gneg", "gm_margin (ratio)")] == ("missed", True)


def test_typical_row_missed_at_a_crossing_is_reported_only():
    missed = LOG.replace("row power, met on the schematic: 9.38406 mW",
                         "row power, missed on the schematic: 10.6 mW")
    log = parse_log(missed, "ss_cold_hv")
    entries = crossing_entries("ss_cold_hv", log, BENCHES, usable_rows(ROWS))

    assert verdicts(entries)[("power", "power (supply_mw)")] == ("missed, reported", False)


def test_missing_bench_row_and_figure_fail():
    text = "\n".join(line for line in LOG.splitlines()
                     if not line.startswith(("gneg ", "row amplitude")))
    text = text.replace("out_pk_v=0.58471, amp_in_v=1.1231, ", "out_pk_v=0.58471, ")
    log = parse_log(text, "ss_cold_hv")
    table = verdicts(crossing_entries("ss_cold_hv", log, BENCHES, usable_rows(ROWS)))

    assert table[("gneg", "run")] == ("missing", True)
    assert table[("band", "amplitude (amp_in_v)")] == ("missing", True)
    assert table[("function", "amp_in_v")] == ("missing", True)


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

CONFIG = """\
[[corner]]
name    = "ss_cold_hv"
process = "ss"
vdd     = 1.32
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "ff_hot_lv"
process = "ff"
vdd     = 1.08
temp    = 125

[[spec]]
name   = "gm_margin"
figure = "gneg.ratio"
min    = 2.5
"""


def run(tmp_path, corners, logs):
    (tmp_path / "config.toml").write_text(CONFIG)
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "source.txt").write_text("commit abc1234\n")
    for name, text in logs.items():
        (runs / f"{name}.log").write_text(text)
    out = tmp_path / "crossings.rst"
    code = main(["--config", str(tmp_path / "config.toml"), "--runs", str(runs),
                 "--corners", *corners, "--benches", "gneg", "--out", str(out)])
    return code, out.read_text()


def test_command_passes_a_good_run(tmp_path):
    code, text = run(tmp_path, ["ss_cold_hv"], {"ss_cold_hv": LOG})

    assert code == 0
    assert text.startswith(".. Generated by scripts/crossings_table.py")
    assert "commit abc1234, as committed" in text
    assert "ss_cold_hv  gneg" in text


def test_command_writes_the_table_before_failing(tmp_path):
    interrupted = LOG.replace("exit 0 after 425 s\n", "")
    code, text = run(tmp_path, ["ss_cold_hv", "ff_hot_lv"], {"ss_cold_hv": interrupted})

    assert code == 1
    assert "interrupted" in text
    assert "no log" in text


def test_command_fails_on_a_garbled_log(tmp_path):
    garbled = LOG.replace("row gm_margin, met on the schematic: 3.61695 (at least 2.5)",
                          "row gm_margin, met on the schematic: 3.61695 at least 2.5")
    code, text = run(tmp_path, ["ss_cold_hv"], {"ss_cold_hv": garbled})

    assert code == 1
    assert "unreadable log" in text


def test_a_corner_can_name_its_own_benches(tmp_path):
    # the log has gneg alone: asking ff_hot_lv for chain as well must fail there
    code, text = run(tmp_path, ["ss_cold_hv", "ff_hot_lv=gneg+chain"],
                     {"ss_cold_hv": LOG, "ff_hot_lv": LOG.replace("ss_cold_hv", "ff_hot_lv")})

    assert code == 1
    assert re.search(r"ff_hot_lv\s+chain\s+run\s+none\s+completes\s+missing", text)
    assert not re.search(r"ss_cold_hv\s+chain", text)
