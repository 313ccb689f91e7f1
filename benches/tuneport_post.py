# ============================================================================
#  tuneport_post.py  gate time constant, Kvco, FM term and load
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import MeasurementError, diff_peak, frequency, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.leeson import fm_dbc
from lomvco_meas.tune import columns, cycle_mean, cycle_means, kvco, load_siemens, settling_tau

STEP = 24.1e-9
BEFORE = (19e-9, 24e-9)
AFTER = (59e-9, 64e-9)
FIT = (STEP + 0.5e-9, 64e-9)
OFFSET = 1e6
RESISTORS = ("xrp", "xrn")
POWER = "@n.xdut.xfine.{}.nr1[power]"
NOISE = "onoise_n.xdut.xfine.{}.nr1"


def settled_point(wave, tank, limits):
    """Frequency, mean gate voltage and its offset from vtune (mV) over a settled window."""
    t, positive, negative, tune = columns(wave, "time", "v(xdut.xfine.gp)", "v(xdut.xfine.gn)",
                                          "v(vtune)")
    volts = cycle_mean(t, 0.5 * (positive + negative), tank, *limits)
    offset = 1e3 * (volts - cycle_mean(t, tune, tank, *limits))
    return frequency(t, tank, *limits), volts, offset


def resistor_load(wave, tank, limits):
    """Differential conductance of the two gate resistors, from their own dissipation."""
    t = wave["time"]
    inside = (t >= limits[0]) & (t <= limits[1])
    power = sum(columns(wave, *(POWER.format(name) for name in RESISTORS)))
    mean_power = np.trapezoid(power[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return load_siemens(mean_power, diff_peak(t, tank, *limits))


def gate_noise(folder):
    """Density of the two resistors' noise at the mean of the gates, at 1 MHz."""
    noise = load_wrdata(folder / "tuneport_noise.txt")
    hertz, *densities = columns(noise, "frequency", *(NOISE.format(name) for name in RESISTORS))
    row = np.flatnonzero(np.isclose(hertz, OFFSET, rtol=1e-6))
    if row.size != 1:
        raise MeasurementError(f"the noise run has no point at {OFFSET:g} Hz")
    return float(np.sqrt(sum(density[row[0]] ** 2 for density in densities)))


def main():
    folder = run_dir()
    wave = load_wrdata(folder / "tuneport_step.txt")
    t, positive, negative, gate_p, gate_n = columns(
        wave, "time", "v(xdut.p)", "v(xdut.n)", "v(xdut.xfine.gp)", "v(xdut.xfine.gn)")
    tank = positive - negative

    first = settled_point(wave, tank, BEFORE)
    second = settled_point(wave, tank, AFTER)
    emit("offset_before_mv", first[2])
    emit("offset_after_mv", second[2])
    emit("f_before_ghz", first[0] / 1e9)
    emit("f_after_ghz", second[0] / 1e9)

    # slope against the mean gate voltage, which is vtune once settled
    slope = kvco(first[0], first[1], second[0], second[1])
    emit("kvco_mhz_per_v", slope / 1e6)

    centres, means = cycle_means(t, 0.5 * (gate_p + gate_n), tank, *FIT)
    emit("tau_ns", 1e9 * settling_tau(centres, means))

    emit("load_ms", 1e3 * max(resistor_load(wave, tank, BEFORE), resistor_load(wave, tank, AFTER)))

    density = gate_noise(folder)
    emit("gate_noise_nv", 1e9 * density)
    emit("fm_dbc", fm_dbc(slope, density, OFFSET))

    emit_step_time(folder, 1)


if __name__ == "__main__":
    main()
