# ============================================================================
#  imbalance_post.py  swing imbalance of the buffer outputs, one sample
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas import imbalance_pct, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir


def main():
    folder = run_dir()
    wave = load_wrdata(folder / "imbalance.txt")
    emit("imbalance_pct", imbalance_pct(wave["time"], wave["v(outp)"], wave["v(outn)"], 6e-9, 10e-9))
    emit_step_time(folder, 1)


if __name__ == "__main__":
    main()
