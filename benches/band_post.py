# ============================================================================
#  band_post.py  band figures, swing and stress from the band runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import band_figures, diff_peak, frequency, load_wrdata
from lomvco_meas.bench import emit, run_dir, step_time_us

CODES = range(8)
TUNES = ("0.2", "1.0")
WINDOW = (6e-9, 10e-9)


def main():
    folder = run_dir()
    rows, stress = [], 0.0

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

            # pair: drain-source is the tank node, gate-drain the tank difference;
            # tail: source at vdd, drain at ct
            stress = max(stress, np.max(np.abs(tank)), np.max(p), np.max(n), np.max(vdd - ct))

    figures = band_figures(rows)
    emit("f_low_ghz", figures.f_low / 1e9)
    emit("f_high_ghz", figures.f_high / 1e9)
    emit("overlap_mhz", figures.overlap / 1e6)
    emit("stress_v", stress)

    per_step, steps = step_time_us((folder / "run.log").read_text(), len(CODES) * len(TUNES))
    emit("step_us", per_step)
    emit("steps", steps)


if __name__ == "__main__":
    main()
