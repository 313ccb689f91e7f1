# ============================================================================
#  imbalance_post.py  buffer imbalance and I-Q quadrature, one sample
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas import imbalance_pct, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.chain import quadrature_error_deg

WINDOW = (6e-9, 10e-9)


def main():
    folder = run_dir()
    wave = load_wrdata(folder / "imbalance.txt")
    t = wave["time"]
    emit("imbalance_pct", imbalance_pct(t, wave["v(outp)"], wave["v(outn)"], *WINDOW))
    vi = wave["v(xdiv.outi_p)"] - wave["v(xdiv.outi_n)"]
    vq = wave["v(xdiv.outq_p)"] - wave["v(xdiv.outq_n)"]
    emit("quadrature_deg", quadrature_error_deg(t, vi, vq, *WINDOW))
    emit_step_time(folder, 1)


if __name__ == "__main__":
    main()
