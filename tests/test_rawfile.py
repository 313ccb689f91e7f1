# ============================================================================
#  test_rawfile.py  ngspice ASCII raw files and device noise sums
# ============================================================================

from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from lomvco_meas import MeasurementError
from lomvco_meas.rawfile import device_noise, load_noise_raw, load_raw

CASES = Path(__file__).parent / "cases"
KELVIN = 300.15
OUT_OHM = 1 / (1 / 1e3 + 1 / 1e3 + 1 / 1e6)


def resistor_density(ohm):
    return np.sqrt(4 * BOLTZMANN * KELVIN / ohm) * OUT_OHM


# ----------------------------------------------------------------------------
#  A file written by ngspice (tests/cases/noise_small.sp)
# ----------------------------------------------------------------------------

def test_case_loads_every_point():
    vectors = load_raw(CASES / "noise_small.raw")

    assert vectors["frequency"] == pytest.approx([1e8, 5.5e8, 1e9])
    assert len(vectors) == 31


def test_one_resistor_gives_its_thermal_noise():
    density, names = device_noise(load_raw(CASES / "noise_small.raw"), "r1")

    assert names == ["onoise_r1"]
    assert density == pytest.approx(resistor_density(1e3), rel=2e-3)


def test_two_resistors_add_in_power():
    density, names = device_noise(load_raw(CASES / "noise_small.raw"), "r")

    assert set(names) == {"onoise_r1", "onoise_r2", "onoise_r3", "onoise_rdm"}
    single = resistor_density(1e3)
    assert density[0] == pytest.approx(np.sqrt(2) * single, rel=5e-3)


def test_device_parts_are_not_counted_twice():
    vectors = load_raw(CASES / "noise_small.raw")
    density, names = device_noise(vectors, "n.xblk.")

    assert names == ["onoise_n.xblk.xm1.nsg13_lv_nmos"]
    assert density == pytest.approx(vectors["onoise_n.xblk.xm1.nsg13_lv_nmos"])


def test_unknown_prefix_fails():
    with pytest.raises(MeasurementError, match="no noise contribution"):
        device_noise(load_raw(CASES / "noise_small.raw"), "n.xtail.")


# ----------------------------------------------------------------------------
#  Missing and garbled files
# ----------------------------------------------------------------------------

def damaged(tmp_path, old, new):
    text = (CASES / "noise_small.raw").read_text()
    assert old in text
    path = tmp_path / "bad.raw"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot be read"):
        load_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("old, new, message", [
    ("Variables:\n", "Vars:\n", "no 'Variables:'"),
    ("No. Points: 3", "No. Points: 4", "values"),
    ("No. Variables: 32", "No. Variables: 33", "variable|Values"),
    ("Values:", "Data:", "no 'Values:'"),
    ("\t2\tonoise_n.xblk", "\t7\tonoise_n.xblk", "variable 2 expected"),
    ("Flags: real", "Flags: complex", "complex"),
    ("No. Points: 3", "No. Points: three", "count"),
])
def test_garbled_header_fails(tmp_path, old, new, message):
    with pytest.raises(MeasurementError, match=message):
        load_raw(damaged(tmp_path, old, new))


def test_garbled_value_fails(tmp_path):
    text = (CASES / "noise_small.raw").read_text()
    head, values = text.split("Values:\n")
    tokens = values.split("\n")
    tokens[3] = "\tnan"
    path = tmp_path / "nan.raw"
    path.write_text(head + "Values:\n" + "\n".join(tokens))
    with pytest.raises(MeasurementError, match="not finite"):
        load_raw(path)

    tokens[3] = "\t1.0e-9x"
    path.write_text(head + "Values:\n" + "\n".join(tokens))
    with pytest.raises(MeasurementError, match="not a number"):
        load_raw(path)


# ----------------------------------------------------------------------------
#  Repeated noise sub-sources
# ----------------------------------------------------------------------------

REPEATED = """Title: repeated sub-sources
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_m1_flicker	voltage-density
	2	onoise_m1_flicker	voltage-density
	3	onoise_m1	voltage-density
Values:
 0	1e6
	0
	3e-9
	5e-9
 1	1e7
	4e-9
	0
	6e-9
"""


def test_noise_raw_sums_repeats_in_power(tmp_path):
    path = tmp_path / "repeated.raw"
    path.write_text(REPEATED)

    vectors = load_noise_raw(path)

    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    assert vectors["onoise_m1_flicker"] == pytest.approx([3e-9, 4e-9])
    assert vectors["onoise_m1"] == pytest.approx([5e-9, 6e-9])
    assert load_raw(path)["onoise_m1_flicker"] == pytest.approx([0.0, 4e-9])


def test_noise_raw_garbled_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(REPEATED.replace("\t6e-9\n", ""))
    with pytest.raises(MeasurementError):
        load_noise_raw(path)
