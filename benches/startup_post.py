# ============================================================================
#  startup_post.py  start-up time, ripple and phase from the startup runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import MeasurementError, correlation, load_wrdata, mean_and_swing, ripple_pct, t90
from lomvco_meas.bench import emit, emit_step_time, run_dir

T_EDGE = 20e-12 + 50e-12
FINAL = (100e-9, 120e-9)
PHASE = (115e-9, 120e-9)
OPEN_WINDOW = (60e-9, 200e-9)


def main():
    folder = run_dir()
    runs = {}
    for sign in ("plus", "minus"):
        wave = load_wrdata(folder / f"startup_{sign}.txt")
        tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
        runs[sign] = (wave["time"], tank)

        # the kick is over by 10 ps and the tail is still off then
        start = float(np.interp(15e-12, wave["time"], tank))
        emit(f"ic_{sign}_mv", start * 1e3)
        emit("t90_ns", t90(wave["time"], tank, T_EDGE, FINAL) * 1e9)
        emit("ripple_pct", ripple_pct(wave["time"], tank, FINAL))

    follow = -correlation(*runs["plus"], *runs["minus"], *PHASE)
    emit("phase_follow", follow)

    # ibias open, en high
    wave = load_wrdata(folder / "startup_open.txt")
    supply = -wave["i(vvdd)"]
    mean, swing = mean_and_swing(wave["time"], supply, *OPEN_WINDOW)
    if mean <= 0.0:
        raise MeasurementError(f"supply current with ibias open reads {mean:.3g} A; vvdd's sign is wrong")
    emit("open_mean_ma", mean * 1e3)
    emit("open_swing_ma", swing * 1e3)

    emit_step_time(folder, 3)


if __name__ == "__main__":
    main()
