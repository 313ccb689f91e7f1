# ============================================================================
#  bench.py  run folder, step time and figure output for bench scripts
# ============================================================================

import math
import os
import re
from pathlib import Path

from .checks import MeasurementError

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
_POINTS = re.compile(r"^Transient timepoints\s*=\s*(\S+)\s*$", re.M)
_SECONDS = re.compile(r"^Transient analysis time\s*=\s*(\S+)\s*$", re.M)


def environment(name):
    """A variable that the sign-off tool sets for a command bench; raises when it is unset."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def run_dir():
    """The folder of the run that the sign-off tool made, or the current one by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not folder.is_dir():
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def step_time_us(log_text, runs):
    """Mean CPU time per accepted transient step, from the deck's rusage lines.

    The deck prints 'rusage tranpoints trantime' once after each of its runs transients.
    Raises when the count of either line is not runs, or a value is not a positive number.
    """
    try:
        points = [float(value) for value in _POINTS.findall(log_text)]
        seconds = [float(value) for value in _SECONDS.findall(log_text)]
    except ValueError as error:
        raise MeasurementError(f"a step line cannot be read ({error})") from error
    if len(points) != runs or len(seconds) != runs:
        raise MeasurementError(
            f"{len(points)} step counts and {len(seconds)} times in the log, {runs} runs expected")
    if min(points) <= 0 or min(seconds) <= 0 or not all(map(math.isfinite, points + seconds)):
        raise MeasurementError("a step count or time is not a positive number")
    return 1e6 * sum(seconds) / sum(points), int(sum(points))


def emit_step_time(folder, runs):
    """Prints step_us and steps of the deck's runs transients, read from folder/run.log."""
    per_step, steps = step_time_us((folder / "run.log").read_text(), runs)
    emit("step_us", per_step)
    emit("steps", steps)


def emit(name, value):
    """Prints one figure as the sign-off tool reads it; a non-finite value is an error."""
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    print(f"{name} = {value:.6g}")
