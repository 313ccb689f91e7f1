#!/usr/bin/env python3
# ============================================================================
#  model_records.py  tuning curves and band-select table from the model
# ============================================================================

import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from benches.model import code_lines, model_deck
from lomvco_meas import MeasurementError, load_wrdata
from lomvco_meas.model import Parameters
from lomvco_meas.records import band_select, kvco_curve

CODES = range(8)
SWEEP = (0.2, 1.0, 0.01)
CSV_STEP = 0.05
TARGETS = np.arange(4.80e9, 5.60e9 + 1.0, 50e6)
CENTER = 0.6


# ----------------------------------------------------------------------------
#  Model runs
# ----------------------------------------------------------------------------

def corner_parameters(runs, corner):
    path = runs / "spec" / "model" / corner / "model_parameters.json"
    try:
        record = json.loads(path.read_text())
        parameters = Parameters(*(float(record[name]) for name in Parameters._fields))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: no fitted parameters ({error})") from error
    if record.get("corner") != corner:
        raise MeasurementError(f"{path} holds the parameters of {record.get('corner')}")
    return parameters


def sweep(parameters, vdd, folder):
    """Tune curve of every code, (vtune, Hz), from the compiled model in ngspice."""
    start, stop, step = SWEEP
    lines = []
    for code in CODES:
        lines += code_lines(code, vdd)
        lines += [f"dc vvt {start} {stop} {step}", f"wrdata records_c{code}.txt v(freq)", ""]
    deck = folder / "records.sp"
    deck.write_text(model_deck(parameters, lines, vdd))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "records.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise MeasurementError(f"ngspice failed on the model deck; see {folder / 'records.log'}")

    curves = {}
    for code in CODES:
        wave = load_wrdata(folder / f"records_c{code}.txt")
        sweep_name = next(name for name in wave if name != "v(freq)")
        curves[code] = (np.round(wave[sweep_name], 6), 1e9 * wave["v(freq)"])
    return curves


# ----------------------------------------------------------------------------
#  Outputs
# ----------------------------------------------------------------------------

def write_csv(path, banner, tables):
    lines = [f"# {line}" for line in banner]
    lines.append("corner,code,vtune_v,f_ghz,kvco_mhz_per_v")
    for corner, curves in tables.items():
        for code, (tunes, hertz) in curves.items():
            slope = kvco_curve(tunes, hertz, code)
            for tune, freq, kvco in zip(tunes, hertz, slope):
                if abs(tune / CSV_STEP - round(tune / CSV_STEP)) < 1e-6:
                    lines.append(f"{corner},{code},{tune:.2f},{freq / 1e9:.4f},{kvco / 1e6:.1f}")
    path.write_text("\n".join(lines) + "\n")


def write_table(path, banner, tables, vdds):
    corners = list(tables)
    chosen = {corner: band_select(tables[corner], TARGETS, CENTER) for corner in corners}
    lines = [f".. {banner[0]}"] + [f"   {line}" for line in banner[1:]] + [""]
    lines += [
        "The table gives the band code for each 50 MHz from 4.8 to 5.6 GHz at each corner, and",
        "the vtune at which the model reaches it. Of the codes that reach a frequency, the one",
        f"whose vtune lies nearest {CENTER} V is taken.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Frequency (GHz)",
    ]
    lines += [f"     - {corner} ({vdds[corner]:g} V)" for corner in corners]
    for index, target in enumerate(TARGETS):
        lines.append(f"   * - {target / 1e9:.2f}")
        for corner in corners:
            pick = chosen[corner][index]
            lines.append(f"     - {pick.code} at {pick.vtune:.2f} V")
    path.write_text("\n".join(lines) + "\n")


def corner_supplies(path):
    """The supply of each corner that the limits file names, by corner name."""
    try:
        limits = tomllib.loads(path.read_text())
        return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no corners ({error})") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="out folder of the signoff run")
    parser.add_argument("--run-name", required=True, help="the run, as the records name it")
    parser.add_argument("--limits", type=Path, required=True, help="limits file that names the corners")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True, help="folder of the band-select table")
    parser.add_argument("--csv", type=Path, required=True, help="the tuning curves, a data file kept out of the repository")
    arguments = parser.parse_args()

    if not arguments.run_name.strip():
        raise MeasurementError("the run that fitted the parameters must be named")
    vdds = corner_supplies(arguments.limits)

    tables = {}
    for corner, vdd in vdds.items():
        folder = arguments.work / corner
        folder.mkdir(parents=True, exist_ok=True)
        tables[corner] = sweep(corner_parameters(arguments.runs, corner), vdd, folder)

    banner = ["Generated by scripts/model_records.py (make records); do not edit.",
              f"Model: model/lomvco.va with the parameters fitted by the model bench in {arguments.run_name}.",
              "These are model figures, not transistor runs."]
    arguments.out.mkdir(parents=True, exist_ok=True)
    arguments.csv.parent.mkdir(parents=True, exist_ok=True)
    write_csv(arguments.csv, banner, tables)
    write_table(arguments.out / "band_select.rst", banner, tables, vdds)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model_records: {error}")
