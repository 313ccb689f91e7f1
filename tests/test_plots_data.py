# ============================================================================
#  test_plots_data.py  phase-noise terms against offset
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lomvco_meas import MeasurementError
from lomvco_meas.phasenoise import phase_noise_terms

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
ROOT = Path(__file__).resolve().parents[1]

F0 = 5e9
INDUCTOR = 1.2e-9
RP = 300.0
FACTOR = 4.0
TAIL_MA = 4.0
KVCO = -400e6                 # Hz/V across the steepest point
PUSH = -2.5e9                 # Hz/A over 294 to 306 uA of reference
FOLD = 7e9                    # Hz/A peak deviation at the beat
POINT = 0.45                  # V, where the ramp's chord is steepest
RAMP_HZ = -40e6               # ramp curve F0 + RAMP_HZ tanh((g - POINT) / RAMP_WIDTH)
RAMP_WIDTH = 0.1
WHITE_2F0 = 30e-12            # A/sqrt(Hz) near 2 f0
INJECT_HZ = 2 * F0 + 300e6
GATE_NOISE = 4e-9             # V/sqrt(Hz), flat
FLICKER_1MHZ = 300e-12        # A/sqrt(Hz) at 1 MHz, power falling as 1/f
WHITE = 100e-12               # A/sqrt(Hz)
TAP_OHM = 10.0
OFFSETS = 10.0 ** np.arange(0.0, 9.01, 0.1)
NEAR = np.linspace(7e9, 13e9, 61)
TAIL = ("n.xdut.xcore.x3.nsg13_lv_pmos", "n.xdut.xcore.x4.nsg13_lv_pmos")


# ----------------------------------------------------------------------------
#  Synthetic run folder
# ----------------------------------------------------------------------------

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_raw(path, columns):
    names = list(columns)
    points = len(columns["frequency"])
    lines = ["Title: synthetic noise run", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [f"{columns[name][point]:.12e}" for name in names]
        lines.append(f" {point}\t" + "\n\t".join(values))
    path.write_text("\n".join(lines) + "\n")


def settled(path, hertz, vtune, deviation=0.0, stop=18e-9):
    t = np.arange(6e-9, stop + 1e-12, 2e-12)
    beat = INJECT_HZ - 2 * hertz
    phase = 2 * math.pi * hertz * t
    if deviation:
        phase += deviation / beat * np.sin(2 * math.pi * beat * t)
    write_wrdata(path, tank_columns(t, phase, vtune, np.full(t.size, vtune)))


def tank_columns(t, phase, gate, vtune):
    """Tank and fine-gate traces of a run: 0.5 V on the tank, 0.3 V on each gate."""
    return {
        "time": t,
        "v(xdut.p)": 0.6 + 0.5 * np.sin(phase),
        "v(xdut.n)": 0.6 - 0.5 * np.sin(phase),
        "v(xdut.xfine.gp)": gate + 0.3 * np.sin(phase),
        "v(xdut.xfine.gn)": gate - 0.3 * np.sin(phase),
        "v(vtune)": vtune,
    }


def ramp(path):
    t = np.arange(0.0, 22e-9 + 1e-12, 2e-12)
    gate = 0.15 + 0.9 * t / t[-1]
    hertz = F0 + RAMP_HZ * np.tanh((gate - POINT) / RAMP_WIDTH)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * np.diff(t))))
    write_wrdata(path, tank_columns(t, phase, gate, gate + 0.25))


def make_run(folder, codes=(0, 4, 7), tune_order=(1, -1), point=POINT):
    log = []
    for code in codes:
        log += [f"itail_c{code}_ma = {TAIL_MA}", f"search_c{code}_v = {point}",
                f"inject_c{code}_hz = {INJECT_HZ}"]
    log += ["Transient timepoints = 4001", "Transient analysis time = 1.0"] * 5 * len(codes)
    (folder / "run.log").write_text("\n".join(log) + "\n")
    (folder / "phasenoise_listing.txt").write_text(
        f"   526 : {TAIL[0]} xdut.ct xdut.xcore.xtail_gate vdd vdd xdut.xcore.x3:sg13g2_lv_pmos_psp w= 1e-6\n"
        f"   526 : {TAIL[1]} xdut.xcore.xtail_gate xdut.xcore.xtail_gate vdd vdd "
        "xdut.xcore.x4:sg13g2_lv_pmos_psp w= 1e-6\n"
        "   217 : n.xdut.xcore.x9.nsg13_lv_nmos xdut.p xdut.n 0 0 xdut.xcore.x9:sg13g2_lv_nmos_psp w= 1e-6\n")

    # tank of RP at F0 with 1.2 nH, and pair noise for a noise factor of FACTOR
    hertz = np.linspace(3e9, 7e9, 401)
    capacitance = 1.0 / ((2 * math.pi * F0) ** 2 * INDUCTOR)
    omega = 2 * math.pi * hertz
    density = math.sqrt(4.0 * (FACTOR - 1.0) * 4.0 * BOLTZMANN * KELVIN / RP)
    pair_hertz = 10.0 ** np.arange(3.0, 9.01, 0.1)

    flicker = FLICKER_1MHZ * np.sqrt(1e6 / OFFSETS)
    whole = TAP_OHM * np.sqrt((flicker**2 + WHITE**2) / 2.0)
    for code in codes:
        write_wrdata(folder / f"phasenoise_tank_c{code}.txt", {
            "frequency": hertz, "gtank": np.full(hertz.size, 1.0 / RP),
            "btot": omega * capacitance - 1.0 / (omega * INDUCTOR)})
        write_wrdata(folder / f"phasenoise_pair_c{code}.txt",
                     {"frequency": pair_hertz, "onoise_spectrum": np.full(pair_hertz.size, density)})

        ramp(folder / f"phasenoise_ramp_c{code}.txt")
        for side, sign in zip(("low", "high"), tune_order):
            settled(folder / f"phasenoise_tran_c{code}_{side}.txt", F0 - sign * 0.025 * KVCO,
                    point + (-0.025 if side == "low" else 0.025), stop=14e-9)
        for bias, sign in (("294u", -1), ("306u", 1)):
            settled(folder / f"phasenoise_tran_c{code}_i{bias}.txt",
                    F0 + sign * 0.02 * TAIL_MA * 1e-3 * PUSH, point, FOLD * 100e-6)

        # gate noise of two resistors, each also written as one part that must not count twice
        half = np.full(OFFSETS.size, GATE_NOISE / math.sqrt(2.0))
        write_raw(folder / f"phasenoise_gate_c{code}.raw", {
            "frequency": OFFSETS, "inoise_spectrum": np.ones(OFFSETS.size),
            "onoise_spectrum": np.full(OFFSETS.size, GATE_NOISE),
            "onoise_n.xdut.xfine.xr1": half, "onoise_n.xdut.xfine.xr1_thermal": half,
            "onoise_n.xdut.xfine.xr2": half, "onoise_rvt": np.full(OFFSETS.size, 1e-10)})
        columns = {"frequency": OFFSETS, "inoise_spectrum": np.full(OFFSETS.size, 1e-8 / TAP_OHM),
                   "onoise_spectrum": np.full(OFFSETS.size, 1e-8)}
        for name in TAIL:
            columns[f"onoise_{name}"] = whole
            columns[f"onoise_{name}_flicker"] = TAP_OHM * flicker / math.sqrt(2.0)
        write_raw(folder / f"phasenoise_tap_c{code}.raw", columns)

        # tail noise near 2 f0 on its own grid
        near = {"frequency": NEAR, "inoise_spectrum": np.full(NEAR.size, 1e-8 / TAP_OHM),
                "onoise_spectrum": np.full(NEAR.size, 1e-8)}
        for name in TAIL:
            near[f"onoise_{name}"] = np.full(NEAR.size, TAP_OHM * WHITE_2F0 / math.sqrt(2.0))
        write_raw(folder / f"phasenoise_fold_c{code}.raw", near)
    return folder


def fm(gain, density, offset):
    return 10.0 * math.log10((gain * density) ** 2 / (2.0 * offset**2))


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------

def test_terms_known_answers(tmp_path):
    terms = phase_noise_terms(make_run(tmp_path), 4, KELVIN)
    q = RP / (2 * math.pi * F0 * INDUCTOR)
    power = 1.0 / (2.0 * RP)

    assert terms.tune_v == pytest.approx(POINT)
    assert terms.q == pytest.approx(q, rel=1e-3)
    assert terms.f0_hz == pytest.approx(F0, rel=1e-7)
    assert terms.kvco_hz_per_v == pytest.approx(KVCO, rel=1e-3)
    assert terms.push_hz_per_a == pytest.approx(PUSH, rel=2e-3)
    assert terms.fold_hz_per_a == pytest.approx(FOLD, rel=1e-2)
    assert terms.fold_density_a == pytest.approx(WHITE_2F0, rel=1e-6)
    chord = RAMP_HZ * 2 * math.tanh(0.025 / RAMP_WIDTH) / 0.05
    assert terms.ramp_kvco_hz_per_v == pytest.approx(chord, rel=2e-3)
    for offset in (1e4, 1e6, 1e7):
        core = 10.0 * math.log10(2.0 * FACTOR * BOLTZMANN * KELVIN / power
                                 * (1.0 + (F0 / (2.0 * q * offset)) ** 2))
        assert terms.at("core", offset) == pytest.approx(core, abs=0.02)
        assert terms.at("tune", offset) == pytest.approx(fm(KVCO, GATE_NOISE, offset), abs=0.02)
        flicker = FLICKER_1MHZ * math.sqrt(1e6 / offset)
        assert terms.at("tail_flicker", offset) == pytest.approx(fm(PUSH, flicker, offset), abs=0.02)
        assert terms.at("tail_white", offset) == pytest.approx(fm(PUSH, WHITE, offset), abs=0.02)
        fold = fm(FOLD, WHITE_2F0, offset) + 10.0 * math.log10(2.0)
        assert terms.at("tail_fold", offset) == pytest.approx(fold, abs=0.1)

    # at 1 MHz: core -117.07, tune -118.93, flicker -125.51, white -135.05, fold -133.56 dBc/Hz
    assert terms.at("tail_fold", 1e6) == pytest.approx(-133.56, abs=0.1)
    assert terms.at("total", 1e6) == pytest.approx(-114.44, abs=0.03)
    assert terms.at("tail_flicker", 1e6) - terms.at("tail_flicker", 1e5) == pytest.approx(-30.0, abs=0.01)
    assert terms.at("tune", 1e6) - terms.at("tune", 1e5) == pytest.approx(-20.0, abs=0.01)


def test_corner_is_where_flicker_meets_the_rest(tmp_path):
    terms = phase_noise_terms(make_run(tmp_path), 4, KELVIN)
    rest = 10.0 * np.log10(sum(10.0 ** (np.interp(np.log10(terms.corner_hz), np.log10(terms.offsets),
                                                  getattr(terms, name)) / 10.0)
                               for name in ("core", "tune", "tail_white", "tail_fold")))

    assert 1e4 < terms.corner_hz < 1e6
    assert terms.at("tail_flicker", terms.corner_hz) == pytest.approx(rest, abs=0.05)


def test_tune_slope_keeps_its_sign(tmp_path):
    terms = phase_noise_terms(make_run(tmp_path, tune_order=(-1, 1)), 4, KELVIN)
    assert terms.kvco_hz_per_v == pytest.approx(-KVCO, rel=1e-3)


def test_worst_code_is_printed_with_its_point(tmp_path):
    make_run(tmp_path)

    # code 7 with twice the gate noise is the worst
    gate = tmp_path / "phasenoise_gate_c7.raw"
    gate.write_text(gate.read_text().replace(f"{GATE_NOISE / math.sqrt(2.0):.12e}",
                                             f"{2 * GATE_NOISE / math.sqrt(2.0):.12e}"))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": f"{KELVIN - 273.15}"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phasenoise_post.py")],
                            env=environment, capture_output=True, text=True, check=True)
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}

    worst = phase_noise_terms(tmp_path, 7, KELVIN)
    assert printed["pn_worst_code"] == 7
    assert printed["pn_worst_vtune_v"] == pytest.approx(POINT)
    assert printed["pn_1mhz_dbc"] == pytest.approx(worst.at("total", 1e6), abs=2e-3)
    assert printed["pn_1mhz_dbc"] > printed["pn_1mhz_c4_dbc"] + 3.0
    assert printed["corner_hz"] == pytest.approx(worst.corner_hz, rel=1e-4)
    for code in (0, 4, 7):
        terms = phase_noise_terms(tmp_path, code, KELVIN)
        for term in ("core", "tune", "tail_flicker", "tail_white", "tail_fold"):
            assert terms.at(term, 1e6) == pytest.approx(printed[f"{term}_c{code}_dbc"], abs=2e-3)
        assert terms.at("total", 1e6) == pytest.approx(printed[f"pn_1mhz_c{code}_dbc"], abs=2e-3)


# ----------------------------------------------------------------------------
#  Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_or_garbled_inputs_fail(tmp_path):
    make_run(tmp_path, codes=(4,))

    with pytest.raises(MeasurementError, match="itail_c0_ma"):
        phase_noise_terms(tmp_path, 0, KELVIN)

    (tmp_path / "phasenoise_fold_c4.raw").unlink()
    with pytest.raises(MeasurementError, match="cannot be read"):
        phase_noise_terms(tmp_path, 4, KELVIN)

    (tmp_path / "phasenoise_tap_c4.raw").write_text("Title: cut\nFlags: real\n")
    with pytest.raises(MeasurementError, match="Variables"):
        phase_noise_terms(tmp_path, 4, KELVIN)

    (tmp_path / "phasenoise_tran_c4_high.txt").unlink()
    with pytest.raises(MeasurementError, match="cannot be read"):
        phase_noise_terms(tmp_path, 4, KELVIN)

    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasurementError, match="run.log"):
        phase_noise_terms(tmp_path, 4, KELVIN)


def test_a_point_that_is_not_the_steepest_fails(tmp_path):
    make_run(tmp_path, codes=(4,), point=0.3)
    with pytest.raises(MeasurementError, match="steepest"):
        phase_noise_terms(tmp_path, 4, KELVIN)


def test_runs_away_from_the_point_fail(tmp_path):
    make_run(tmp_path, codes=(4,))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"search_c4_v = {POINT}", "search_c4_v = 0.44"))
    with pytest.raises(MeasurementError, match="tune run sits"):
        phase_noise_terms(tmp_path, 4, KELVIN)


def test_fold_run_must_reach_2f0(tmp_path):
    make_run(tmp_path, codes=(4,))
    log = tmp_path / "run.log"
    near = tmp_path / "phasenoise_fold_c4.raw"
    near.write_text(near.read_text().replace("1.300000000000e+10", "9.000000000000e+09"))
    with pytest.raises(MeasurementError, match="2 f0"):
        phase_noise_terms(tmp_path, 4, KELVIN)
    assert log.exists()


def test_offset_outside_the_runs_or_unknown_term_fails(tmp_path):
    terms = phase_noise_terms(make_run(tmp_path, codes=(4,)), 4, KELVIN)
    with pytest.raises(MeasurementError, match="outside"):
        terms.at("total", 2e9)
    with pytest.raises(MeasurementError, match="no term"):
        terms.at("pair", 1e6)


# ----------------------------------------------------------------------------
#  Prescaler sensitivity and run names
# ----------------------------------------------------------------------------

def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()

def test_sensitivity_record_is_read_in_frequency_order(tmp_path):
    path = tmp_path / "sensitivity.json"
    path.write_text('{"least_v": {"6.2e+09": null, "4.3e+09": 0.05}, "free_in_ghz": 5.6}')
    points, free = plots.read_sensitivity(path)
    assert points == [(4.3, 0.05), (6.2, None)]
    assert free == 5.6


def test_a_garbled_sensitivity_record_fails(tmp_path):
    path = tmp_path / "sensitivity.json"
    path.write_text('{"least_v": {}, "free_in_ghz": 5.6}')
    with pytest.raises(plots.PlotError):
        plots.read_sensitivity(path)
    path.write_text('{"least_v": {"4.3e+09": 0.05}}')
    with pytest.raises(plots.PlotError):
        plots.read_sensitivity(path)


def test_a_plot_without_its_run_name_fails():
    class Arguments:
        run_name = None
        records_name = "make sensitivity of commit abc1234"
    with pytest.raises(plots.PlotError):
        plots.run_name(Arguments, "run_name")
    assert plots.run_name(Arguments, "records_name") == "make sensitivity of commit abc1234"
