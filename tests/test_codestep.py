# ============================================================================
#  test_codestep.py  dip and settling after a band code step
# ============================================================================

import math

import numpy as np
import pytest

from benches import codestep_post
from lomvco_meas import MeasurementError
from lomvco_meas.codestep import (band_code, code_step, cycle_amplitudes, cycle_frequencies,
                                  edge_time, lowest_after, settle_time)

T_STEP = 16e-9
HOLD = 1e-9
BEFORE = (12e-9, 16e-9)
FINAL = (60e-9, 64e-9)
STOP = 64e-9


def uneven_time(stop, seed, step_min=1e-12, step_max=2e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(stop / step_min) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def stepped(time, amplitudes, frequencies, tau_amp=2e-9, tau_freq=4e-9):
    """A sine stepped at T_STEP: amplitude and frequency jump, hold for HOLD, then relax.

    amplitudes and frequencies are (before, held, final). The phase is continuous.
    """
    before, low, final = amplitudes
    f_before, f_held, f_final = frequencies
    since = time - T_STEP
    relaxed = np.maximum(since - HOLD, 0.0)

    envelope = np.where(since < 0.0, before,
                        np.where(since < HOLD, low,
                                 final - (final - low) * np.exp(-relaxed / tau_amp)))
    cycles = np.where(
        since < 0.0, f_before * time,
        f_before * T_STEP + np.where(
            since < HOLD, f_held * since,
            f_held * HOLD + f_final * relaxed
            + (f_held - f_final) * tau_freq * (1.0 - np.exp(-relaxed / tau_freq))))
    return envelope * np.sin(2.0 * math.pi * cycles + 0.3)


def settling(start, final, band, tau):
    return HOLD + tau * math.log(abs(start - final) / (band * final))


# ----------------------------------------------------------------------------
#  Both directions of a step
# ----------------------------------------------------------------------------

def test_step_up_in_amplitude_down_in_frequency():
    time = uneven_time(STOP, seed=1)
    wave = stepped(time, (0.80, 0.30, 0.95), (4.97e9, 4.70e9, 4.82e9))
    step = code_step(time, wave, T_STEP, BEFORE, FINAL)

    assert step.amp_before == pytest.approx(0.80, rel=1e-4)
    assert step.amp_after == pytest.approx(0.95, rel=1e-4)
    assert step.amp_low == pytest.approx(0.30, rel=1e-4)
    assert 0.0 <= step.t_low < HOLD

    # the dip is taken from the lower level, here the one before the step
    assert step.dip == pytest.approx(0.50, abs=1e-4)
    assert step.dip_pct == pytest.approx(62.5, abs=0.02)
    assert step.t_amp == pytest.approx(settling(0.30, 0.95, 0.02, 2e-9), abs=20e-12)

    assert step.f_before == pytest.approx(4.97e9, rel=1e-6)
    assert step.f_after == pytest.approx(4.82e9, rel=1e-6)
    assert step.f_min == pytest.approx(4.70e9, rel=1e-5)
    assert step.f_max == pytest.approx(4.82e9, rel=1e-5)
    assert step.t_freq == pytest.approx(settling(4.70e9, 4.82e9, 1e-3, 4e-9), abs=50e-12)


def test_step_down_in_amplitude_up_in_frequency():
    time = uneven_time(STOP, seed=2)
    wave = stepped(time, (0.95, 0.35, 0.80), (4.82e9, 4.55e9, 4.97e9), tau_amp=3e-9,
                   tau_freq=2e-9)
    step = code_step(time, wave, T_STEP, BEFORE, FINAL)

    assert step.amp_before == pytest.approx(0.95, rel=1e-4)
    assert step.amp_after == pytest.approx(0.80, rel=1e-4)

    # here the lower level is the one after the step
    assert step.dip == pytest.approx(0.45, abs=1e-4)
    assert step.dip_pct == pytest.approx(56.25, abs=0.02)
    assert step.t_amp == pytest.approx(settling(0.35, 0.80, 0.02, 3e-9), abs=20e-12)

    assert step.f_before == pytest.approx(4.82e9, rel=1e-6)
    assert step.f_after == pytest.approx(4.97e9, rel=1e-6)
    assert step.f_min == pytest.approx(4.55e9, rel=1e-5)
    assert step.f_max == pytest.approx(4.97e9, rel=1e-5)
    assert step.t_freq == pytest.approx(settling(4.55e9, 4.97e9, 1e-3, 2e-9), abs=50e-12)


def test_band_sets_settling_time():
    time = uneven_time(STOP, seed=3)
    wave = stepped(time, (0.80, 0.30, 0.95), (4.97e9, 4.70e9, 4.82e9))
    wide = code_step(time, wave, T_STEP, BEFORE, FINAL, amplitude_band=0.04,
                     frequency_band=2e-3)

    assert wide.t_amp == pytest.approx(settling(0.30, 0.95, 0.04, 2e-9), abs=20e-12)
    assert wide.t_freq == pytest.approx(settling(4.70e9, 4.82e9, 2e-3, 4e-9), abs=50e-12)


def test_envelope_that_never_dips_gives_negative_dip():
    time = uneven_time(STOP, seed=4)
    wave = stepped(time, (0.80, 0.90, 0.95), (4.97e9, 4.70e9, 4.82e9))
    step = code_step(time, wave, T_STEP, BEFORE, FINAL)

    assert step.amp_low == pytest.approx(0.90, rel=1e-4)
    assert step.dip == pytest.approx(-0.10, abs=1e-4)
    assert step.dip_pct == pytest.approx(-12.5, abs=0.02)


def test_cycle_amplitudes_ignore_an_offset():
    time = uneven_time(10e-9, seed=5)
    wave = 0.05 + 0.7 * np.sin(2.0 * math.pi * 5e9 * time)
    times, amplitudes = cycle_amplitudes(time, wave, 1e-9, 9e-9)

    assert amplitudes == pytest.approx(np.full(amplitudes.size, 0.7), rel=1e-4)
    assert times.size == pytest.approx(2 * 8e-9 * 5e9 - 1, abs=2)


def test_cycle_frequencies_follow_a_step():
    time = uneven_time(10e-9, seed=6)
    cycles = np.where(time < 5e-9, 5.0e9 * time, 25.0 + 5.4e9 * (time - 5e-9))
    centres, hertz = cycle_frequencies(time, np.sin(2.0 * math.pi * cycles), 1e-9, 9e-9)

    assert hertz[centres < 4.8e-9] == pytest.approx(5.0e9, rel=1e-6)
    assert hertz[centres > 5.2e-9] == pytest.approx(5.4e9, rel=1e-6)


# ----------------------------------------------------------------------------
#  Settling time, lowest value and band code
# ----------------------------------------------------------------------------

def test_settle_time_from_either_side():
    times = np.arange(0.0, 10.0, 0.5)
    rising = 1.0 - 0.2 * np.exp(-times)
    falling = 1.0 + 0.2 * np.exp(-times)
    expected = math.log(0.2 / 0.02)

    assert settle_time(times, rising, 1.0, 0.02, 0.0) == pytest.approx(expected, abs=0.05)
    assert settle_time(times, falling, 1.0, 0.02, 0.0) == pytest.approx(expected, abs=0.05)
    assert settle_time(times, rising, 1.0, 0.02, 1.0) == pytest.approx(expected - 1.0, abs=0.05)


def test_settle_time_takes_the_last_exit():
    times = np.arange(8.0)
    values = np.array([0.5, 1.0, 1.0, 1.1, 1.0, 1.0, 1.0, 1.0])

    assert settle_time(times, values, 1.0, 0.02, 0.0) == pytest.approx(3.8)
    assert settle_time(times, 2.0 - values, 1.0, 0.02, 0.0) == pytest.approx(3.8)


def test_settle_time_needs_a_step_and_an_end_inside():
    times = np.arange(8.0)
    with pytest.raises(MeasurementError, match="never leave"):
        settle_time(times, np.full(8, 1.005), 1.0, 0.02, 0.0)
    with pytest.raises(MeasurementError, match="end outside"):
        settle_time(times, np.linspace(0.5, 0.9, 8), 1.0, 0.02, 0.0)
    with pytest.raises(MeasurementError):
        settle_time(times, np.full(8, 0.9), 1.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        settle_time(times, np.full(8, 0.9), 1.0, 0.02, 7.5)


def test_lowest_after_in_both_orders():
    times = np.arange(5.0)
    values = np.array([0.2, 0.5, 0.3, 0.4, 0.6])

    assert lowest_after(times, values, 1.0) == (2.0, 0.3)
    assert lowest_after(times, values[::-1], 1.0) == (4.0, 0.2)
    assert lowest_after(times, values, 0.0) == (0.0, 0.2)
    assert lowest_after(times, np.array([0.9, 0.4, 0.6, 0.3, 0.8]), 0.5) == (3.0, 0.3)
    assert lowest_after(times, np.array([0.9, 0.3, 0.6, 0.4, 0.8]), 0.5) == (1.0, 0.3)
    with pytest.raises(MeasurementError):
        lowest_after(times, values, 5.0)


def bits_of(time, codes, high=1.2):
    """Bit waveforms (b2, b1, b0) of a code that changes at 5 ns."""
    return [np.where(time < 5e-9, (codes[0] >> bit) & 1, (codes[1] >> bit) & 1) * high
            for bit in (2, 1, 0)]


@pytest.mark.parametrize("codes", [(3, 4), (4, 3), (1, 6)])
def test_band_code_before_and_after(codes):
    time = np.linspace(0.0, 10e-9, 101)
    bits = bits_of(time, codes)

    assert band_code(time, bits, 2e-9, 1.2) == codes[0]
    assert band_code(time, bits, 8e-9, 1.2) == codes[1]


def test_band_code_rejects_a_bit_between_levels():
    time = np.linspace(0.0, 10e-9, 101)
    bits = bits_of(time, (3, 4))
    bits[1] = bits[1] * 0.5
    with pytest.raises(MeasurementError, match="bit 1"):
        band_code(time, bits, 2e-9, 1.2)
    with pytest.raises(MeasurementError):
        band_code(time, bits_of(time, (3, 4)), 12e-9, 1.2)
    with pytest.raises(MeasurementError):
        band_code(time, [], 2e-9, 1.2)


def ramp(time, start, duration, high=1.2, rising=True):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return high * (share if rising else 1.0 - share)


def test_edge_time_of_either_edge():
    time = np.linspace(0.0, 10e-9, 1001)

    assert edge_time(time, ramp(time, 2e-9, 2e-9), 1.2, 1e-9) == pytest.approx(1.6e-9)
    assert edge_time(time, ramp(time, 2e-9, 0.5e-9, rising=False), 1.2, 1e-9) == \
        pytest.approx(0.4e-9)


def test_edge_time_takes_the_first_edge_after_t_from():
    time = np.linspace(0.0, 20e-9, 2001)
    wave = ramp(time, 2e-9, 1e-9) - ramp(time, 8e-9, 3e-9)

    assert edge_time(time, wave, 1.2, 1e-9) == pytest.approx(0.8e-9)
    assert edge_time(time, wave, 1.2, 5e-9) == pytest.approx(2.4e-9)


def test_edge_time_needs_a_whole_edge():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasurementError, match="complete"):
        edge_time(time, ramp(time, 2e-9, 20e-9), 1.2, 1e-9)
    with pytest.raises(MeasurementError, match="of high"):
        edge_time(time, ramp(time, 2e-9, 2e-9), 1.2, 3e-9)
    with pytest.raises(MeasurementError):
        edge_time(time, ramp(time, 2e-9, 2e-9), 0.0, 1e-9)


# ----------------------------------------------------------------------------
#  Bad input
# ----------------------------------------------------------------------------

def test_code_step_window_with_no_cycles():
    time = uneven_time(STOP, seed=7)
    flat = np.full(time.size, 0.4)
    with pytest.raises(MeasurementError, match="crossing"):
        code_step(time, flat, T_STEP, BEFORE, FINAL)


def test_code_step_oscillation_that_stops():
    time = uneven_time(STOP, seed=8)
    wave = stepped(time, (0.8, 0.3, 0.95), (4.97e9, 4.70e9, 4.82e9))
    wave[time > 40e-9] = 0.0
    with pytest.raises(MeasurementError):
        code_step(time, wave, T_STEP, BEFORE, FINAL)


def test_code_step_garbled_input():
    time = uneven_time(STOP, seed=9)
    wave = stepped(time, (0.8, 0.3, 0.95), (4.97e9, 4.70e9, 4.82e9))
    with pytest.raises(MeasurementError):
        code_step(time, None, T_STEP, BEFORE, FINAL)
    with pytest.raises(MeasurementError):
        code_step(time, wave[:-3], T_STEP, BEFORE, FINAL)
    garbled = wave.copy()
    garbled[1000] = np.nan
    with pytest.raises(MeasurementError):
        code_step(time, garbled, T_STEP, BEFORE, FINAL)

    # the step must lie between the two windows
    with pytest.raises(MeasurementError, match="t_step"):
        code_step(time, wave, 14e-9, BEFORE, FINAL)
    with pytest.raises(MeasurementError, match="outside"):
        code_step(time, wave, T_STEP, BEFORE, (60e-9, 70e-9))


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def post_inputs(folder, drop=None, codes=None):
    time = np.arange(0.0, STOP, 2e-12)
    for label, (start, end) in codestep_post.STEPS.items():
        tank = stepped(time, (0.8, 0.3, 0.95), (4.97e9, 4.70e9, 4.82e9))
        bits = [np.where(time < T_STEP + 50e-12, (start >> bit) & 1, (end >> bit) & 1) * 1.08
                for bit in (2, 1, 0)]
        if codes:
            bits = [np.full(time.size, ((codes >> bit) & 1) * 1.08) for bit in (2, 1, 0)]
        columns = {"time": time, "v(xdut.p)": 0.5 + 0.5 * tank, "v(xdut.n)": 0.5 - 0.5 * tank,
                   "v(outp)": 0.8 + 0.2 * tank, "v(outn)": 0.8 - 0.2 * tank,
                   "v(b2)": bits[0], "v(b1)": bits[1], "v(b0)": bits[2],
                   "v(xdut.xcore.xbank_on0)": ramp(time, 16.5e-9, 1e-9, 1.08, start % 2 == 0),
                   "v(xdut.xcore.xbank_on2)": ramp(time, 16.5e-9, 4e-9, 1.08, start < 4)}
        columns.pop(drop, None)
        write(folder / f"codestep_{label}.txt", columns)
    runs = "Transient timepoints = 32000\nTransient analysis time = 80\n"
    (folder / "run.log").write_text(2 * runs)


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    post_inputs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    codestep_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in figures.items()}

    assert len(figures) == 2 * 16 + 2
    assert figures["dip_3to4_pct"] == pytest.approx(62.5, abs=0.05)
    assert figures["out_low_4to3_v"] == pytest.approx(0.4 * 0.30, rel=1e-3)
    assert figures["edge_on0_3to4_ns"] == pytest.approx(0.8, rel=1e-3)
    assert figures["edge_on2_4to3_ns"] == pytest.approx(3.2, rel=1e-3)
    assert figures["steps"] == 64000


def test_post_fails_on_a_missing_column(tmp_path, monkeypatch):
    post_inputs(tmp_path, drop="v(b1)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(MeasurementError, match="missing"):
        codestep_post.main()


def test_post_fails_when_the_code_does_not_step(tmp_path, monkeypatch):
    post_inputs(tmp_path, codes=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    with pytest.raises(MeasurementError, match="code 3"):
        codestep_post.main()


def test_post_fails_without_supply(tmp_path, monkeypatch):
    post_inputs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_VDD"):
        codestep_post.main()
