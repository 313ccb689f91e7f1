# ============================================================================
#  tailnoise_post.py  tail noise at ct with the filter against without
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from lomvco_meas.bench import emit, run_dir
from lomvco_meas.netlist import load_listing, tail_devices
from lomvco_meas.rawfile import load_raw, named_noise

CASES = [(code, tune) for code in (0, 7) for tune in ("0.2", "1.0")]
# bench instance and the net its tail feeds
TAIL = {"filter": ("n.xdut.", "xdut.ct"), "bare": ("n.xnof.", "ctnof")}


def main():
    folder = run_dir()
    devices = load_listing(folder / "tailnoise_listing.txt")
    tails = {case: tail_devices(devices, "vdd", tap, scope) for case, (scope, tap) in TAIL.items()}
    for case, names in tails.items():
        emit(f"tail_devices_{case}", len(names))

    worst = np.inf
    for code, tune in CASES:
        density = {}
        for case, names in tails.items():
            vectors = load_raw(folder / f"tailnoise_{case}_c{code}_v{tune}.raw")
            density[case] = named_noise(vectors, names)
            frequency = vectors["frequency"]

        # the tap's impedance is common to both, so the voltage ratio is the current ratio
        reduction = 20 * np.log10(density["bare"] / density["filter"])
        emit(f"reduction_c{code}_v{tune.replace('.', '')}_db", float(np.min(reduction)))
        worst = min(worst, float(np.min(reduction)))
        if frequency.min() > 9.6e9 * 1.001 or frequency.max() < 11.2e9 * 0.999:
            raise SystemExit("tailnoise: the sweep does not span 9.6 to 11.2 GHz")

    emit("reduction_db", worst)


if __name__ == "__main__":
    main()
