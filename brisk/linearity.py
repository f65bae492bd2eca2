# ------------------------------------------------------------------------------
# linearity.py  Integral nonlinearity of the shaped peak
# ------------------------------------------------------------------------------
import numpy as np

from .spicedata import MeasurementError


def inl_percent(charges, peaks, full_scale_charge):
    """Largest distance from the least-squares line, in % of the line's value at full_scale_charge."""
    charges, peaks = np.asarray(charges, float), np.asarray(peaks, float)
    if charges.shape != peaks.shape or charges.ndim != 1 or len(charges) < 3:
        raise MeasurementError("INL needs three or more charges, each with its peak")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("a charge or a peak is not finite")
    slope, offset = np.polyfit(charges, peaks, 1)
    full_scale = slope * full_scale_charge + offset
    if full_scale <= 0:
        raise MeasurementError("the fitted line is not positive at full scale")
    return float(np.max(np.abs(peaks - (slope * charges + offset))) / full_scale * 100)
