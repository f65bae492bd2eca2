# ------------------------------------------------------------------------------
# post_noise.py  Noise contributions by device, in electrons
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from .spicedata import MeasurementError, command_line, log_values

PARTS = {"1overf", "id", "igb", "igd", "igs", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb",
         "thermal", "flicker", "corl", "rbody_thermal", "rhead_thermal"}


def contributions(text):
    """{device: V rms at the output} from ngspice's integrated noise listing, parts of one device summed."""
    devices = {}
    for name, value in re.findall(r"(?m)^onoise_total[._](\S+)\s*=\s*(\S+)", text):
        last = re.split(r"[._]", name)[-1].lower()
        if last in PARTS or name.lower().endswith(("_1overf", "_thermal")):
            continue
        device = re.sub(r"(?i)\.(m?sky130_fd_pr__\w+|rbody|rhead|dleak|c\d+)$", "", name)
        devices[device] = devices.get(device, 0.0) + float(value) ** 2
    if not devices:
        raise MeasurementError("the log lists no noise contribution")
    # the pieces of a series stack, named on from a (xm4a, xm4b, ...), are summed as one device
    letters = {}
    for device in devices:
        if re.search(r"\.x\w+[a-z]$", device):
            letters.setdefault(device[:-1], set()).add(device[-1])
    stacks = {base for base, found in letters.items()
              if len(found) > 1 and found == {chr(ord("a") + index) for index in range(len(found))}}
    grouped = {}
    for device, square in devices.items():
        key = device[:-1] if device[:-1] in stacks else device
        grouped[key] = grouped.get(key, 0.0) + square
    return {device: math.sqrt(square) for device, square in grouped.items()}


def main(folder):
    log = Path(folder) / "run.log"
    figures = log_values(log, ["enc_e", "onoise_total"])
    scale = figures["enc_e"] / figures["onoise_total"]
    parts = contributions(log.read_text(errors="replace"))
    for device, volts in sorted(parts.items(), key=lambda pair: -pair[1])[:15]:
        print(f"# noise at 20 nA: {device} {volts * scale:.0f} e-")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
