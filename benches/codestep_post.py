# ============================================================================
#  codestep_post.py  amplitude dip and settling of the code steps
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas import MeasurementError, diff_peak, load_wrdata
from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.codestep import (band_code, code_step, cycle_amplitudes, edge_time,
                                  lowest_after)
from lomvco_meas.tune import columns

STEPS = {"3to4": (3, 4), "4to3": (4, 3)}
T_STEP = 16e-9
BEFORE = (12e-9, 16e-9)
FINAL = (60e-9, 64e-9)
BITS = ("v(b2)", "v(b1)", "v(b0)")
GATES = {"on0": "v(xdut.xcore.xbank_on0)", "on2": "v(xdut.xcore.xbank_on2)"}


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"SIGNOFF_VDD is not a supply voltage ({error})") from error


def main():
    folder = run_dir()
    vdd = supply()

    for label, (start, end) in STEPS.items():
        wave = load_wrdata(folder / f"codestep_{label}.txt")
        t, p, n, outp, outn, *bits = columns(wave, "time", "v(xdut.p)", "v(xdut.n)",
                                             "v(outp)", "v(outn)", *BITS)

        # the bits must hold the codes on both sides of the step
        for moment, expected in ((BEFORE[0], start), (FINAL[1], end)):
            code = band_code(t, bits, moment, vdd)
            if code != expected:
                raise MeasurementError(
                    f"run {label} holds code {code} at {moment:.6g} s, {expected} expected")

        step = code_step(t, p - n, T_STEP, BEFORE, FINAL)
        emit(f"amp_before_{label}_v", step.amp_before)
        emit(f"amp_after_{label}_v", step.amp_after)
        emit(f"amp_low_{label}_v", step.amp_low)
        emit(f"t_low_{label}_ns", step.t_low * 1e9)
        emit(f"dip_{label}_v", step.dip)
        emit(f"dip_{label}_pct", step.dip_pct)
        emit(f"t_amp_{label}_ns", step.t_amp * 1e9)
        emit(f"f_before_{label}_ghz", step.f_before / 1e9)
        emit(f"f_after_{label}_ghz", step.f_after / 1e9)
        emit(f"f_min_{label}_ghz", step.f_min / 1e9)
        emit(f"f_max_{label}_ghz", step.f_max / 1e9)
        emit(f"t_freq_{label}_ns", step.t_freq * 1e9)

        # buffer outputs, as the divider sees them
        outputs = outp - outn
        times, amplitudes = cycle_amplitudes(t, outputs, T_STEP, t[-1])
        emit(f"out_before_{label}_v", diff_peak(t, outputs, *BEFORE))
        emit(f"out_low_{label}_v", lowest_after(times, amplitudes, T_STEP)[1])

        # switch gates of unit 1 and of units 4 to 7
        for gate, volts in zip(GATES, columns(wave, *GATES.values())):
            emit(f"edge_{gate}_{label}_ns", edge_time(t, volts, vdd, T_STEP) * 1e9)

    emit_step_time(folder, len(STEPS))


if __name__ == "__main__":
    main()
