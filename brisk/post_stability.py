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


def main(folder):
    folder = Path(folder)
    csa_hz, csa_deg = loop(folder, "csa")
    shaper_hz, shaper_deg = loop(folder, "shaper")
    unbonded_hz, unbonded_deg = loop(folder, "unbonded")
    print(f"csa_crossover_mhz = {csa_hz / 1e6:.6g}")
    print(f"pm_csa_deg = {csa_deg:.6g}")
    print(f"shaper_crossover_mhz = {shaper_hz / 1e6:.6g}")
    print(f"pm_shaper_deg = {shaper_deg:.6g}")
    print(f"unbonded_crossover_mhz = {unbonded_hz / 1e6:.6g}")
    print(f"pm_unbonded_deg = {unbonded_deg:.6g}")
    print(f"pm_deg = {min(csa_deg, shaper_deg):.6g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
