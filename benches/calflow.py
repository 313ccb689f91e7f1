#!/usr/bin/env python3
# ============================================================================
#  calflow.py  calibration search through the stock OpenROAD flow
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit
from lomvco_meas.checks import MeasurementError
from lomvco_meas.flow import cell_usage, read_report, route_violations, worst_of, worst_slacks

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
STEP = "ihp-sg13g2/lomvco_cal/base"
SDC = ROOT / "flow/lomvco_cal.sdc"

# Sign-off corners, the flow's own CORNERS
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# Parasitics are the flow's own extraction, 6_final.spef (OpenRCX with the
# platform's rules, one nominal corner), read at both libraries.
CORNER_TCL = """\
read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -fields {{slew cap fanout}} -digits 3
report_checks -from [get_clocks clk_div] -to [get_clocks clk_ref] -path_delay min_max -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# A constraint that matched nothing, or an endpoint left untimed, voids the slack
REFUSED = re.compile(r"^(\[WARNING STA-\d+\]|\[ERROR|Warning:|Error:).*$", re.M)


def run_flow(folder):
    log = folder / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow/lomvco_cal.sh")], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise MeasurementError(f"the flow failed (exit {result.returncode}); see {log}\n{tail}")
    return time.monotonic() - start


def corner_slacks(folder, corner):
    results = WORK / "results" / STEP
    for name in ("6_final.odb", "6_final.spef"):
        read_report(results / name)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBRARIES[corner]
    read_report(library)

    script = folder / f"sta_{corner}.tcl"
    script.write_text(CORNER_TCL.format(library=library, odb=results / "6_final.odb",
                                        sdc=SDC, spef=results / "6_final.spef"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(script)], cwd=folder, capture_output=True, text=True)
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"OpenSTA failed at the {corner} corner (exit {result.returncode}); see {log}")
    refused = REFUSED.findall(log.read_text())
    if refused:
        raise MeasurementError(f"the {corner} corner's constraints are incomplete: {refused[0]}; see {log}")
    return worst_slacks(log.read_text())


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK / "calflow"
    folder.mkdir(parents=True, exist_ok=True)

    seconds = run_flow(folder)

    logs, reports = WORK / "logs" / STEP, WORK / "reports" / STEP
    violations = route_violations(read_report(logs / "5_2_route.log"),
                                  read_report(reports / "5_route_drc.rpt"))
    cells, area = cell_usage(read_report(logs / "6_report.log"))
    slacks = {corner: corner_slacks(folder, corner) for corner in LIBRARIES}

    emit("route_violations", violations)
    for corner, (setup, hold) in slacks.items():
        emit(f"slack_{corner}_ns", worst_of(setup, hold))
    for corner, (setup, hold) in slacks.items():
        emit(f"setup_{corner}_ns", setup)
        emit(f"hold_{corner}_ns", hold)
    emit("cells", cells)
    emit("area_um2", area)
    emit("flow_minutes", seconds / 60)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"calflow: {error}")
