# ============================================================================
#  test_tune_posts.py  gate figures of the band and tuneport scripts
# ============================================================================

import math

import numpy as np
import pytest

from benches import band_post, tuneport_post
from lomvco_meas import MeasurementError

HERTZ = 5e9
STEP = 2e-12


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def gate_wave(stop, offsets, tune=0.6, swing=0.35):
    t = np.arange(0.0, stop, STEP)
    phase = 2 * math.pi * HERTZ * t
    return {
        "time": t,
        "v(xdut.p)": 0.5 + 0.5 * np.sin(phase),
        "v(xdut.n)": 0.5 - 0.5 * np.sin(phase),
        "v(vtune)": tune + 0 * t,
        "v(xdut.xfine.gp)": tune + offsets[0] + swing * np.sin(phase),
        "v(xdut.xfine.gn)": tune + offsets[1] - swing * np.sin(phase),
    }


# ----------------------------------------------------------------------------
#  band_post
# ----------------------------------------------------------------------------

def test_gate_offsets_of_each_gate():
    wave = gate_wave(20.1e-9, (0.002, -0.003))
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
    offsets = band_post.gate_offsets_mv(wave, tank)

    assert offsets["gp"] == pytest.approx(2.0, abs=0.02)
    assert offsets["gn"] == pytest.approx(-3.0, abs=0.02)


def test_gate_offsets_without_vtune_column_fail():
    wave = gate_wave(20.1e-9, (0.0, 0.0))
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
    del wave["v(vtune)"]
    with pytest.raises(MeasurementError, match="missing"):
        band_post.gate_offsets_mv(wave, tank)


@pytest.mark.parametrize("peaks", [(1.50, 1.52), (1.52, 1.50)])
def test_rail_peak_takes_the_higher_gate(tmp_path, peaks):
    wave = gate_wave(16e-9, (0.0, 0.0), tune=1.2, swing=0.0)
    t = wave["time"]
    for gate, peak in zip(("gp", "gn"), peaks):
        wave[f"v(xdut.xfine.{gate})"] = 1.2 + (peak - 1.2) * np.sin(2 * math.pi * HERTZ * t)

    # a higher spike before the window must not count
    wave["v(xdut.xfine.gp)"][100] = 1.9
    write(tmp_path / "band_rail_c4.txt", wave)

    assert band_post.rail_peak(tmp_path, 4) == pytest.approx(1.52, abs=1e-3)


def test_rail_peak_of_missing_or_short_run_fails(tmp_path):
    with pytest.raises(MeasurementError):
        band_post.rail_peak(tmp_path, 0)

    wave = gate_wave(12.5e-9, (0.0, 0.0), tune=1.2)
    write(tmp_path / "band_rail_c0.txt", wave)
    with pytest.raises(MeasurementError):
        band_post.rail_peak(tmp_path, 0)


# ----------------------------------------------------------------------------
#  tuneport_post
# ----------------------------------------------------------------------------

def test_settled_point_gives_mean_gate_and_offset():
    wave = gate_wave(30e-9, (0.001, 0.003))
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
    hertz, volts, offset = tuneport_post.settled_point(wave, tank, (19e-9, 24e-9))

    assert hertz == pytest.approx(HERTZ, rel=1e-5)
    assert volts == pytest.approx(0.602, abs=2e-5)
    assert offset == pytest.approx(2.0, abs=0.02)


def test_resistor_load_known_answer():
    wave = gate_wave(30e-9, (0.0, 0.0))
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
    for name in tuneport_post.RESISTORS:
        wave[tuneport_post.POWER.format(name)] = 45e-6 + 0 * wave["time"]

    # 90 uW at a differential peak of 1 V is 0.18 mS
    assert tuneport_post.resistor_load(wave, tank, (19e-9, 24e-9)) == pytest.approx(180e-6, rel=1e-3)


def test_resistor_load_without_power_fails():
    wave = gate_wave(30e-9, (0.0, 0.0))
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
    with pytest.raises(MeasurementError, match="missing"):
        tuneport_post.resistor_load(wave, tank, (19e-9, 24e-9))


@pytest.mark.parametrize("densities", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_gate_noise_sums_both_resistors(tmp_path, densities):
    columns = {"frequency": np.array([1e6, 1e7])}
    for name, density in zip(tuneport_post.RESISTORS, densities):
        columns[tuneport_post.NOISE.format(name)] = np.array([density, 0.1 * density])
    write(tmp_path / "tuneport_noise.txt", columns)

    assert tuneport_post.gate_noise(tmp_path) == pytest.approx(5e-9)


def test_gate_noise_without_1mhz_or_resistor_fails(tmp_path):
    name_p, name_n = (tuneport_post.NOISE.format(name) for name in tuneport_post.RESISTORS)
    write(tmp_path / "tuneport_noise.txt",
          {"frequency": np.array([2e6, 1e7]), name_p: np.ones(2), name_n: np.ones(2)})
    with pytest.raises(MeasurementError, match="no point"):
        tuneport_post.gate_noise(tmp_path)

    write(tmp_path / "tuneport_noise.txt", {"frequency": np.array([1e6, 1e7]), name_p: np.ones(2)})
    with pytest.raises(MeasurementError, match="missing"):
        tuneport_post.gate_noise(tmp_path)

    (tmp_path / "tuneport_noise.txt").write_text("frequency x\n1e6 abc\n1e7 2\n")
    with pytest.raises(MeasurementError):
        tuneport_post.gate_noise(tmp_path)
