# ------------------------------------------------------------------------------
# waves.py  Edges, peaks and settling of sampled waveforms
# ------------------------------------------------------------------------------
import numpy as np

from .spicedata import MeasurementError


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("a waveform needs two equal one-dimensional arrays of two or more samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def rising_edges(time, value, level):
    """Times at which the waveform rises through level, interpolated linearly."""
    time, value = _checked(time, value)
    above = value >= level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def peak(time, value, start, stop):
    """(time, value) of the largest sample in [start, stop], refined by a parabola through its neighbours."""
    time, value = _checked(time, value)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 3:
        raise MeasurementError(f"fewer than three samples between {start:g} and {stop:g} s")
    top = inside[np.argmax(value[inside])]
    if top in (inside[0], inside[-1]):
        return float(time[top]), float(value[top])
    t0, t1, t2 = time[top - 1:top + 2]
    v0, v1, v2 = value[top - 1:top + 2]
    # vertex of the parabola through the three samples
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return float(t1), float(v1)
    vertex = -b / (2 * a)
    if not t0 <= vertex <= t2:
        return float(t1), float(v1)
    c = v1 - a * t1 * t1 - b * t1
    return float(vertex), float(a * vertex * vertex + b * vertex + c)


def settle_time(time, value, final, tolerance):
    """First time after which the waveform stays within tolerance of final; the start if it always was."""
    time, value = _checked(time, value)
    if tolerance <= 0:
        raise MeasurementError("the tolerance must be positive")
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError("the waveform is still outside its band at the end of the run")
    return float(time[last + 1])
