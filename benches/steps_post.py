# ============================================================================
#  steps_post.py  time per transient step of a one-run bench
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit_step_time, run_dir


def main():
    emit_step_time(run_dir(), 1)


if __name__ == "__main__":
    main()
