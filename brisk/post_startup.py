# ------------------------------------------------------------------------------
# post_startup.py  Settling after power-up, and the first counted hit
# ------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

from .spicedata import MeasurementError, command_line, read_table
from .waves import rising_edges, settle_time

HIT_TIME = 4e-3
CSAOUT_BAND = 2e-3
SHOUT_BAND = 1e-3


def settle_us(time, csaout, shout, out, vdd):
    """Microseconds until both baselines hold and the hit is counted once; inf if it is not."""
    before = time < HIT_TIME
    if before.sum() < 10:
        raise MeasurementError("the run holds too few points before the hit")
    final_csa, final_sh = csaout[before][-1], shout[before][-1]
    settled = max(settle_time(time[before], csaout[before], final_csa, CSAOUT_BAND),
                  settle_time(time[before], shout[before], final_sh, SHOUT_BAND))
    edges = rising_edges(time, out, vdd / 2)
    counted = ((edges >= HIT_TIME) & (edges < HIT_TIME + 5e-6)).sum()
    late = ((edges >= settled) & (edges < HIT_TIME)).sum()
    if counted != 1 or late:
        return math.inf
    return settled * 1e6


def main(folder):
    table = read_table(Path(folder) / "startup.txt", 4, min_rows=100)
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, csaout, shout, out = table.T
    print(f"settle_us = {settle_us(time, csaout, shout, out, vdd):.6g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
