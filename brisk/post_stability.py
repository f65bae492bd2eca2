# ------------------------------------------------------------------------------
# post_stability.py  Phase margins from the stability bench's AC runs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .loopgain import double_injection, phase_margin
from .spicedata import MeasurementError, command_line, read_table


def loop(folder, name):
    """(crossover Hz, margin deg) of one broken loop from its voltage and current runs."""
    voltage = read_table(folder / f"{name}_voltage.txt", 5, min_rows=10)
    current = read_table(folder / f"{name}_current.txt", 3, min_rows=10)
    if voltage.shape[0] != current.shape[0] or (abs(voltage[:, 0] - current[:, 0]) > 1e-6 * voltage[:, 0]).any():
        raise MeasurementError(f"the {name} runs were swept over different frequencies")
    vx = voltage[:, 1] + 1j * voltage[:, 2]
    vy = voltage[:, 3] + 1j * voltage[:, 4]
    # i(probe) flows from the amplifier side into the feedback side: the
    # current into the amplifier side is its negative.
    into_y = -(current[:, 1] + 1j * current[:, 2])
    return phase_margin(voltage[:, 0], double_injection(vx, vy, into_y))


def main(folder, loops=("csa", "shaper", "unbonded")):
    """Print each named loop's crossover and margin, and the least bonded margin."""
    folder = Path(folder)
    if not loops:
        raise MeasurementError("no loop named")
    margins = {}
    for name in loops:
        hz, deg = loop(folder, name)
        print(f"{name}_crossover_mhz = {hz / 1e6:.6g}")
        print(f"pm_{name}_deg = {deg:.6g}")
        margins[name] = deg
    bonded = [deg for name, deg in margins.items() if name != "unbonded"]
    if bonded:
        print(f"pm_deg = {min(bonded):.6g}")


if __name__ == "__main__":
    # arguments: the loops to read (default: all three of the channel's bench)
    names = tuple(sys.argv[1:]) or ("csa", "shaper", "unbonded")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post_stability: SIGNOFF_DIR is not set")
    command_line(main, folder, names)
