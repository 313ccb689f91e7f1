#!/usr/bin/env python3
# ============================================================================
#  calreset.py  reset and error test of the calibration search
# ============================================================================

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit, run_dir
from lomvco_meas.checks import MeasurementError
from lomvco_meas.logic import printed_counts

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/lomvco_cal.sv", ROOT / "benches/calreset_tb.sv"]
COUNTS = ["unknowns", "error_misses", "search_misses"]


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasurementError(f"{command[0]} is not installed") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} failed (exit {result.returncode}); see {log_name}")
    return log


def main():
    folder = run_dir()
    for source in SOURCES:
        if not source.is_file():
            raise MeasurementError(f"{source} is missing")

    # Icarus is four-state, so it shows an output that reset leaves unknown
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", "calreset.vvp",
         *map(str, SOURCES)], folder, "iverilog.log")
    log = run(["vvp", "-n", "calreset.vvp"], folder, "calreset.log")
    print("".join(line + "\n" for line in log.splitlines() if line.startswith(("pass", "miss"))), end="")

    counts = printed_counts(log, COUNTS, "calreset finished")
    for name in COUNTS:
        emit(name, counts[name])


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"calreset: {error}")
