# ============================================================================
#  phasenoise_post.py  Leeson estimate of the phase noise at 1 MHz
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np
from scipy.constants import k as BOLTZMANN

from lomvco_meas import (carrier_power_w, flicker_corner, leeson_dbc, load_wrdata,
                         noise_factor_from_psd, zero_crossings)
from lomvco_meas.bench import emit, run_dir
from lomvco_meas.checks import MeasurementError

OFFSET = 1e6
SENSE_OHM = 1.0


def main():
    folder = run_dir()
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    found = re.findall(r"^itail_ma = (\S+)$", (folder / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} tail currents in run.log, 1 expected")
    tail = float(found[0]) * 1e-3

    # resonance and slope of the whole tank with the pair's capacitance, loss without the pair
    tank = load_wrdata(folder / "phasenoise_tank.txt")
    hertz, conductance, susceptance = tank["frequency"], tank["gtank"], tank["btot"]
    f0 = float(zero_crossings(hertz, susceptance, "rising")[0])
    rp = 1.0 / float(np.interp(f0, hertz, conductance))
    slope = float(np.interp(f0, hertz, np.gradient(susceptance, hertz)))
    q = f0 * slope * rp / 2.0

    # the pair's drain noise as a differential current across the tank
    pair = load_wrdata(folder / "phasenoise_pair.txt")
    frequencies, density = pair["frequency"], pair["onoise_spectrum"] ** 2
    differential = density / SENSE_OHM**2 / 4.0
    white = float(np.median(differential[frequencies >= 1e8]))
    factor = noise_factor_from_psd(white + 4.0 * BOLTZMANN * kelvin / rp, rp, kelvin)
    corner = flicker_corner(frequencies, density)

    amplitude = 2.0 / np.pi * tail * rp
    power = carrier_power_w(amplitude, rp)
    emit("f0_ghz", f0 / 1e9)
    emit("rp_ohm", rp)
    emit("q", q)
    emit("amp_est_v", amplitude)
    emit("noise_factor", factor)
    emit("corner_hz", corner)
    emit("pn_1mhz_dbc", leeson_dbc(f0, OFFSET, q, power, factor, kelvin, corner))


if __name__ == "__main__":
    main()
