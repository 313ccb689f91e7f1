# ============================================================================
#  __init__.py  measurement library of the lomvco VCO
# ============================================================================

from .band import BandFigures, band_figures, which_worst
from .checks import MeasurementError
from .leeson import carrier_power_w, flicker_corner, leeson_dbc, noise_factor_from_psd
from .waveform import (correlation, diff_peak, envelope, frequency, imbalance_pct,
                       mean_and_swing, ripple_pct, t90, zero_crossings)
from .wrdata import load_wrdata

__all__ = [
    "BandFigures", "MeasurementError", "band_figures", "carrier_power_w", "correlation",
    "diff_peak", "envelope", "flicker_corner", "frequency", "imbalance_pct", "leeson_dbc",
    "load_wrdata", "mean_and_swing", "noise_factor_from_psd", "ripple_pct", "t90", "which_worst",
    "zero_crossings",
]
