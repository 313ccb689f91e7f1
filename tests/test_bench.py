# ============================================================================
#  test_bench.py  step time and figure output of the bench scripts
# ============================================================================

import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.bench import emit, emit_step_time, environment, run_dir, step_time_us

LOG = """\
Transient timepoints = 5000
Transient analysis time = 2.0
some other line
Transient timepoints = 15000
Transient analysis time = 4.0
"""


def test_step_time_is_total_time_over_total_steps():
    per_step, steps = step_time_us(LOG, 2)

    assert steps == 20000
    assert per_step == pytest.approx(300.0)


def test_step_time_counts_runs():
    with pytest.raises(MeasurementError, match="2 runs expected|1 runs expected|3 runs expected"):
        step_time_us(LOG, 3)
    with pytest.raises(MeasurementError):
        step_time_us(LOG.replace("Transient analysis time = 4.0\n", ""), 2)


@pytest.mark.parametrize("bad", ["0", "-1", "nan"])
def test_step_time_rejects_bad_values(bad):
    with pytest.raises(MeasurementError):
        step_time_us(LOG.replace("4.0", bad), 2)


def test_garbled_step_line_is_not_read():
    with pytest.raises(MeasurementError):
        step_time_us(LOG.replace("= 15000", "= many"), 2)


def test_emit_prints_name_and_value(capsys):
    emit("out_pk_v", 0.4321)
    assert capsys.readouterr().out == "out_pk_v = 0.4321\n"


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_emit_refuses_non_finite(bad):
    with pytest.raises(MeasurementError):
        emit("out_pk_v", bad)


def test_run_dir_follows_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_dir() == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasurementError):
        run_dir()


def test_emit_step_time_reads_the_run_log(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    emit_step_time(tmp_path, 2)
    assert capsys.readouterr().out == "step_us = 300\nsteps = 20000\n"

    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        emit_step_time(tmp_path, 2)


def test_environment_reads_a_set_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    assert environment("SIGNOFF_CORNER") == "ss_hot"


@pytest.mark.parametrize("value", [None, ""])
def test_environment_fails_on_an_unset_variable(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", value)
    with pytest.raises(MeasurementError, match="SIGNOFF_CORNER is not set"):
        environment("SIGNOFF_CORNER")
