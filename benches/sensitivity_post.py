# ============================================================================
#  sensitivity_post.py  least dividing input against frequency
# ============================================================================

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas import frequency, load_wrdata
from lomvco_meas.bench import emit, run_dir
from lomvco_meas.chain import divides, sensitivity
from lomvco_meas.checks import MeasurementError

NAME = re.compile(r"^sens_f([0-9.e+]+)_a([0-9.]+)\.txt$")
READ_PERIODS = 30


def main():
    folder = run_dir()
    passed = defaultdict(dict)
    for path in sorted(folder.glob("sens_f*_a*.txt")):
        match = NAME.match(path.name)
        if not match:
            raise MeasurementError(f"{path.name} is not a sensitivity run")
        hertz, amplitude = float(match.group(1)), float(match.group(2))
        wave = load_wrdata(path)
        t = wave["time"]
        vin = wave["v(inp)"] - wave["v(inn)"]
        vi = wave["v(xload.outi_p)"] - wave["v(xload.outi_n)"]
        vq = wave["v(xload.outq_p)"] - wave["v(xload.outq_n)"]
        start = t[-1] - READ_PERIODS / hertz
        passed[hertz][amplitude] = divides(t, vin, vi, vq, start, t[-1])
    if not passed:
        raise MeasurementError(f"no sensitivity runs in {folder}")

    least = {hertz: sensitivity(points) for hertz, points in sorted(passed.items())}
    for hertz, amplitude in least.items():
        if amplitude is not None:
            emit(f"sens_{hertz / 1e9:.2f}ghz_mv".replace(".", "p"), 1e3 * amplitude)
    emit("failing_frequencies", sum(amplitude is None for amplitude in least.values()))

    free = load_wrdata(folder / "sens_free.txt")
    vi = free["v(xload.outi_p)"] - free["v(xload.outi_n)"]
    try:
        free_ghz = 2 * frequency(free["time"], vi, 10e-9, free["time"][-1]) / 1e9
    except MeasurementError:
        free_ghz = 0.0
    emit("free_in_ghz", free_ghz)

    record = {"least_v": {f"{hertz:.6g}": amplitude for hertz, amplitude in least.items()},
              "free_in_ghz": free_ghz}
    (folder / "sensitivity.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
