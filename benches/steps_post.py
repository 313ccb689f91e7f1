# ============================================================================
#  steps_post.py  time per transient step of a one-run bench
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit, run_dir, step_time_us


def main():
    per_step, steps = step_time_us((run_dir() / "run.log").read_text(), 1)
    emit("step_us", per_step)
    emit("steps", steps)


if __name__ == "__main__":
    main()
