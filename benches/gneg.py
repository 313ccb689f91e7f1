#!/usr/bin/env python3
# ============================================================================
#  gneg.py  gneg bench with NQS fine capacitors
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import FIGURE, emit, environment
from lomvco_meas.checks import MeasurementError, finite
from lomvco_meas.deck import inline, nqs_card, rename_instances, subckt_block, subckt_names

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/gneg.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
FIGURES = ["itail_ma", "vct_v", "ratio", "f_res_ghz", "gtank_ms", "gneg_ms"]


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))

    # The fine capacitors' channel loss needs the NQS form of the kit's card. The
    # kit's rfmode=1 card is not used: it adds the RF layout's gate and substrate
    # networks too, which a fine capacitor drawn as a plain device does not have.
    parameters = nqs_card((KIT / "sg13g2_moslv_parm.lib").read_text(),
                          "sg13g2_lv_nmos_psp", "pspnqs103va")
    (folder / "moslv_parm_nqs.lib").write_text(parameters)
    wrapper = "\n".join(subckt_block((KIT / "sg13g2_moslv_mod.lib").read_text(), "sg13_lv_nmos"))
    wrapper = wrapper.replace(".subckt sg13_lv_nmos ", ".subckt sg13_lv_nmos_nqs ", 1)
    wrapper = wrapper.replace(".include sg13g2_moslv_parm.lib",
                              f".include {(folder / 'moslv_parm_nqs.lib').resolve()}")
    if "sg13_lv_nmos_nqs" not in wrapper or "moslv_parm_nqs.lib" not in wrapper:
        raise MeasurementError("the kit's sg13_lv_nmos subcircuit has changed its form")

    cells = netlist.read_text()
    nqs = rename_instances(cells, "lomvco_fine", "sg13_lv_nmos", "sg13_lv_nmos_nqs")
    (folder / "cells_nqs.spice").write_text(f"{wrapper}\n{nqs}")

    title, _, body = inline(DECK, ROOT, subckt_names(cells)).partition("\n")
    deck = folder / "gneg_run.sp"
    deck.write_text(f"{title}\n.include {header.resolve()}\n.include cells_nqs.spice\n{body}")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "gneg_run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise MeasurementError(f"ngspice failed (exit {result.returncode}); see gneg_run.log")

    printed = dict(FIGURE.findall(log))
    for name in FIGURES:
        if name not in printed:
            raise MeasurementError(f"{name} was not printed; see gneg_run.log")
        emit(name, finite(name, printed[name]))


if __name__ == "__main__":
    main()
