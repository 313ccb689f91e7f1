# ============================================================================
#  imbalance_post.py  swing imbalance of the buffer outputs, one sample
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas import imbalance_pct, load_wrdata
from lomvco_meas.bench import emit, run_dir, step_time_us


def main():
    folder = run_dir()
    wave = load_wrdata(folder / "imbalance.txt")
    emit("imbalance_pct", imbalance_pct(wave["time"], wave["v(outp)"], wave["v(outn)"], 6e-9, 10e-9))
    per_step, steps = step_time_us((folder / "run.log").read_text(), 1)
    emit("step_us", per_step)
    emit("steps", steps)


if __name__ == "__main__":
    main()
