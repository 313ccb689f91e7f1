#!/usr/bin/env python3
# ============================================================================
#  crossings_table.py  crossing runs written as a datasheet table
# ============================================================================

import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lomvco_meas.checks import MeasurementError

CORE_CELLS = ("lomvco_core", "lomvco_pair", "lomvco_tail", "lomvco_filter", "lomvco_bank")

# figures with no row, printed for the reader
REPORTED = [
    ("gneg",     "itail_ma",  "mA"),
    ("gneg",     "f_res_ghz", "GHz"),
    ("function", "f_ghz",     "GHz"),
    ("function", "amp_in_v",  "V"),
    ("power",    "idd_ma",    "mA"),
    ("band",     "out0_pk_v", "V"),
]

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^(\w+)=(?:(none)|({_NUMBER})(?:\.\.({_NUMBER}))?(?:\(sigma [^)]*\))?)$")
_BENCH = re.compile(r"^(\w+) ([\w+-]+)( mismatch)?: (.*)$")
_ROW = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
_ROW_VALUE = re.compile(
    rf"^({_NUMBER})(?: (\S+))? \(([^)]*)\) at ([\w+-]+)"
    rf"(?:; (\d+) values from ({_NUMBER}) to ({_NUMBER})(?:, \d+ outside)?)?$")
_STARTED = re.compile(r"^started (\d{4}-\d\d-\d\d \d\d:\d\d UTC)$")
_EXIT = re.compile(r"^exit (\d+) after (\d+) s$")
_SOURCE = re.compile(r"^Not a sign-off\. (.*?); runs in ")


# ----------------------------------------------------------------------------
#  Log of one crossing
# ----------------------------------------------------------------------------

@dataclass
class RowResult:
    status: str
    value: float = None
    unit: str = ""
    where: str = ""
    least: float = None
    greatest: float = None
    fault: str = ""


@dataclass
class CrossingLog:
    started: str = ""
    exit_code: int = None
    wall_s: int = None
    figures: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    source: str = ""


_MORE = re.compile(r" and \d+ more$")


def parse_figures(body, where="figures"):
    """The 'name=value' list of a bench line, as {name: (least, greatest)}; 'none' maps to None.

    signoff sim cuts a long list after some figures and ends it with 'and N more';
    the figures before the cut are read, and a figure after it is missing.
    """
    figures = {}
    for token in _MORE.sub("", body).split(", "):
        match = _FIGURE.match(token)
        if not match:
            raise MeasurementError(f"{where}: cannot read {token!r}")
        name, none, least, greatest = match.groups()
        if name in figures:
            raise MeasurementError(f"{where}: {name} is printed twice")
        if none:
            figures[name] = None
        else:
            figures[name] = (float(least), float(greatest if greatest is not None else least))
    return figures


def parse_row(status, text, where="row"):
    if status == "not measured":
        return RowResult(status, fault=text)
    match = _ROW_VALUE.match(text)
    if not match:
        raise MeasurementError(f"{where}: cannot read {text!r}")
    value, unit, _, corner, count, least, greatest = match.groups()
    value = float(value)
    if count is None:
        least = greatest = value
    else:
        least, greatest = float(least), float(greatest)
    return RowResult(status, value, unit or "", corner, least, greatest)


def parse_log(text, corner):
    """Reads the log that the crossings target wrote around one 'signoff sim' run."""
    log = CrossingLog()
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        if match := _STARTED.match(line):
            log.started = match.group(1)
        elif match := _EXIT.match(line):
            log.exit_code, log.wall_s = int(match.group(1)), int(match.group(2))
        elif match := _SOURCE.match(line):
            log.source = match.group(1)
        elif line.startswith("row "):
            match = _ROW.match(line)
            if not match:
                raise MeasurementError(f"{where}: cannot read the row line {line!r}")
            name, status, _, rest = match.groups()
            result = parse_row(status, rest, where)
            if result.where and result.where != corner:
                raise MeasurementError(f"{where}: row {name} is at {result.where}, not {corner}")
            log.rows[name] = result
        elif (match := _BENCH.match(line)) and match.group(2) == corner:
            bench, _, _, body = match.groups()
            if re.match(r"^\w+=", body):
                log.figures[bench] = parse_figures(body, where)
            else:
                log.faults[bench] = body
    return log


def core_source(summary):
    """schematic or extracted core, from the last line of 'signoff sim'.

    The list of schematic cells is cut after five names, so an incomplete list
    is taken as schematic to avoid claiming an extraction that did not run.
    """
    if summary.startswith(("Extracted netlists", "Configured netlists")):
        return "extracted"
    match = re.fullmatch(r"Schematic of (.*?)(?: and (\d+) more)?", summary)
    if not match:
        raise MeasurementError(f"cannot read the netlist line {summary!r}")
    names = re.split(r", | and ", match.group(1))
    if match.group(2) or any(name in CORE_CELLS for name in names):
        return "schematic"
    return "extracted"


# ----------------------------------------------------------------------------
#  Configuration
# ----------------------------------------------------------------------------

def load_config(path, root=ROOT):
    """Corners and rows of a configuration, following its includes."""
    data = tomllib.loads(Path(path).read_text())
    corners, rows = [], []
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        more_corners, more_rows = load_config(root / include, root)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    return f"{row['max']:g}{unit} or less"


def typical_only(row):
    return row.get("corners") == ["tt"]


def usable_rows(rows):
    """Binding rows, and tt-only rows whose figure no binding row judges."""
    binding = {row["figure"] for row in rows if not row.get("stretch") and not typical_only(row)}
    return [row for row in rows if not row.get("stretch")
            and not (typical_only(row) and row["figure"] in binding)]


# ----------------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------------

@dataclass
class Entry:
    corner: str
    bench: str
    figure: str
    value: str
    limit: str
    verdict: str
    failed: bool


def number(value):
    return f"{value:.4g}"


def span(least, greatest):
    return number(least) if number(least) == number(greatest) else f"{number(least)} to {number(greatest)}"


def row_entry(corner, row, log, bench):
    name, figure = row["name"], row["figure"].split(".", 1)[1]
    label = f"{name} ({figure})"
    binding = not typical_only(row)
    limit = limit_text(row) + ("" if binding else ", at tt only")
    result = log.rows.get(name)
    if result is None:
        return Entry(corner, bench, label, "", limit, "missing", binding)
    if result.status == "not measured":
        return Entry(corner, bench, label, "", limit, "not measured", binding)
    value = span(result.least, result.greatest) if "min" in row and "max" in row else number(result.value)
    value += f" {result.unit}" if result.unit else ""
    verdict = "met" if result.status == "met" else result.status
    if not binding:
        verdict += ", reported"
    return Entry(corner, bench, label, value, limit, verdict, binding and verdict != "met")


def crossing_entries(corner, log, benches, rows):
    entries = []
    for bench in benches:
        if bench in log.faults:
            entries.append(Entry(corner, bench, "run", "", "completes", f"failed: {log.faults[bench]}", True))
        elif bench not in log.figures:
            entries.append(Entry(corner, bench, "run", "", "completes", "missing", True))
        for row in rows:
            if row["figure"].split(".")[0] == bench:
                entries.append(row_entry(corner, row, log, bench))
        for source, figure, unit in REPORTED:
            if source != bench or bench in log.faults:
                continue
            found = log.figures.get(bench, {}).get(figure)
            if found is None:
                entries.append(Entry(corner, bench, figure, "", "reported", "missing", True))
            else:
                entries.append(Entry(corner, bench, figure, f"{span(*found)} {unit}", "reported",
                                     "reported", False))
    return entries


def band_cpu_s(log):
    band = log.figures.get("band", {})
    if band.get("steps") is None or band.get("step_us") is None:
        return None
    return band["steps"][0] * band["step_us"][0] * 1e-6


def read_source(path):
    commit, changed = "unknown", []
    if path.is_file():
        for line in path.read_text().splitlines():
            word, _, rest = line.partition(" ")
            if word == "commit":
                commit = rest
            elif word == "changed":
                changed.append(rest)
    return commit, changed


# ----------------------------------------------------------------------------
#  Document
# ----------------------------------------------------------------------------

def corner_text(corner):
    passives = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    passives = passives.pop() if len(passives) == 1 else ", ".join(
        f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))
    return (f"``{corner['name']}``: {corner['process']} MOS, {corner['vdd']:g} V, "
            f"{corner['temp']:g} C, resistors, capacitors and HBT {passives}")


def grid(header, body):
    columns = [header] + body
    widths = [max(len(line[index]) for line in columns) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    return lines + [rule]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 78) + [""]


def crossing_line(corner, log, runs):
    name = corner["name"]
    if log is None:
        return f"- ``{name}``: no readable log in ``{runs}``."
    cpu = band_cpu_s(log)
    band = f"band took {cpu:.0f} s of CPU time" if cpu is not None else "band gave no step time"
    wall = f"{log.wall_s} s of wall time" if log.wall_s is not None else "no end time"
    source = core_source(log.source) if log.source else "unknown netlists"
    return (f"- ``{name}``: run folder ``{runs}/{name}``, started {log.started or 'at an unknown time'}, "
            f"{wall}, {band}, core from the {source}.")


def document(corners, logs, entries, runs, commit, changed, script, config):
    failures = sum(entry.failed for entry in entries)
    circuit = "as committed" if not changed else "with uncommitted changes in " + ", ".join(changed)
    lines = [f".. Generated by {script} from the runs in {runs}.",
             ".. Edit that script or rerun make crossings, not this file.", "",
             "===================", "lomvco at crossings", "===================", "",
             "1. Crossings", "============", ""]
    lines += paragraph(f"""
        The sign-off corners pair slow process with low supply and fast process
        with high supply, and move the passives with the transistors. The
        crossings below take the other combinations that the specification's
        ranges of process, supply (1.08 to 1.32 V) and temperature (-40 to
        125 C) allow. The short benches of every block ran once at each of
        them, outside CI, through ``signoff sim {config}``, which adds these
        corners to the sign-off configuration and keeps its cells, benches and
        rows.""")
    lines += [f"- {corner_text(corner)}" for corner in corners] + [""]
    lines += paragraph("""
        Where slow transistors meet fast passives, 1.08 V and 125 C are taken,
        because the transistors are weakest there and the tail has its least
        headroom, while the bcs capacitors raise every band and the bcs rppd
        loads lower the buffer swing. Where fast transistors meet slow
        passives, 1.32 V and -40 C are taken, because the tail gives its most
        current and the devices see the highest supply there, while the wcs
        capacitors lower every band.""")
    lines += ["2. Results", "==========", ""]
    lines += paragraph(f"""
        Every figure comes from commit {commit}, {circuit}. The fine
        capacitors, buffer and inductor model are schematic in every run, and
        the core is simulated as listed below. A row that the specification
        holds at tt only is printed for reference and does not gate.""")
    for corner in corners:
        lines += textwrap.wrap(crossing_line(corner, logs.get(corner["name"]), runs), 78,
                               subsequent_indent="  ", break_on_hyphens=False)
    lines += [""]
    lines += paragraph("""
        The table gives each figure at each crossing against the
        specification's limit, or the project's own for device_stress and
        start_phase. Its values are the worst over the bench's runs at that
        crossing, and the full range where a row has two limits.""")
    header = ["Crossing", "Bench", "Figure", "Value", "Limit", "Result"]
    body = [[entry.corner, entry.bench, entry.figure, entry.value or "none", entry.limit,
             entry.verdict] for entry in entries]
    lines += grid(header, body) + [""]
    lines += [f"{failures} of {len(entries)} entries failed." if failures
              else f"All {len(entries)} entries were met or reported.", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the crossings table")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--corners", nargs="+", required=True,
                        help="corner names; NAME=BENCH+BENCH runs only those benches there")
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    known, rows = load_config(ROOT / args.config)
    known = {corner["name"]: corner for corner in known}
    benches = {}
    for item in args.corners:
        name, _, only = item.partition("=")
        benches[name] = only.split("+") if only else args.benches
    if missing := [name for name in benches if name not in known]:
        raise SystemExit(f"crossings_table: no corner {', '.join(missing)} in {args.config}")
    corners = [known[name] for name in benches]
    rows = usable_rows(rows)

    runs = Path(args.runs)
    logs, entries = {}, []
    for corner in benches:
        path = ROOT / runs / f"{corner}.log"
        if not path.is_file():
            entries.append(Entry(corner, "all", "run", "", "completes", "no log", True))
            continue
        try:
            log = parse_log(path.read_text(errors="replace"), corner)
            if log.source:
                core_source(log.source)
        except MeasurementError as error:
            entries.append(Entry(corner, "all", "run", "", "completes", f"unreadable log: {error}", True))
            continue
        logs[corner] = log
        if log.exit_code is None:
            entries.append(Entry(corner, "all", "run", "", "completes", "interrupted", True))
        entries += crossing_entries(corner, log, benches[corner], rows)

    commit, changed = read_source(ROOT / runs / "source.txt")
    script = Path(__file__).resolve().relative_to(ROOT).as_posix()
    text = document(corners, logs, entries, args.runs, commit, changed, script, args.config)
    (ROOT / args.out).write_text(text)

    failed = [entry for entry in entries if entry.failed]
    for entry in failed:
        print(f"crossings: {entry.corner} {entry.bench} {entry.figure}: {entry.verdict}")
    print(f"crossings: {len(failed)} of {len(entries)} entries failed; table in {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
