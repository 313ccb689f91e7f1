# ============================================================================
#  band_post.py  band figures, settling, swing and stress from the band runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import MeasurementError, band_figures, diff_peak, frequency, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.tune import columns, cycle_mean, fine_range_farad, kvco, worst_magnitude

CODES = range(8)
TUNES = ("0.2", "1.0")
RAIL_CODES = (0, 4, 6)
WINDOW = (16e-9, 20e-9)
DRIFT_WINDOWS = ((12e-9, 16e-9), (16e-9, 20e-9))
RAIL_WINDOW = (13e-9, 16e-9)
RAIL_SAMPLES = 100
TANK_HENRY = 1.2e-9
GATES = ("gp", "gn")


# bank unit k is switched by on0 (unit 1), on1 (units 2 and 3) or on2 (units 4 to 7)
UNIT_GATE = {1: 0, 2: 1, 3: 1, 4: 2, 5: 2, 6: 2, 7: 2}
BANK = "v(xdut.xcore.xbank_{}{})"


def device_stress(path, p, n, ct, vdd):
    """Peak drain-source and gate-drain (gate-body for the fine capacitors) of each group."""
    wave = load_wrdata(path)
    bank = 0.0
    for unit, bit in UNIT_GATE.items():
        gate = wave[BANK.format("on", bit)]
        plate_p, plate_n = wave[BANK.format("plate_p", unit)], wave[BANK.format("plate_n", unit)]

        # switch between the plates, pull-downs from each plate to vss
        bank = max(bank, np.max(np.abs(plate_p - plate_n)), np.max(np.abs(plate_p)),
                   np.max(np.abs(plate_n)), np.max(np.abs(gate - plate_p)),
                   np.max(np.abs(gate - plate_n)))
    return {
        # pair: drain-source is the tank node, gate-drain the tank difference
        "pair": max(np.max(np.abs(p - n)), np.max(p), np.max(n)),
        "tail": np.max(vdd - ct),
        "bank": bank,
        "fine": max(np.max(np.abs(wave["v(xdut.xfine.gp)"])), np.max(np.abs(wave["v(xdut.xfine.gn)"]))),
    }


def gate_offsets_mv(wave, tank):
    """Offset of each fine gate's mean from vtune over the read window, in mV."""
    t, tune, *gates = columns(wave, "time", "v(vtune)", *(f"v(xdut.xfine.{gate})" for gate in GATES))
    reference = cycle_mean(t, tune, tank, *WINDOW)
    return {gate: 1e3 * (cycle_mean(t, volts, tank, *WINDOW) - reference)
            for gate, volts in zip(GATES, gates)}


def rail_peak(folder, code):
    """Highest fine gate voltage with vtune at vdd, over the last cycles of the run."""
    wave = load_wrdata(folder / f"band_rail_c{code}.txt")
    t, *gates = columns(wave, "time", *(f"v(xdut.xfine.{gate})" for gate in GATES))
    inside = (t >= RAIL_WINDOW[0]) & (t <= RAIL_WINDOW[1])
    if np.count_nonzero(inside) < RAIL_SAMPLES:
        raise MeasurementError(f"rail run of code {code} holds too few samples in its window")
    return max(float(np.max(volts[inside])) for volts in gates)


def main():
    folder = run_dir()
    rows, stress, offsets, hertz_at = [], {}, {}, {}

    for code in CODES:
        for tune in TUNES:
            label = f"c{code}_v{tune.replace('.', '')}"
            wave = load_wrdata(folder / f"band_c{code}_v{tune}.txt")
            t = wave["time"]
            p, n, ct, vdd = wave["v(xdut.p)"], wave["v(xdut.n)"], wave["v(xdut.ct)"], wave["v(vdd)"]
            tank = p - n
            outputs = wave["v(outp)"] - wave["v(outn)"]

            hertz = frequency(t, tank, *WINDOW)
            rows.append((code, float(tune), hertz))
            hertz_at[code, tune] = hertz
            emit(f"f_{label}_ghz", hertz / 1e9)
            emit("amp_in_v", diff_peak(t, tank, *WINDOW))
            if code == 0 and tune == "0.2":
                emit("out0_pk_v", diff_peak(t, outputs, *WINDOW))

            # settling: gate offsets over the read window, drift between the last two windows
            for gate, millivolts in gate_offsets_mv(wave, tank).items():
                offsets[f"{gate}_{label}"] = millivolts
                emit(f"{gate}_offset_{label}_mv", millivolts)
            earlier, later = (frequency(t, tank, *limits) for limits in DRIFT_WINDOWS)
            emit(f"drift_{label}_ppm", 1e6 * (later - earlier) / later)

            for group, volts in device_stress(folder / f"band_stress_c{code}_v{tune}.txt",
                                              p, n, ct, vdd).items():
                stress[group] = max(stress.get(group, 0.0), volts)

    figures = band_figures(rows)
    emit("f_low_ghz", figures.f_low / 1e9)
    emit("f_high_ghz", figures.f_high / 1e9)
    emit("overlap_mhz", figures.overlap / 1e6)
    for group, volts in stress.items():
        emit(f"stress_{group}_v", volts)
    emit("stress_v", max(stress.values()))

    # tuning slope and fine range of every code, from the two tune ends
    ranges = []
    for code in CODES:
        low_end, high_end = hertz_at[code, TUNES[0]], hertz_at[code, TUNES[1]]
        slope = kvco(low_end, float(TUNES[0]), high_end, float(TUNES[1]))
        emit(f"kvco_c{code}_mhz_per_v", slope / 1e6)
        ranges.append(fine_range_farad(low_end, high_end, TANK_HENRY))
    emit("fine_range_ff", 1e15 * min(ranges))

    worst_key, worst = worst_magnitude(offsets)
    print(f"# largest gate offset at {worst_key}")
    emit("gate_offset_mv", abs(worst))

    emit("gate_peak_vdd_v", max(rail_peak(folder, code) for code in RAIL_CODES))

    # a calibration run for each tune end comes before its band runs
    emit_step_time(folder, len(CODES) * len(TUNES) + len(RAIL_CODES) + len(TUNES))


if __name__ == "__main__":
    main()
