# ------------------------------------------------------------------------------
# loopgain.py  Loop gain by double injection, and phase margin
# ------------------------------------------------------------------------------
import numpy as np

from .spicedata import MeasurementError


def double_injection(vx, vy, current_in_y, injected=1.0):
    """Loop gain from Middlebrook's double injection at one break.

    vx, vy: voltages either side of the series probe source in the voltage run
    (x is the node that the current probe feeds). current_in_y: the current
    that flows from x into the y side through the probe source in the current
    run, in which a current `injected` is fed into x.
    """
    vx, vy, current_in_y = (np.asarray(part, complex) for part in (vx, vy, current_in_y))
    if not vx.shape == vy.shape == current_in_y.shape:
        raise MeasurementError("the injection runs differ in length")
    if np.any(vx == 0) or np.any(injected - current_in_y == 0):
        raise MeasurementError("a probe reads exactly zero: the loop is not closed through the break")
    voltage_ratio = -vy / vx
    current_ratio = current_in_y / (injected - current_in_y)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """(crossover frequency, phase margin in degrees) at the highest frequency where |T| falls through 1."""
    frequency, loop_gain = np.asarray(frequency, float), np.asarray(loop_gain, complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasurementError("a loop gain needs matching frequency and gain arrays")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the frequencies must be positive and rising")
    magnitude = np.abs(loop_gain)
    if not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the loop gain is not finite")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasurementError("the loop gain never falls through 1 in the swept band")
    # Phase is unwrapped from the lowest frequency, whose branch is (-360, 0].
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
    index = falls[-1]
    low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
    fraction = low / (low - high)
    crossing = np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index]))
    angle = phase[index] + fraction * (phase[index + 1] - phase[index])
    return float(crossing), float(180 + np.degrees(angle))
