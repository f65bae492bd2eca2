# ------------------------------------------------------------------------------
# post_modes.py  Peaking, gain and supply rejection at every peaking code
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, command_line, read_table
from .waves import peak

ELECTRON = 1.602176634e-19
CODES = 16
RESET_CODE = 6

# hits of runs/modes.spice: (charge, start)
SMALL = (1e-15, 2e-6)
LARGE = (4e-15, 10e-6)
BASE_LEAD = (1e-6, 0.1e-6)
PEAK_WINDOW = 4e-6


def mean_over(time, value, start, stop):
    """Time average over [start, stop], linear between samples, as ngspice's meas avg takes it."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the run does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def baseline(time, shout, start):
    return mean_over(time, shout, start - BASE_LEAD[0], start - BASE_LEAD[1])


def mode(time, shout, frequency, ripple):
    """(peaking ns, gain mV/fC, e- per mV of ripple) of one code's runs.

    The peaking time and the gain come from the 4 fC hit. The supply rejection
    is the largest ripple at SHOUT over the 1 fC hit's peak per electron, as
    the supply rejection bench takes it."""
    charge, start = SMALL
    inside = (time > start) & (time <= start + PEAK_WINDOW)
    if inside.sum() < 3:
        raise MeasurementError("the run holds too few samples after the 1 fC hit")
    top = np.argmax(shout[inside])
    if top in (0, inside.sum() - 1):
        raise MeasurementError("the 1 fC hit gives no peak inside its window")
    volts_per_electron = (shout[inside][top] - baseline(time, shout, start)) / (charge / ELECTRON)
    if volts_per_electron <= 0:
        raise MeasurementError("the 1 fC hit gives no positive peak")
    if len(ripple) < 2 or frequency[0] >= frequency[-1]:
        raise MeasurementError("the AC run needs a rising frequency sweep")

    charge, start = LARGE
    peak_time, peak_value = peak(time, shout, start, start + PEAK_WINDOW)
    gain = (peak_value - baseline(time, shout, start)) / charge * 1e-12
    return (peak_time - start) * 1e9, gain, float(ripple.max()) / volts_per_electron


def modes(folder):
    """{code: (peaking ns, gain mV/fC, e- per mV)} from the files that runs/modes.spice wrote."""
    found = {}
    for code in range(CODES):
        time, shout = read_table(Path(folder) / f"modes_tran_{code}.txt", 2, min_rows=100).T
        frequency, ripple = read_table(Path(folder) / f"modes_ac_{code}.txt", 2, min_rows=10).T
        found[code] = mode(time, shout, frequency, ripple)
    return found


def steps_pct(found):
    """Peaking step from each code to the next, in % of the reset code's peaking time."""
    times = [found[code][0] for code in range(CODES)]
    return [(later - earlier) / times[RESET_CODE] * 100 for earlier, later in zip(times, times[1:])]


def main(folder):
    found = modes(folder)
    steps = steps_pct(found)
    print("# code  peaking_ns  gain_mv_fc  e_per_mv  step_to_next_pct")
    for code in range(CODES):
        step = f"{steps[code]:16.2f}" if code < CODES - 1 else f"{'-':>16}"
        peaking, gain, rejection = found[code]
        print(f"# {code:4d}  {peaking:10.1f}  {gain:10.2f}  {rejection:8.2f}  {step}")
    print(f"peaking_code0_ns = {found[0][0]:.6g}")
    print(f"peaking_code15_ns = {found[CODES - 1][0]:.6g}")
    print(f"step_min_pct = {min(steps):.4g}")
    print(f"step_max_pct = {max(steps):.4g}")
    print(f"gain_min_mv_fc = {min(value[1] for value in found.values()):.5g}")
    print(f"gain_max_mv_fc = {max(value[1] for value in found.values()):.5g}")
    print(f"e_per_mv_max = {max(value[2] for value in found.values()):.5g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
