# ============================================================================
#  phasenoise_post.py  phase-noise estimate at 1 MHz, worst code
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lomvco_meas.bench import emit, emit_step_time, run_dir
from lomvco_meas.phasenoise import CODES, phase_noise_terms, worst

OFFSET = 1e6
RUNS_PER_CODE = 5                # ramp, Kvco pair, pushing pair


def emit_code(terms):
    suffix = f"_c{terms.code}"
    emit(f"vtune{suffix}_v", terms.tune_v)
    emit(f"f0{suffix}_ghz", terms.f0_hz / 1e9)
    emit(f"q{suffix}", terms.q)
    emit(f"rp{suffix}_ohm", terms.rp_ohm)
    emit(f"amp{suffix}_v", terms.amplitude_v)
    emit(f"noise_factor{suffix}", terms.noise_factor)
    emit(f"kvco{suffix}_mhz_per_v", terms.kvco_hz_per_v / 1e6)
    emit(f"kvco_ramp{suffix}_mhz_per_v", terms.ramp_kvco_hz_per_v / 1e6)
    emit(f"push{suffix}_mhz_per_ma", terms.push_hz_per_a / 1e9)
    emit(f"fold{suffix}_mhz_per_ma", terms.fold_hz_per_a / 1e9)
    emit(f"fold_to_push{suffix}", terms.fold_hz_per_a / abs(terms.push_hz_per_a))
    emit(f"gate_offset{suffix}_mv", 1e3 * terms.gate_offset_v)
    emit(f"drift{suffix}_ppm", 1e6 * terms.drift)
    emit(f"tail_flicker{suffix}_pa", 1e12 * terms.tail_flicker_density(OFFSET))
    emit(f"tail_2f0{suffix}_pa", 1e12 * terms.fold_density_a)
    emit(f"core{suffix}_dbc", terms.at("core", OFFSET))
    emit(f"tune{suffix}_dbc", terms.at("tune", OFFSET))
    emit(f"source{suffix}_dbc", terms.at("source", OFFSET))
    emit(f"tail_flicker{suffix}_dbc", terms.at("tail_flicker", OFFSET))
    emit(f"tail_white{suffix}_dbc", terms.at("tail_white", OFFSET))
    emit(f"tail_fold{suffix}_dbc", terms.at("tail_fold", OFFSET))
    emit(f"pn_1mhz{suffix}_dbc", terms.at("total", OFFSET))
    emit(f"corner{suffix}_hz", terms.corner_hz)


def main():
    folder = run_dir()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    every = [phase_noise_terms(folder, code, kelvin) for code in CODES]
    for terms in every:
        emit_code(terms)

    # worst code
    highest = worst(every, OFFSET)
    emit("pn_1mhz_dbc", highest.at("total", OFFSET))
    emit("pn_worst_code", highest.code)
    emit("pn_worst_vtune_v", highest.tune_v)
    emit("corner_hz", highest.corner_hz)
    emit_step_time(folder, len(CODES) * RUNS_PER_CODE)


if __name__ == "__main__":
    main()
