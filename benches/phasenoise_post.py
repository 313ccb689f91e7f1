# ============================================================================
#  phasenoise_post.py  phase-noise estimate at 1 MHz by term
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
from scipy.constants import k as BOLTZMANN

from lomvco_meas import (carrier_power_w, diff_peak, frequency, leeson_dbc, load_wrdata,
                         noise_factor_from_psd, zero_crossings)
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.checks import MeasurementError
from lomvco_meas.leeson import corner_crossing, fm_dbc, sum_dbc
from lomvco_meas.netlist import load_listing, tail_devices
from lomvco_meas.rawfile import device_noise, load_noise_raw, named_noise

OFFSET = 1e6
SENSE_OHM = 1.0
CODES = (4, 0)
TUNE = (0.575, 0.625)
BIAS = ("294u", "306u")
BIAS_STEP = 0.04                 # 294 to 306 uA of 300 uA
WINDOWS = ((14e-9, 17e-9), (17e-9, 20e-9))


# ----------------------------------------------------------------------------
#  Settled transients
# ----------------------------------------------------------------------------

def settled_run(path, tune):
    """Frequency, drift, differential peak and worst fine-gate offset of one transient."""
    trace = load_wrdata(path)
    t = trace["time"]
    tank = trace["v(xdut.p)"] - trace["v(xdut.n)"]
    start, stop = WINDOWS[0][0], WINDOWS[-1][1]
    f = frequency(t, tank, start, stop)
    drift = frequency(t, tank, *WINDOWS[1]) - frequency(t, tank, *WINDOWS[0])
    inside = (t >= start) & (t <= stop)
    offset = max(abs(np.trapezoid(trace[gate][inside], t[inside]) / (t[inside][-1] - t[inside][0]) - tune)
                 for gate in ("v(xdut.xfine.gp)", "v(xdut.xfine.gn)"))
    return f, drift, diff_peak(t, tank, start, stop), offset


# ----------------------------------------------------------------------------
#  One code
# ----------------------------------------------------------------------------

def estimate(folder, code, log, devices, kelvin):
    found = re.findall(rf"^itail_c{code}_ma = (\S+)$", log, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} tail currents for code {code} in run.log, 1 expected")
    tail = float(found[0]) * 1e-3

    # loaded tank and the pair's white noise
    tank = load_wrdata(folder / f"phasenoise_tank_c{code}.txt")
    hertz, conductance, susceptance = tank["frequency"], tank["gtank"], tank["btot"]
    f_small = float(zero_crossings(hertz, susceptance, "rising")[0])
    rp = 1.0 / float(np.interp(f_small, hertz, conductance))
    slope = float(np.interp(f_small, hertz, np.gradient(susceptance, hertz)))
    q = f_small * slope * rp / 2.0
    pair = load_wrdata(folder / f"phasenoise_pair_c{code}.txt")
    white = float(np.median(pair["onoise_spectrum"][pair["frequency"] >= 1e8] ** 2)) / SENSE_OHM**2 / 4.0
    factor = noise_factor_from_psd(white + 4.0 * BOLTZMANN * kelvin / rp, rp, kelvin)

    # settled slopes: tune voltage and tail current
    runs = {}
    for tune in TUNE:
        runs[f"v{tune}"] = settled_run(folder / f"phasenoise_tran_c{code}_v{tune}.txt", tune)
    for bias in BIAS:
        runs[f"i{bias}"] = settled_run(folder / f"phasenoise_tran_c{code}_i{bias}.txt", 0.6)
    kvco = (runs["v0.625"][0] - runs["v0.575"][0]) / (TUNE[1] - TUNE[0])
    push = (runs["i306u"][0] - runs["i294u"][0]) / (BIAS_STEP * tail)
    f0 = 0.5 * (runs["i306u"][0] + runs["i294u"][0])
    amplitude = 0.5 * (runs["i306u"][2] + runs["i294u"][2])

    # noise densities against offset
    gate = load_noise_raw(folder / f"phasenoise_gate_c{code}.raw")
    offsets = gate["frequency"]
    tune_noise, _ = device_noise(gate, "n.xdut.xfine.")
    source_noise = named_noise(gate, ["rvt"])
    tap = load_noise_raw(folder / f"phasenoise_tap_c{code}.raw")
    if not np.allclose(tap["frequency"], offsets):
        raise MeasurementError("the gate and tap noise runs differ in frequency")
    transimpedance = tap["onoise_spectrum"] / tap["inoise_spectrum"]
    names = tail_devices(devices, "vdd", "xdut.ct", "n.xdut.")
    total = named_noise(tap, names)
    flicker = named_noise(tap, [f"{name}_flicker" for name in names])
    tail_flicker = flicker / transimpedance
    tail_white = np.sqrt(np.clip(total**2 - flicker**2, 1e-60, None)) / transimpedance

    # terms against offset
    power = carrier_power_w(amplitude, rp)
    core = np.array([leeson_dbc(f0, offset, q, power, factor, kelvin) for offset in offsets])
    tune_term = fm_dbc(kvco, tune_noise, offsets)
    flicker_term = fm_dbc(push, tail_flicker, offsets)
    white_term = fm_dbc(push, tail_white, offsets)
    square = sum_dbc(core, tune_term, white_term)

    def at_offset(term):
        return float(np.interp(np.log10(OFFSET), np.log10(offsets), term))

    suffix = "" if code == 4 else f"_c{code}"
    emit(f"f0{suffix}_ghz", f0 / 1e9)
    emit(f"q{suffix}", q)
    emit(f"rp{suffix}_ohm", rp)
    emit(f"amp{suffix}_v", amplitude)
    emit(f"noise_factor{suffix}", factor)
    emit(f"kvco{suffix}_mhz_per_v", kvco / 1e6)
    emit(f"push{suffix}_mhz_per_ma", push / 1e9)
    emit(f"gate_offset{suffix}_mv", 1e3 * max(run[3] for run in runs.values()))
    emit(f"drift{suffix}_ppm", 1e6 * max(abs(run[1]) for run in runs.values()) / f0)
    emit(f"tail_flicker{suffix}_pa", 1e12 * at_offset(tail_flicker))
    emit(f"core{suffix}_dbc", at_offset(core))
    emit(f"tune{suffix}_dbc", at_offset(tune_term))
    emit(f"source{suffix}_dbc", at_offset(fm_dbc(kvco, source_noise, offsets)))
    emit(f"tail_flicker{suffix}_dbc", at_offset(flicker_term))
    emit(f"tail_white{suffix}_dbc", at_offset(white_term))
    emit(f"pn_1mhz{suffix}_dbc", at_offset(sum_dbc(square, flicker_term)))
    emit(f"corner{suffix}_hz", corner_crossing(offsets, flicker_term, square))


def main():
    folder = run_dir()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    log = (folder / "run.log").read_text()
    devices = load_listing(folder / "phasenoise_listing.txt")
    for code in CODES:
        estimate(folder, code, log, devices, kelvin)
    emit_step_time(folder, len(CODES) * (len(TUNE) + len(BIAS)))


if __name__ == "__main__":
    main()
