# ============================================================================
#  chain_post.py  divider errors, swing, current and quadrature
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import diff_peak, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.chain import chain_figures

WINDOW = (15e-9, 55e-9)
CODES = (0, 7)


def main():
    folder = run_dir()
    errors = 0
    swings, stage_swings, currents, quadratures, duties = [], [], [], [], []
    for code in CODES:
        wave = load_wrdata(folder / f"chain_c{code}.txt")
        t = wave["time"]
        vin = wave["v(xdut.outp)"] - wave["v(xdut.outn)"]
        vi = wave["v(outi_p)"] - wave["v(outi_n)"]
        vq = wave["v(outq_p)"] - wave["v(outq_n)"]
        vclk = wave["v(clk_div)"] - 0.5 * wave["v(vdd_div)"]
        figures = chain_figures(t, vin, vi, vq, vclk, *WINDOW)

        inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
        current = -np.trapezoid(wave["i(vvddd)"][inside], t[inside]) / (WINDOW[1] - WINDOW[0])

        emit(f"errors_c{code}", figures.errors)
        emit(f"clock_cycles_c{code}", figures.clock_cycles)
        errors += figures.errors
        swings.append(diff_peak(t, vin, *WINDOW))
        stage_swings.append((np.ptp(wave["v(outi_p)"][inside]),
                             np.ptp(wave["v(xdut.xdiv.d2p)"][inside])))
        currents.append(current)
        if np.isfinite(figures.quadrature_deg):
            quadratures.append(figures.quadrature_deg)
        if np.isfinite(figures.duty_pct):
            duties.append(figures.duty_pct)

    emit("errors", errors)
    emit("buffer_pk_v", min(swings))
    # single-ended swings of I and of the second divider
    emit("prescaler_swing_v", min(i_swing for i_swing, _ in stage_swings))
    emit("divider_swing_v", min(d_swing for _, d_swing in stage_swings))
    emit("chain_ma", max(currents) * 1e3)
    if quadratures:
        emit("quadrature_deg", max(quadratures, key=abs))
    if duties:
        emit("duty_low_pct", min(duties))
        emit("duty_high_pct", max(duties))

    emit_step_time(folder, len(CODES))


if __name__ == "__main__":
    main()
