# ============================================================================
#  steps_post.py  time per transient step of a bench's runs
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit_step_time, run_dir


def main():
    if len(sys.argv) != 2 or not sys.argv[1].isdigit():
        raise SystemExit("usage: steps_post.py RUNS")
    emit_step_time(run_dir(), int(sys.argv[1]))


if __name__ == "__main__":
    main()
