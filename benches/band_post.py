# ============================================================================
#  band_post.py  band figures, swing and stress from the band runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import band_figures, diff_peak, frequency, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir

CODES = range(8)
TUNES = ("0.2", "1.0")
WINDOW = (6e-9, 10e-9)


# bank unit k is switched by on0 (unit 1), on1 (units 2 and 3) or on2 (units 4 to 7)
UNIT_GATE = {1: 0, 2: 1, 3: 1, 4: 2, 5: 2, 6: 2, 7: 2}
BANK = "v(xdut.xcore.xbank.{}{})"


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


def main():
    folder = run_dir()
    rows, stress = [], {}

    for code in CODES:
        for tune in TUNES:
            wave = load_wrdata(folder / f"band_c{code}_v{tune}.txt")
            t = wave["time"]
            p, n, ct, vdd = wave["v(xdut.p)"], wave["v(xdut.n)"], wave["v(xdut.ct)"], wave["v(vdd)"]
            tank = p - n
            outputs = wave["v(outp)"] - wave["v(outn)"]

            hertz = frequency(t, tank, *WINDOW)
            rows.append((code, float(tune), hertz))
            emit(f"f_c{code}_v{tune.replace('.', '')}_ghz", hertz / 1e9)
            emit("amp_in_v", diff_peak(t, tank, *WINDOW))
            if code == 0 and tune == "0.2":
                emit("out0_pk_v", diff_peak(t, outputs, *WINDOW))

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

    emit_step_time(folder, len(CODES) * len(TUNES))


if __name__ == "__main__":
    main()
