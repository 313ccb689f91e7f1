# ============================================================================
#  test_wrdata.py  reading ngspice wrdata files
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from lomvco_meas import MeasurementError, diff_peak, frequency, imbalance_pct, load_wrdata

CASES = Path(__file__).parent / "cases"

SAMPLE = """\
 time            v(p,n)          i(vdd)         
 0.00000000e+00  1.00000000e-03 -4.10000000e-03 
 1.00000000e-12  1.03261002e-03 -4.10021113e-03 
 3.00000000e-12  1.09766114e-03 -4.10063355e-03 
 7.00000000e-12  1.22700991e-03 -4.10147801e-03 
"""


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
#  Files written by ngspice
# ----------------------------------------------------------------------------

def test_transient_case_loads_in_column_order():
    columns = load_wrdata(CASES / "wrdata_tran.txt")

    assert list(columns) == ["time", "v(p)", "v(n)"]
    assert all(column.size == 170 for column in columns.values())
    assert columns["time"][-1] == pytest.approx(0.8e-9)
    assert columns["v(p)"][0] == pytest.approx(1.05)
    assert columns["v(n)"][0] == pytest.approx(0.23)


def test_transient_case_measures_as_written():
    columns = load_wrdata(CASES / "wrdata_tran.txt")
    time, positive, negative = columns["time"], columns["v(p)"], columns["v(n)"]

    assert frequency(time, positive - negative, 0.0, 0.8e-9) == pytest.approx(5.2e9, rel=1e-3)
    assert diff_peak(time, positive - negative, 0.0, 0.8e-9) == pytest.approx(0.82, rel=1e-3)
    assert imbalance_pct(time, positive, negative, 0.0, 0.8e-9) == pytest.approx(0.04 / 0.82 * 100, abs=0.02)


def test_complex_columns_join():
    columns = load_wrdata(CASES / "wrdata_ac.txt")

    assert list(columns) == ["frequency", "v(x)", "v(n)"]
    assert np.isrealobj(columns["frequency"])
    assert columns["v(x)"][-1] == pytest.approx(1.0 / (1.0 + 2j * np.pi * 1e9 * 50 * 0.2e-12), rel=1e-6)
    assert columns["v(n)"] == pytest.approx(np.ones(7))


def test_sample_written_here_loads(tmp_path):
    columns = load_wrdata(write(tmp_path, SAMPLE))

    assert list(columns) == ["time", "v(p,n)", "i(vdd)"]
    assert columns["time"] == pytest.approx([0.0, 1e-12, 3e-12, 7e-12])
    assert columns["i(vdd)"][2] == pytest.approx(-4.10063355e-3)


# ----------------------------------------------------------------------------
#  Bad files
# ----------------------------------------------------------------------------

def replace_line(number, line):
    lines = SAMPLE.splitlines()
    lines[number] = line
    return "\n".join(lines) + "\n"


BAD_FILES = {
    "empty": "",
    "blank": "\n  \n\n",
    "header only": SAMPLE.splitlines()[0] + "\n",
    "one row": "\n".join(SAMPLE.splitlines()[:2]) + "\n",
    "no header": "\n".join(SAMPLE.splitlines()[1:]) + "\n",
    "short row": replace_line(2, " 1.00000000e-12  1.03261002e-03"),
    "long row": replace_line(2, " 1.00000000e-12  1.03261002e-03 -4.1e-03 2.0"),
    "text token": replace_line(2, " 1.00000000e-12  1.0326x002e-03 -4.10021113e-03"),
    "nan": replace_line(2, " 1.00000000e-12  nan -4.10021113e-03"),
    "inf": replace_line(3, " 3.00000000e-12  1.09766114e-03 -inf"),
    "repeated time": replace_line(2, " 0.00000000e+00  1.03261002e-03 -4.10021113e-03"),
    "time steps back": replace_line(3, " 0.50000000e-12  1.09766114e-03 -4.10063355e-03"),
    "second header": replace_line(3, " time            v(p,n)          i(vdd)"),
    "separate scales": (" time  v(p)  time  v(n)\n 0.0  0.1  0.0  0.2\n"
                        " 1e-12  0.1  1e-12  0.2\n 2e-12  0.1  2e-12  0.2\n"),
}


@pytest.mark.parametrize("text", BAD_FILES.values(), ids=BAD_FILES.keys())
def test_bad_file_raises(tmp_path, text):
    with pytest.raises(MeasurementError):
        load_wrdata(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        load_wrdata(tmp_path / "absent.txt")


def test_binary_file_raises(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(MeasurementError):
        load_wrdata(path)


def test_error_names_the_line(tmp_path):
    with pytest.raises(MeasurementError, match=r"run\.txt:3:"):
        load_wrdata(write(tmp_path, BAD_FILES["text token"]))
