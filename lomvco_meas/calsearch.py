# ============================================================================
#  calsearch.py  calibration search stimulus, trace and margins
# ============================================================================

import math
import re
from typing import NamedTuple

import numpy as np

from .checks import MeasurementError, positive
from .model import model_hertz

REF_HZ = 100e6
WINDOW = 256
DIVIDE = 16
COUNT_BITS = 12
CODES = range(8)

CAL_TUNE = 0.42
TUNE_HIGH_FREQUENCY = 0.2
TUNE_LOW_FREQUENCY = 1.0
SPARE_HZ = 50e6

# Stimulus timing in s. A slot holds the longest search, four windows of
# about 2.9 us each at 100 MHz, so a search still busy at the next start
# has overrun and counts as never done.
RESET_RELEASE = 50e-9
FIRST_SLOT = 200e-9
SLOT = 14e-6
START_DELAY = 20e-9
START_WIDTH = 100e-9

NODES = ("start", "busy", "done", "error", "code2", "code1", "code0")

# ngspice and d_cosim messages that leave a run untrustworthy
LOG_FAULTS = ("failed to load simulation binary", "no entry function", "impossible delay",
              "queue overflow", "event is in the past", "output in the past",
              "timestep too small")


# ----------------------------------------------------------------------------
#  Targets and stimulus
# ----------------------------------------------------------------------------

def targets(first_hz, last_hz, step_hz):
    """Target frequencies from first_hz to last_hz inclusive, step_hz apart."""
    first = positive("first target", first_hz)
    last = positive("last target", last_hz)
    step = positive("target step", step_hz)
    count = (last - first) / step
    if count < 0 or abs(count - round(count)) > 1e-6:
        raise MeasurementError(f"{last:g} Hz is not a whole number of {step:g} Hz steps above {first:g} Hz")
    return first + step * np.arange(round(count) + 1)


def target_count(hertz, ref_hz=REF_HZ):
    """The search's target input: clk_div cycles in one window at hertz."""
    count = round(positive("target", hertz) * WINDOW / (DIVIDE * positive("clk_ref", ref_hz)))
    if not 0 < count < 2 ** COUNT_BITS:
        raise MeasurementError(f"{hertz:g} Hz gives a count of {count}, outside {COUNT_BITS} bits")
    return count


class Schedule(NamedTuple):
    hertz: np.ndarray
    counts: list
    starts: list
    stop: float
    text: str


def schedule(targets_hz, ref_hz=REF_HZ):
    """d_source rows for rst_n, start and target[11:0], one search a slot.

    rst_n rises once. Each slot sets its target, then raises start while the
    target stays steady for the whole slot.
    """
    hertz = np.asarray(targets_hz, dtype=float)
    if hertz.ndim != 1 or hertz.size == 0:
        raise MeasurementError("the search needs at least one target")
    counts = [target_count(value, ref_hz) for value in hertz]

    def row(time, reset, start, count):
        bits = " ".join(f"{count >> bit & 1}s" for bit in reversed(range(COUNT_BITS)))
        return f"{time:.12e}  {reset}s {start}s  {bits}"

    lines = ["* time  rst_n start  target[11:0]",
             row(0.0, 0, 0, counts[0]), row(RESET_RELEASE, 1, 0, counts[0])]
    starts = []
    for index, count in enumerate(counts):
        slot = FIRST_SLOT + index * SLOT
        starts.append(slot + START_DELAY)
        lines += [row(slot, 1, 0, count), row(slot + START_DELAY, 1, 1, count),
                  row(slot + START_DELAY + START_WIDTH, 1, 0, count)]
    stop = FIRST_SLOT + len(counts) * SLOT
    return Schedule(hertz, counts, starts, stop, "\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
#  Log and trace
# ----------------------------------------------------------------------------

def check_log(text):
    """Raises on a message of ngspice or d_cosim that spoils the run."""
    if not text.strip():
        raise MeasurementError("the search's ngspice log is empty")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I) or any(fault in line.lower() for fault in LOG_FAULTS):
            raise MeasurementError(f"the search's log says: {line.strip()}")


_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(text, nodes=NODES):
    """Changes of one-bit nodes in a VCD file: name -> (times in s, values 0 or 1).

    Every named node must be declared once. Raises on a missing header, an
    unknown identifier, a value other than 0 or 1, time that goes back, or any
    line that cannot be read.
    """
    scale = None
    names = {}
    changes = {}
    time = None
    header = True
    words = iter(text.split())
    for word in words:
        if header:
            if word == "$timescale":
                spec = ""
                for part in words:
                    if part == "$end":
                        break
                    spec += part
                match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", spec)
                if not match:
                    raise MeasurementError(f"trace: cannot read the timescale {spec!r}")
                scale = int(match.group(1)) * _SCALES[match.group(2)]
            elif word == "$var":
                fields = []
                for part in words:
                    if part == "$end":
                        break
                    fields.append(part)
                if len(fields) < 4 or fields[1] != "1":
                    raise MeasurementError(f"trace: cannot read the declaration {' '.join(fields)!r}")
                code, name = fields[2], fields[3]
                if name in names.values():
                    raise MeasurementError(f"trace: {name} is declared twice")
                names[code] = name
                changes[code] = []
            elif word == "$enddefinitions":
                header = False
            elif word.startswith("$"):
                for part in words:
                    if part == "$end":
                        break
            else:
                raise MeasurementError(f"trace: cannot read {word!r} in the header")
            continue
        # ngspice writes its initial values with no time before them
        if word == "$dumpvars" and time is None:
            time = 0
            continue
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:])
            except ValueError as error:
                raise MeasurementError(f"trace: cannot read the time {word!r}") from error
            if time is not None and now < time:
                raise MeasurementError(f"trace: time goes back from {time} to {now}")
            time = now
            continue
        value, code = word[:1], word[1:]
        if code not in names:
            raise MeasurementError(f"trace: unknown identifier in {word!r}")
        if value not in ("0", "1"):
            raise MeasurementError(f"trace: {names[code]} takes the value {word[:1]!r}")
        if time is None:
            raise MeasurementError(f"trace: a value of {names[code]} comes before any time")
        changes[code].append((time, int(value)))

    if scale is None or header:
        raise MeasurementError("trace: no timescale or no end of definitions")
    traces = {}
    for code, name in names.items():
        if changes[code]:
            stamps, values = zip(*changes[code])
        else:
            stamps, values = (), ()
        traces[name] = (np.asarray(stamps, dtype=float) * scale, np.asarray(values, dtype=int))
    missing = [name for name in nodes if name not in traces]
    if missing:
        raise MeasurementError(f"trace: {', '.join(missing)} not in the file")
    for name in nodes:
        if traces[name][0].size == 0:
            raise MeasurementError(f"trace: {name} has no value")
    return traces


def value_at(trace, time):
    """The value of a node once every change at or before time has happened."""
    stamps, values = trace
    index = int(np.searchsorted(stamps, time, side="right")) - 1
    if index < 0:
        raise MeasurementError(f"trace: no value before {time:.6g} s")
    return int(values[index])


def rises(trace, after, before):
    """Times of 0 to 1 changes in (after, before)."""
    stamps, values = trace
    steps = np.flatnonzero((values[1:] == 1) & (values[:-1] == 0)) + 1
    times = stamps[steps]
    return times[(times > after) & (times < before)]


# ----------------------------------------------------------------------------
#  Searches
# ----------------------------------------------------------------------------

class Search(NamedTuple):
    hertz: float
    count: int
    start: float
    code: object        # None when done never rose
    done: object        # time of done in s, or None
    error: bool


def searches(traces, plan, tolerance=2e-9):
    """One Search a target of the schedule, read from the trace.

    A search ends at the first rise of done after its start; the code and
    error are read at that instant. Raises when a start edge of the schedule
    is missing from the trace, or when busy never rose at all.
    """
    if rises(traces["busy"], -math.inf, math.inf).size == 0:
        raise MeasurementError("the search never started: busy did not rise")
    found = []
    for index, (hertz, count, start) in enumerate(zip(plan.hertz, plan.counts, plan.starts)):
        edges = rises(traces["start"], start - tolerance, start + tolerance)
        if edges.size != 1:
            raise MeasurementError(f"trace: start of target {index} is not at {start:.6g} s")
        end = plan.starts[index + 1] if index + 1 < len(plan.starts) else plan.stop
        dones = rises(traces["done"], edges[0], end)
        if dones.size == 0:
            found.append(Search(float(hertz), count, float(edges[0]), None, None, False))
            continue
        done = float(dones[0])
        code = sum(value_at(traces[f"code{bit}"], done) << bit for bit in (2, 1, 0))
        found.append(Search(float(hertz), count, float(edges[0]), code, done,
                            bool(value_at(traces["error"], done))))
    return found


# ----------------------------------------------------------------------------
#  Margins
# ----------------------------------------------------------------------------

def spares_hz(parameters, inductance, hertz):
    """Spare of every band for one target: min(f(n, 0.2 V) - f, f - f(n, 1.0 V))."""
    codes = np.array(CODES, dtype=float)
    top = model_hertz(parameters, codes, np.full(codes.size, TUNE_HIGH_FREQUENCY), inductance)
    bottom = model_hertz(parameters, codes, np.full(codes.size, TUNE_LOW_FREQUENCY), inductance)
    return np.minimum(top - hertz, hertz - bottom)


class Row(NamedTuple):
    hertz: float
    count: int
    code: object
    error: bool
    spare: object       # Hz, None without a pick
    best_code: int
    best_spare: float
    time: object        # s from start to done, or None
    failed: bool


class Judgement(NamedTuple):
    failures: int
    worst_spare: object     # Hz, None when no search picked a band
    shortfall: object       # Hz
    search_time: object     # s, None when done never rose
    rows: list


def judge(parameters, inductance, found, spare_hz=SPARE_HZ):
    """Failures, worst spare, shortfall against the best band and longest search.

    A target fails when its search never raised done, raised error, or picked
    a band that holds it with less than spare_hz at either tune end. The
    worst spare and the shortfall are taken over searches that picked a band
    without error, the search time over every search that raised done.
    """
    if not found:
        raise MeasurementError("no searches to judge")
    rows = []
    for search in found:
        spares = spares_hz(parameters, inductance, search.hertz)
        best = int(np.argmax(spares))
        if search.code is None:
            rows.append(Row(search.hertz, search.count, None, False, None, best,
                            float(spares[best]), None, True))
            continue
        if search.code not in CODES:
            raise MeasurementError(f"code {search.code} is not a band")
        spare = None if search.error else float(spares[search.code])
        failed = search.error or spare < spare_hz
        rows.append(Row(search.hertz, search.count, search.code, search.error, spare, best,
                        float(spares[best]), search.done - search.start, failed))

    picked = [row for row in rows if row.spare is not None]
    timed = [row.time for row in rows if row.time is not None]
    worst = min((row.spare for row in picked), default=None)
    shortfall = max((row.best_spare - row.spare for row in picked), default=None)
    return Judgement(sum(row.failed for row in rows), worst, shortfall,
                     max(timed, default=None), rows)


def table_lines(rows):
    """The per-target table, one comment line a target."""
    lines = ["# target_ghz  count  code  spare_mhz  best  best_spare_mhz  search_us  result"]
    for row in rows:
        code = "-" if row.code is None else str(row.code)
        spare = "-" if row.spare is None else f"{row.spare / 1e6:.1f}"
        time = "-" if row.time is None else f"{row.time * 1e6:.2f}"
        if row.code is None:
            result = "no done"
        elif row.error:
            result = "error"
        else:
            result = "fail" if row.failed else "ok"
        lines.append(f"# {row.hertz / 1e9:10.3f}  {row.count:5d}  {code:>4}  {spare:>9}  "
                     f"{row.best_code:4d}  {row.best_spare / 1e6:14.1f}  {time:>9}  {result}")
    return lines
