#!/usr/bin/env python3
# ============================================================================
#  model.py  model fit and check against the transistors
# ============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.band_post import TANK_HENRY, WINDOW, gate_offsets_mv
from lomvco_meas import frequency, load_wrdata
from lomvco_meas.bench import FIGURE, emit, environment
from lomvco_meas.calsearch import (CAL_TUNE, NODES, check_log, judge, read_vcd, schedule, searches,
                                   table_lines, targets)
from lomvco_meas.checks import MeasurementError, positive
from lomvco_meas.deck import inline, subckt_names
from lomvco_meas.model import Parameters, agreement, disjoint, fit, model_hertz

ROOT = Path(__file__).resolve().parents[1]
TRANSISTOR_DECK = "benches/model.sp"
MODEL_DECK = "benches/model_va.sp"
SOURCE = ROOT / "model/lomvco.va"
OSDI = ROOT / "build/model/lomvco.osdi"
GATE_LIMIT_MV = 4.0

# calibration search
SEARCH_DECK = "benches/cal_search.sp"
COSIM = ROOT / "build/cal/lomvco_cal_cosim.so"
COSIM_SOURCES = [ROOT / "rtl/lomvco_cal.sv", ROOT / "benches/cal/lomvco_cal_cosim.v"]
SEARCH_TARGETS = targets(4.8e9, 5.6e9, 20e6)

# Fit codes 0, 3, 4 and 7 carry b0 and b1 together, so a unit wired to the
# wrong bit leaves the fit alone and shows at the check codes.
FIT_POINTS = [(0, 0.2), (0, 0.4), (0, 0.6), (0, 1.0), (3, 0.4), (3, 0.8),
              (4, 0.2), (4, 0.6), (7, 0.2), (7, 0.6), (7, 1.0)]
CHECK_POINTS = [(1, 0.3), (2, 0.8), (3, 0.2), (5, 0.5), (6, 0.9), (6, 0.2)]



# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

def label(code, tune):
    return f"c{code}_v{tune:.2f}".replace(".", "p")


def transistor_deck(header, cells, points):
    blocks = []
    for code, tune in points:
        blocks += [f"alterparam code = {code}", f"alterparam vset = {tune}", "reset",
                   "alter rvt = 50", "tran 2p 20n 11n 2p",
                   f"wrdata model_{label(code, tune)}.txt v(xdut.p) v(xdut.n) v(vtune) "
                   "v(xdut.xfine.gp) v(xdut.xfine.gn)",
                   "rusage tranpoints trantime", ""]
    title, _, body = inline(TRANSISTOR_DECK, ROOT, subckt_names(cells.read_text())).partition("\n")
    if "* points\n" not in body:
        raise MeasurementError(f"{TRANSISTOR_DECK} has no points line")
    body = body.replace("* points\n", "\n".join(blocks), 1)
    return f"{title}\n.include {header.resolve()}\n.include {cells.resolve()}\n{body}"


def code_lines(code, vdd):
    bits = (code >> 2 & 1, code >> 1 & 1, code & 1)
    return [f"alter vb{bit} dc={level * vdd}" for bit, level in zip((2, 1, 0), bits)]


def point_lines(points, vdd):
    blocks = []
    for code, tune in points:
        blocks += code_lines(code, vdd)
        blocks += [f"alter vvt dc={tune}", "op", f"let model_{label(code, tune)} = v(freq)",
                   f"print model_{label(code, tune)}", ""]
    return blocks


def model_deck(parameters, blocks, vdd, deck=MODEL_DECK, netlist=None):
    """The model deck with the fitted card and the given control lines.

    netlist lines, when given, replace the deck's '* search' line.
    """
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters._asdict().items())
    text = (ROOT / deck).read_text()
    marks = ("* model\n", "* osdi\n", "* points\n") + (("* search\n",) if netlist is not None else ())
    for line in marks:
        if line not in text:
            raise MeasurementError(f"{deck} has no '{line.strip()}' line")
    text = text.replace("* model\n", f".model lomvco_fitted lomvco_freq l_tank={TANK_HENRY} "
                                     f"{card} v_logic={vdd / 2}\n", 1)
    text = text.replace("* osdi\n", f"pre_osdi {OSDI}\n", 1)
    if netlist is not None:
        text = text.replace("* search\n", "\n".join(netlist) + "\n", 1)
    return text.replace("* points\n", "\n".join(blocks), 1)


def start(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), folder / f"{name}.log"


def finish(process, log):
    code = process.wait()
    text = log.read_text()
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise MeasurementError(f"ngspice failed (exit {code}); see {log.name}")
    return text


def search_deck(parameters, vdd, stimulus, stop):
    netlist = [f".param vdd = {vdd}", f".param vcal = {CAL_TUNE}",
               f'.model cal_logic d_cosim simulation="{COSIM}" delay=1p',
               f'.model stimulus d_source input_file="{stimulus}"']
    control = ["save freq", f"esave {' '.join(NODES)}", f"tran 10n {stop:.9g}",
               f"eprvcd {' '.join(NODES)} > cal_search.vcd", ""]
    return model_deck(parameters, control, vdd, SEARCH_DECK, netlist)


def fresh(path, sources, target):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; make {target} builds it")
    for source in sources:
        if path.stat().st_mtime < source.stat().st_mtime:
            raise MeasurementError(f"{path} is older than {source.name}; make {target} builds it")


# ----------------------------------------------------------------------------
#  Calibration search
# ----------------------------------------------------------------------------

def run_search(folder, parameters, vdd, hertz):
    """The search in ngspice around the model, one target after another."""
    fresh(COSIM, COSIM_SOURCES, "cosim")
    folder = folder.resolve()
    plan = schedule(hertz)
    stimulus = folder / "cal_search_stimulus.txt"
    stimulus.write_text(plan.text)
    trace = folder / "cal_search.vcd"
    trace.unlink(missing_ok=True)
    process, log = start(folder, "cal_search", search_deck(parameters, vdd, stimulus, plan.stop))
    check_log(finish(process, log))
    if not trace.is_file():
        raise MeasurementError(f"ngspice wrote no {trace.name}; see cal_search.log")
    return searches(read_vcd(trace.read_text()), plan)


# ----------------------------------------------------------------------------
#  Transistor frequencies
# ----------------------------------------------------------------------------

def settled_rows(folder, points):
    """(code, vtune, Hz) of each transistor run, once its fine gates have settled."""
    rows = []
    for code, tune in points:
        wave = load_wrdata(folder / f"model_{label(code, tune)}.txt")
        tank = wave["v(xdut.p)"] - wave["v(xdut.n)"]
        offsets = gate_offsets_mv(wave, tank)
        worst = max(abs(value) for value in offsets.values())
        if worst > GATE_LIMIT_MV:
            raise MeasurementError(
                f"code {code} at {tune} V: a fine gate sits {worst:.2f} mV from vtune, "
                f"over {GATE_LIMIT_MV} mV, so the run has not settled")
        rows.append((code, tune, frequency(wave["time"], tank, *WINDOW)))
    return rows


def model_rows(log, points):
    printed = dict(FIGURE.findall(log))
    rows = []
    for code, tune in points:
        name = f"model_{label(code, tune)}"
        if name not in printed:
            raise MeasurementError(f"{name} was not printed; see model_va.log")
        rows.append((code, tune, 1e9 * positive(name, float(printed[name]))))
    return rows


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------

def main():
    header = Path(environment("SIGNOFF_HEADER"))
    cells = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = positive("SIGNOFF_VDD", float(environment("SIGNOFF_VDD")))
    fresh(OSDI, [SOURCE], "model")
    fresh(COSIM, COSIM_SOURCES, "cosim")
    disjoint([(code, tune, 1.0) for code, tune in FIT_POINTS],
             [(code, tune, 1.0) for code, tune in CHECK_POINTS])

    # transients in two halves side by side, one thread each
    every = FIT_POINTS + CHECK_POINTS
    half = (len(every) + 1) // 2
    runs = [start(folder, f"model_tran{index}", transistor_deck(header, cells, share))
            for index, share in enumerate((every[:half], every[half:]))]
    for process, log in runs:
        finish(process, log)

    parameters = fit(settled_rows(folder, FIT_POINTS), TANK_HENRY)
    record = {"corner": corner, "l_tank": TANK_HENRY, **parameters._asdict()}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in parameters._asdict().items():
        emit(f"{name}_ff" if name.startswith("c_") else f"{name}_v",
             value * 1e15 if name.startswith("c_") else value)

    process, log = start(folder, "model_va", model_deck(parameters, point_lines(CHECK_POINTS, vdd), vdd))
    model = model_rows(finish(process, log), CHECK_POINTS)
    transistors = settled_rows(folder, CHECK_POINTS)

    # the compiled model must give the fit's own equation
    expected = model_hertz(parameters, [row[0] for row in model], [row[1] for row in model], TANK_HENRY)
    if max(abs(row[2] / hertz - 1.0) for row, hertz in zip(model, expected)) > 1e-5:
        raise MeasurementError("the compiled model does not give the fitted equation")

    result = agreement(model, transistors)
    for (code, tune), error in sorted(result.errors.items()):
        emit(f"error_{label(code, tune)}_pct", error)
    print(f"# worst check point: code {result.worst[0]} at {result.worst[1]} V")
    emit("error_pct", result.error_pct)

    # calibration search around the model just fitted
    calibration = judge(parameters, TANK_HENRY, run_search(folder, parameters, vdd, SEARCH_TARGETS))
    print("\n".join(table_lines(calibration.rows)))
    emit("search_failures", calibration.failures)
    if calibration.worst_spare is None:
        raise MeasurementError("no search picked a band without error; see cal_search.vcd")
    emit("worst_spare_mhz", calibration.worst_spare / 1e6)
    emit("shortfall_mhz", calibration.shortfall / 1e6)
    emit("search_us", calibration.search_time * 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
