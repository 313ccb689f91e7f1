#!/usr/bin/env python3
# ============================================================================
#  plots.py  generates the datasheet's plots
# ============================================================================

import argparse
import csv
import io
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from benches.startup_post import T_EDGE
from lomvco_meas import MeasurementError, envelope, load_wrdata, zero_crossings
from lomvco_meas.phasenoise import phase_noise_terms

PLOTS = ("startup", "phase_noise", "tuning", "codesteps", "sensitivity")
SIZE = (6.4, 4.0)
DPI = 100
TUNING_HEADER = ["corner", "code", "vtune_v", "f_ghz", "kvco_mhz_per_v"]
BAND = (4.8, 5.6)
CODES = range(8)
OFFSETS = (1e4, 1e7)
STRETCH_DBC = -110.0
SENSITIVITY_CORNERS = ("tt", "ss_hot", "ff_cold")
SENSITIVITY_BUDGET_V = 0.2
SENSITIVITY_BAND_GHZ = (4.3, 6.2)
SENSITIVITY_TOP_MV = 480

# agreement with the bench's own figures at 1 MHz, at the precision that it prints
CHECK_DB = 0.01
CHECK_CORNER = 1e-3


class PlotError(Exception):
    """Raised when a selected plot cannot be drawn from its inputs."""


# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

def folder_of(path, what):
    path = Path(path)
    if not path.is_dir():
        raise PlotError(f"{what} {path} does not exist")
    return path


def read_figures(path):
    """Figures of a post script's log as lists by name, in the order printed."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise PlotError(f"{path}:{number}: not a figure line: {line!r}")
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[2]!r} is not a number") from None
    return figures


def one_figure(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise PlotError(f"{path}: {len(values)} values of {name}, 1 expected")
    return values[0]


def deck_temperature(folder):
    path = folder / "run.sp"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from error
    found = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} .temp lines, 1 expected")
    return float(found[0])


def cell_sources(folder):
    """Which cells a bench ran extracted and which as schematic, from its cells.spice."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return "cells not recorded"
    extracted, schematic = [], []
    for line in lines:
        match = re.fullmatch(r"\* (lomvco\w*)(, extracted.*)?", line.strip())
        if match and match[1] not in extracted + schematic:
            (extracted if match[2] else schematic).append(match[1])
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts) or "cells not recorded"


def wave(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    data = load_wrdata(path)
    missing = [name for name in columns if name not in data]
    if missing:
        raise PlotError(f"{path}: no column {missing[0]}")
    return data


def read_tuning(path):
    """Rows of the model's tuning CSV by corner and code, each sorted by vtune.

    Lines that start with '#' before the header are taken as comments.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from error
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    rows = list(csv.reader(lines))
    if not rows or [name.strip() for name in rows[0]] != TUNING_HEADER:
        raise PlotError(f"{path}: header must be {','.join(TUNING_HEADER)}")

    curves = {}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(TUNING_HEADER):
            raise PlotError(f"{path}: row {number} has {len(row)} fields, {len(TUNING_HEADER)} expected")
        try:
            corner, code = row[0].strip(), int(row[1])
            values = [float(field) for field in row[2:]]
        except ValueError:
            raise PlotError(f"{path}: row {number} cannot be read: {','.join(row)}") from None
        if not corner or code not in CODES or not all(np.isfinite(values)) or values[1] <= 0.0:
            raise PlotError(f"{path}: row {number} is out of range: {','.join(row)}")
        curves.setdefault(corner, {}).setdefault(code, []).append(values[:2])

    if "tt" not in curves:
        raise PlotError(f"{path}: no tt rows")
    for corner, codes in curves.items():
        missing = [code for code in CODES if len(codes.get(code, [])) < 2]
        if missing:
            raise PlotError(f"{path}: {corner} has fewer than 2 points at code {missing[0]}")
        for code, points in codes.items():
            codes[code] = np.array(sorted(points))
            if np.any(np.diff(codes[code][:, 0]) <= 0.0):
                raise PlotError(f"{path}: {corner} code {code} repeats a vtune value")
    return curves


# ----------------------------------------------------------------------------
#  Drawing helpers
# ----------------------------------------------------------------------------

def figure(rows=1, **options):
    plot, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return plot, axes


def footer(plot, text):
    plot.text(0.01, 0.01, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def run_name(arguments, key):
    name = getattr(arguments, key)
    if not name:
        raise PlotError(f"no name for the plot's run (--{key.replace('_', '-')})")
    return name


def save(plot, path, sources):
    # a 64-colour palette keeps each picture at a few tens of kB
    buffer = io.BytesIO()
    plot.savefig(buffer, format="png", dpi=DPI)
    plt.close(plot)
    picture = Image.open(buffer).convert("RGB").quantize(colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by doc/plots.py from {sources}")
    path.parent.mkdir(parents=True, exist_ok=True)
    picture.save(path, optimize=True, pnginfo=text)
    print(f"wrote {path}")


def peak_trace(t, v, bin_s):
    # largest |v| in each bin, so a 5 GHz tank reads as its envelope at this size
    edges = np.arange(t[0], t[-1] + bin_s, bin_s)
    index = np.digitize(t, edges) - 1
    peaks = np.zeros(edges.size - 1)
    np.maximum.at(peaks, np.clip(index, 0, peaks.size - 1), np.abs(v))
    return 0.5 * (edges[:-1] + edges[1:]), peaks


# ----------------------------------------------------------------------------
#  Start-up
# ----------------------------------------------------------------------------

def plot_startup(arguments):
    run = folder_of(arguments.run, "run folder")
    folder = folder_of(run / "spec" / "startup" / arguments.startup_corner, "startup folder")
    columns = ("time", "v(xdut.p)", "v(xdut.n)")
    starts = {}
    for sign in ("plus", "minus"):
        data = wave(folder / f"startup_{sign}.txt", columns)
        starts[sign] = (data["time"], data["v(xdut.p)"] - data["v(xdut.n)"])
    figures = read_figures(folder / "post.log")
    t90 = figures.get("t90_ns", [])
    if len(t90) != 2:
        raise PlotError(f"{folder / 'post.log'}: {len(t90)} values of t90_ns, 2 expected")

    plot, (whole, tail) = figure(2, gridspec_kw={"height_ratios": (3, 2)})
    styles = {"plus": ("C0", "+1 mV start", 2.0), "minus": ("C3", "-1 mV start", 1.0)}

    # whole run on a log scale
    for sign, (t, v) in starts.items():
        centres, peaks = peak_trace(t, v, 0.25e-9)
        whole.semilogy(centres * 1e9, peaks, color=styles[sign][0], lw=styles[sign][2],
                       label=styles[sign][1])
    reached = T_EDGE * 1e9 + max(t90)
    whole.axvline(reached, color="0.4", ls="--", lw=0.8)
    whole.text(reached + 1.5, 3e-6, f"90 % of the final envelope {max(t90):.2f} ns after the enable edge",
               fontsize=7, color="0.3")
    whole.set_xlim(0, 120)
    whole.set_ylim(1e-6, 3)
    whole.set_xlabel("time (ns)", fontsize=8)
    whole.set_ylabel("|v(p) - v(n)| peak (V)", fontsize=8)
    whole.legend(fontsize=7, loc="center right")

    # last cycles: each run keeps the phase of its start
    end = min(t[-1] for t, _ in starts.values())
    for sign, (t, v) in starts.items():
        inside = t >= end - 2e-9
        tail.plot(t[inside] * 1e9, v[inside], color=styles[sign][0], lw=1.0)
    tail.set_xlim((end - 2e-9) * 1e9, end * 1e9)
    tail.set_title("last 2 ns: the two runs are in antiphase, so the phase follows the start",
                   fontsize=7, loc="left", color="0.3")
    tail.set_xlabel("time (ns)", fontsize=8)
    tail.set_ylabel("v(p) - v(n) (V)", fontsize=8)

    for axes in (whole, tail):
        axes.tick_params(labelsize=7)
        axes.grid(True, color="0.9", lw=0.5)
    plot.suptitle(f"Start-up at {arguments.startup_corner}, code 7, vtune 1.0 V", fontsize=9)
    name = run_name(arguments, "run_name")
    footer(plot, f"{name}, {cell_sources(folder)}")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, arguments.out / "startup.png", name)


# ----------------------------------------------------------------------------
#  Phase noise
# ----------------------------------------------------------------------------

def plot_phase_noise(arguments):
    run = folder_of(arguments.run, "run folder")
    folder = folder_of(run / "spec" / "phasenoise" / "tt", "phasenoise folder")
    kelvin = deck_temperature(folder) + 273.15
    log = folder / "post.log"
    figures = read_figures(log)
    code = int(one_figure(figures, "pn_worst_code", log))
    terms = phase_noise_terms(folder, code, kelvin)

    # the redrawn terms must be the bench's own at 1 MHz
    checks = [(term, f"{term}_c{code}_dbc") for term in
              ("core", "tune", "tail_flicker", "tail_white", "tail_fold")]
    checks.append(("total", "pn_1mhz_dbc"))
    for term, name in checks:
        printed = one_figure(figures, name, log)
        if abs(terms.at(term, 1e6) - printed) > CHECK_DB:
            raise PlotError(f"{name}: {terms.at(term, 1e6):.3f} dBc/Hz redrawn, {printed} in {log}")
    printed = one_figure(figures, "corner_hz", log)
    if abs(terms.corner_hz / printed - 1.0) > CHECK_CORNER:
        raise PlotError(f"corner_hz: {terms.corner_hz:.1f} Hz redrawn, {printed} in {log}")

    inside = (terms.offsets >= OFFSETS[0] * 0.999) & (terms.offsets <= OFFSETS[1] * 1.001)
    offsets = terms.offsets[inside]
    if offsets.size < 2:
        raise PlotError(f"{folder}: the noise runs do not span {OFFSETS[0]:g} to {OFFSETS[1]:g} Hz")

    plot, axes = figure()
    lines = (
        ("core", "core white floor (Leeson)", "C0", 1.0, "--"),
        ("tune", "tune resistors' FM", "C1", 1.0, "-"),
        ("tail_flicker", "tail flicker", "C2", 1.0, "-"),
        ("tail_white", "tail white", "C4", 1.0, "-"),
        ("tail_fold", "tail white folded from 2 f0", "C5", 1.0, "-"),
        ("total", "sum", "k", 1.8, "-"),
    )
    for term, label, color, width, style in lines:
        axes.semilogx(offsets, getattr(terms, term)[inside], color=color, lw=width, ls=style,
                      label=label)
    axes.axvline(terms.corner_hz, color="C2", ls=":", lw=0.8)
    axes.text(terms.corner_hz * 1.1, -157, f"1/f$^3$ corner {terms.corner_hz / 1e3:.0f} kHz",
              fontsize=7, color="C2")
    axes.plot([1e6], [STRETCH_DBC], marker="v", color="0.3", ls="none",
              label="stretch row, -110 dBc/Hz at 1 MHz")
    axes.text(1.15e4, -153,
              "Core floor: white noise only, known as one level from .noise,\n"
              "drawn at its Leeson slope of -20 dB/decade. Kvco "
              f"{terms.kvco_hz_per_v / 1e6:.0f} MHz/V and pushing "
              f"{terms.push_hz_per_a / 1e9:.2f} MHz/mA\nfrom settled runs, taken flat over offset.",
              fontsize=6.5, color="0.25", va="bottom")
    axes.set_xlim(*OFFSETS)
    axes.set_ylim(-160, -70)
    axes.set_xlabel("offset (Hz)", fontsize=8)
    axes.set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", color="0.9", lw=0.5)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Phase noise at tt, worst code {terms.code}, vtune {terms.tune_v:.3f} V, "
                   f"{terms.f0_hz / 1e9:.3f} GHz: estimate from .noise", fontsize=9)
    name = run_name(arguments, "run_name")
    footer(plot, f"{name}, {cell_sources(folder)}")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, arguments.out / "phase_noise.png", name)


# ----------------------------------------------------------------------------
#  Tuning curves
# ----------------------------------------------------------------------------

def plot_tuning(arguments):
    if arguments.tuning is None:
        raise PlotError("no tuning CSV given (--tuning)")
    curves = read_tuning(arguments.tuning)

    plot, axes = figure()
    others = sorted(corner for corner in curves if corner != "tt")
    for corner in others:
        for code in CODES:
            points = curves[corner][code]
            axes.plot(points[:, 0], points[:, 1], color="0.65", lw=0.5,
                      label=f"{', '.join(others)}" if code == 0 and corner == others[0] else None)
    colors = plt.get_cmap("viridis")(np.linspace(0.0, 0.9, len(CODES)))
    for code in CODES:
        points = curves["tt"][code]
        axes.plot(points[:, 0], points[:, 1], color=colors[code], lw=1.5, label=f"code {code}, tt")
    for limit in BAND:
        axes.axhline(limit, color="C3", ls="--", lw=0.8)
        axes.text(0.985, limit + 0.015, f"{limit} GHz", fontsize=7, color="C3", ha="right",
                  va="bottom", transform=axes.get_yaxis_transform())
    axes.set_xlim(0.2, 1.0)
    axes.set_xlabel("vtune (V)", fontsize=8)
    axes.set_ylabel("frequency (GHz)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, color="0.9", lw=0.5)
    axes.legend(fontsize=6.5, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.set_title("Tuning curves of the eight codes, Verilog-A model", fontsize=9)
    name = run_name(arguments, "records_name")
    footer(plot, f"{name}, model")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, arguments.out / "tuning.png", name)


# ----------------------------------------------------------------------------
#  Code steps
# ----------------------------------------------------------------------------

def step_time(t, bit, path):
    swing = bit.max() - bit.min()
    if swing < 0.5:
        raise PlotError(f"{path}: v(b2) swings {swing:.3f} V, so the code does not step")
    try:
        crossings = zero_crossings(t, bit - 0.5 * (bit.max() + bit.min()), "both")
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from error
    if crossings.size != 1:
        raise PlotError(f"{path}: v(b2) crosses its midpoint {crossings.size} times, 1 expected")
    return float(crossings[0])


def plot_codesteps(arguments):
    if arguments.records is None:
        raise PlotError("no records folder given (--records)")
    records = folder_of(arguments.records, "records folder")
    folder = folder_of(records / "spec" / "codestep" / "ss_hot", "codestep folder")
    columns = ("time", "v(xdut.p)", "v(xdut.n)", "v(b2)")

    plot, panels = figure(2, sharex=False)
    for axes, (name, title) in zip(panels, (("3to4", "code 3 to 4"), ("4to3", "code 4 to 3"))):
        path = folder / f"codestep_{name}.txt"
        data = wave(path, columns)
        t = data["time"]
        tank = data["v(xdut.p)"] - data["v(xdut.n)"]
        step = step_time(t, data["v(b2)"], path)
        times, peaks = envelope(t, tank)

        axes.plot((t - step) * 1e9, tank, color="C0", lw=0.3, alpha=0.35)
        axes.plot((times - step) * 1e9, peaks, color="C0", lw=1.0)
        axes.plot((times - step) * 1e9, -peaks, color="C0", lw=1.0)
        axes.axvline(0.0, color="C3", ls="--", lw=0.8)
        axes.set_xlim((t[0] - step) * 1e9, (t[-1] - step) * 1e9)
        axes.set_ylabel("v(p) - v(n) (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, color="0.9", lw=0.5)
        axes.text(0.01, 0.92, title, transform=axes.transAxes, fontsize=8, va="top",
                  bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.5})
    panels[-1].set_xlabel("time from the code step (ns)", fontsize=8)
    plot.suptitle("Band code steps while running, ss_hot", fontsize=9)
    name = run_name(arguments, "records_name")
    footer(plot, f"{name}, {cell_sources(folder)}")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, arguments.out / "codesteps.png", name)


# ----------------------------------------------------------------------------
#  Prescaler sensitivity
# ----------------------------------------------------------------------------

def read_sensitivity(path):
    """Least dividing input in V against frequency in GHz, and the free-running frequency."""
    try:
        record = json.loads(Path(path).read_text())
        points = sorted((float(hertz) / 1e9, value) for hertz, value in record["least_v"].items())
        free = float(record["free_in_ghz"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from error
    if not points:
        raise PlotError(f"{path}: no frequency")
    return points, free


def plot_sensitivity(arguments):
    records = folder_of(arguments.records, "records folder")
    plot, axes = figure()
    for index, corner in enumerate(SENSITIVITY_CORNERS):
        folder = records / "sensitivity" / corner / "spec" / "sensitivity" / corner
        points, free = read_sensitivity(folder / "sensitivity.json")
        divides = [(ghz, 1e3 * value) for ghz, value in points if value is not None]
        if divides:
            axes.plot(*zip(*divides), marker="o", ms=3, lw=1.2, color=f"C{index}",
                      label=f"{corner}, free running {free:.2f} GHz")
        failed = [ghz for ghz, value in points if value is None]
        if failed:
            axes.plot(failed, [SENSITIVITY_TOP_MV] * len(failed), ls="none", marker="x",
                      color=f"C{index}", label=f"{corner}, no division")
    axes.axhline(1e3 * SENSITIVITY_BUDGET_V, color="C3", ls="--", lw=0.8)
    axes.axvspan(*SENSITIVITY_BAND_GHZ, color="0.93", lw=0)
    axes.set_ylim(0, SENSITIVITY_TOP_MV * 1.05)
    axes.set_xlabel("input frequency (GHz)", fontsize=8)
    axes.set_ylabel("least dividing input (mV differential peak)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, color="0.9", lw=0.5)
    axes.legend(fontsize=6.5, loc="upper left")
    axes.set_title("Prescaler input sensitivity; dashed: budget, shaded: input range", fontsize=9)
    name = run_name(arguments, "records_name")
    footer(plot, f"{name}, schematic prescaler")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    save(plot, arguments.out / "sensitivity.png", name)


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

DRAW = {"startup": plot_startup, "phase_noise": plot_phase_noise, "tuning": plot_tuning,
        "codesteps": plot_codesteps, "sensitivity": plot_sensitivity}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/lomvco"),
                        help="folder of a signoff run of signoff/lomvco.toml")
    parser.add_argument("--tuning", type=Path, help="the model's tuning CSV")
    parser.add_argument("--records", type=Path,
                        help="folder of the make codesteps and make sensitivity runs")
    parser.add_argument("--run-name", help="the sign-off run, as the plots name it")
    parser.add_argument("--records-name", help="the record runs, as the plots name them")
    parser.add_argument("--startup-corner", default="ss_hot")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {unknown[0]!r}; plots are {', '.join(PLOTS)}")

    failed = []
    for name in arguments.plots or PLOTS:
        try:
            DRAW[name](arguments)
        except (PlotError, MeasurementError, OSError) as error:
            print(f"plots.py: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots.py: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
