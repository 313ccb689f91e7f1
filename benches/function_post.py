# ============================================================================
#  function_post.py  swing, frequency and supply of the function run
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import diff_peak, frequency, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir

WINDOW = (6e-9, 10e-9)


def main():
    folder = run_dir()
    wave = load_wrdata(folder / "function.txt")
    t = wave["time"]
    outputs = wave["v(outp)"] - wave["v(outn)"]
    tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]

    inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
    supply = -np.trapezoid(wave["i(vvdd)"][inside] * wave["v(vdd)"][inside], t[inside])
    supply /= t[inside][-1] - t[inside][0]

    emit("out_pk_v", diff_peak(t, outputs, *WINDOW))
    emit("amp_in_v", diff_peak(t, tank, *WINDOW))
    emit("f_ghz", frequency(t, tank, *WINDOW) / 1e9)
    emit("supply_mw", supply * 1e3)

    emit_step_time(folder, 1)


if __name__ == "__main__":
    main()
