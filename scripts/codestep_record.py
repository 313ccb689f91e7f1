#!/usr/bin/env python3
# ============================================================================
#  codestep_record.py  code-step figures written as a datasheet table
# ============================================================================

import argparse
import datetime
import re
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import codestep_post
from lomvco_meas.bench import step_time_us
from lomvco_meas.checks import MeasurementError
from lomvco_meas.codestep import AMPLITUDE_BAND, FREQUENCY_BAND

SOURCES = ("xschem", "spice", "layout", "benches/lib", "benches/codestep.sp",
           "benches/codestep_post.py", "lomvco_meas", "records", "signoff",
           "scripts/merge_fingers.py", "scripts/codestep_record.py")
EXTRACTED = "* lomvco_core, extracted by the project"

# figure, words, unit, format
FIGURES = [
    ("amp_before",  "amplitude before the step",                     "V",    ".3f"),
    ("amp_after",   "amplitude settled after the step",              "V",    ".3f"),
    ("amp_low",     "lowest cycle amplitude after the step",         "V",    ".3f"),
    ("t_low",       "time of the lowest amplitude",                  "ns",   ".2f"),
    ("dip",         "dip below the lower settled amplitude",         "V",    ".3f"),
    ("dip",         "dip below the lower settled amplitude",         "%",    ".1f"),
    ("t_amp",       "amplitude within {amp} of its new value",       "ns",   ".2f"),
    ("out_before",  "output amplitude before the step",              "V",    ".3f"),
    ("out_low",     "lowest output amplitude after the step",        "V",    ".3f"),
    ("f_before",    "frequency before the step",                     "GHz",  ".4f"),
    ("f_after",     "frequency settled after the step",              "GHz",  ".4f"),
    ("f_min",       "lowest cycle frequency after the step",         "GHz",  ".4f"),
    ("f_max",       "highest cycle frequency after the step",        "GHz",  ".4f"),
    ("t_freq",      "frequency within {freq} of its new value",      "ns",   ".2f"),
    ("edge_on0",    "switch gate edge of unit 1, 10 to 90 %",        "ns",   ".2f"),
    ("edge_on2",    "switch gate edge of units 4 to 7, 10 to 90 %",  "ns",   ".2f"),
]
UNIT_SUFFIX = {"V": "v", "ns": "ns", "%": "pct", "GHz": "ghz"}

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_LINE = re.compile(rf"^(\w+) = ({_NUMBER})$")
_CONDITIONS = re.compile(r"^\* run at (.+)$")


# ----------------------------------------------------------------------------
#  Run folder
# ----------------------------------------------------------------------------

def read_figures(path):
    """The 'name = value' lines that the post printed; any other line is an error."""
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = _LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
        name, value = match.groups()
        if name in figures:
            raise MeasurementError(f"{path}:{number}: {name} is printed twice")
        figures[name] = float(value)
    return figures


def read_conditions(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck} does not exist")
    match = _CONDITIONS.match(deck.read_text().splitlines()[0])
    if not match:
        raise MeasurementError(f"{deck}: the first line does not give the run's conditions")
    return match.group(1)


def check_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text().splitlines():
        raise MeasurementError(f"{cells} does not hold the extracted core")


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


# ----------------------------------------------------------------------------
#  Document
# ----------------------------------------------------------------------------

def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 78) + [""]


def grid(header, body):
    columns = [header] + body
    widths = [max(len(line[index]) for line in columns) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, row(header), rule] + [row(cells) for cells in body] + [rule]


def table(figures):
    bands = {"amp": f"{100 * AMPLITUDE_BAND:g} %", "freq": f"{100 * FREQUENCY_BAND:g} %"}
    body = []
    for name, words, unit, style in FIGURES:
        cells = [words.format(**bands).capitalize(), unit]
        for label in codestep_post.STEPS:
            key = f"{name}_{label}_{UNIT_SUFFIX[unit]}"
            if key not in figures:
                raise MeasurementError(f"figure {key} is missing")
            cells.append(format(figures[key], style))
        body.append(cells)
    steps = [f"{start} to {end}" for start, end in codestep_post.STEPS.values()]
    header = ["Figure", "Unit"] + steps
    return grid(header, body)


def document(figures, run, commit, changed, date, corner, conditions, cpu_s, steps):
    source = "as committed" if not changed else "with uncommitted changes in " + ", ".join(changed)
    before = "{:g} to {:g} ns".format(*(1e9 * value for value in codestep_post.BEFORE))
    final = "{:g} to {:g} ns".format(*(1e9 * value for value in codestep_post.FINAL))
    title = "lomvco band code steps"
    lines = [".. Generated by make codesteps (scripts/codestep_record.py) from the run in",
             f".. {run}. Rerun the target rather than edit this file.", "",
             "=" * len(title), title, "=" * len(title), ""]
    lines += paragraph(f"""
        This record is generated by ``make codesteps``. Its run was simulated
        on {date} at the corner {corner} ({conditions}) with the extracted
        core, from commit {commit} {source}. ngspice took {cpu_s:.0f} s of CPU
        time for {steps} steps.""")
    lines += ["1. Code steps", "=============", ""]
    lines += paragraph(f"""
        The VCO runs settled at code 3 with vtune at 0.6 V, and b2, b1 and b0
        then step together to code 4 at {1e9 * codestep_post.T_STEP:g} ns with
        100 ps edges. A second run steps from code 4 to code 3 in the same way.
        Each step switches bank units on and others off. The bank's inverters
        are of one size for every bit, so the switch gates of units 4 to 7
        swing more slowly than the gate of unit 1. A unit switched on conducts
        fully only once its gate is high and its plates have discharged from
        ct, so for a moment the switches pass through a lossy middle
        resistance and the amplitude dips. The plates of the units switched
        off charge to ct through their rppd over tens of ns, so the frequency
        still creeps slowly at the end of each run.""")
    lines += paragraph(f"""
        The settled values are means over {before} and over {final}. The dip is
        taken below the lower of the two settled amplitudes. Times are counted
        from the start of the edge, and a settling time ends when the cycle
        amplitude or cycle frequency stays within its band of the value
        settled after the step. Amplitudes are differential peaks at the tank
        (p to n), except in the two output rows, which are taken between outp
        and outn.""")
    lines += paragraph("The figures of both steps are given in the table below.")
    lines += table(figures) + [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the code-step record")
    parser.add_argument("--run", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    folder = ROOT / args.run
    try:
        figures = read_figures(folder / "post.log")
        conditions = read_conditions(folder)
        check_extracted(folder)
        per_step_us, steps = step_time_us((folder / "run.log").read_text(),
                                          len(codestep_post.STEPS))
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = sorted({line[3:] for line in git("status", "--porcelain", "--", *SOURCES)
                          .splitlines() if line.strip()})
        date = datetime.datetime.fromtimestamp((folder / "post.log").stat().st_mtime,
                                               datetime.timezone.utc).strftime("%Y-%m-%d")
        text = document(figures, args.run, commit, changed, date, args.corner, conditions,
                        per_step_us * steps * 1e-6, steps)
    except (MeasurementError, OSError) as error:
        print(f"codestep_record: {error}", file=sys.stderr)
        return 1

    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"codestep_record: {len(FIGURES)} figures of each step in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
