# ============================================================================
#  logic.py  figures printed by the logic's testbenches
# ============================================================================

import re

from .checks import MeasurementError

_COUNT = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$", re.M)


def printed_counts(log, names, finished):
    """Whole, non-negative counts that a testbench printed as 'name = N'.

    The log must hold the line finished, so that a run cut short is not read, and
    each of names exactly once. Raises on a missing, repeated or non-integer count.
    """
    if log is None or not log.strip():
        raise MeasurementError("the testbench printed nothing")
    if not re.search(rf"^{re.escape(finished)}\s*$", log, re.M):
        raise MeasurementError(f"the testbench did not reach '{finished}'")
    printed = {}
    for name, value in _COUNT.findall(log):
        if name in names:
            if name in printed:
                raise MeasurementError(f"{name} was printed twice")
            if not re.fullmatch(r"\d+", value):
                raise MeasurementError(f"{name} is not a whole count: {value!r}")
            printed[name] = int(value)
    missing = [name for name in names if name not in printed]
    if missing:
        raise MeasurementError(f"the testbench did not print {', '.join(missing)}")
    return printed
