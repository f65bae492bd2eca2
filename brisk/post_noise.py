# ------------------------------------------------------------------------------
# post_noise.py  ENC from the output spectrum, contributions by device
# ------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, command_line, log_values, read_table

SETTLED = 0.01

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


def band_power(frequency, density, limit):
    """Integral of a noise density (V/sqrt(Hz)) squared from the first frequency to limit, in V^2.

    Between points the power density is taken as a power law of frequency, as ngspice integrates."""
    frequency, power = np.asarray(frequency, float), np.asarray(density, float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise MeasurementError("a spectrum needs two equal columns of two or more points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(power <= 0):
        raise MeasurementError("a spectrum needs rising positive frequencies and positive densities")
    if not frequency[0] < limit <= frequency[-1]:
        raise MeasurementError(f"{limit:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    total = 0.0
    for low, high, p_low, p_high in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        top = min(high, limit)
        slope = math.log(p_high / p_low) / math.log(high / low)
        if abs(slope + 1) < 1e-9:
            total += p_low * low * math.log(top / low)
        else:
            total += p_low * low / (slope + 1) * ((top / low) ** (slope + 1) - 1)
        if high >= limit:
            break
    return total


def settled_band(frequency, density):
    """(upper limit, rms V, move in %): the noise integrated over the whole spectrum, and how much the
    last doubling of the upper limit moved it, which must be less than 1%.

    A white floor that the output stage leaves at SHOUT adds under 1% a doubling for several octaves
    before it rolls off, so a limit taken at the first small step would read low."""
    frequency = np.asarray(frequency, float)
    limit = frequency[-1]
    whole = math.sqrt(band_power(frequency, density, limit))
    move = 100 * (whole / math.sqrt(band_power(frequency, density, limit / 2)) - 1)
    if move >= 100 * SETTLED:
        raise MeasurementError(f"the noise moves {move:.3g}% from {limit / 2:g} to {limit:g} Hz: "
                               "it has not settled within the spectrum")
    return limit, whole, move


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    signal = log_values(log, ["signal_v_per_e", "signal0_v_per_e"])
    for name, table, per_electron, figure in (("20 nA", "noise20.txt", signal["signal_v_per_e"], "enc_e"),
                                              ("0 nA", "noise0.txt", signal["signal0_v_per_e"], "enc0_e")):
        if per_electron <= 0:
            raise MeasurementError(f"the shaped peak at {name} is not positive")
        frequency, density = read_table(folder / table, 2, min_rows=20).T
        limit, volts, move = settled_band(frequency, density)
        print(f"{figure} = {volts / per_electron:.6g}")
        print(f"{figure.replace('enc', 'band')}_hz = {limit:.6g}")
        print(f"{figure.replace('enc', 'doubling')}_pct = {move:.4g}")
    parts = contributions(log.read_text(errors="replace"))
    for device, volts in sorted(parts.items(), key=lambda pair: -pair[1])[:15]:
        print(f"# noise at 20 nA, 10 Hz to 10 GHz: {device} {volts / signal['signal_v_per_e']:.0f} e-")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
