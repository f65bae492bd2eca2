# ------------------------------------------------------------------------------
# post_function.py  Outcomes of the whole-channel hit train
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

from .spicedata import MeasurementError, command_line, read_table
from .waves import peak, rising_edges

TRIM_CHARGE = 2e-15
WINDOW = 10e-6
PEAKING_CHARGE = 4e-15
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a number")
    return float(match[1]) * UNITS.get(match[2], 1)


def hits(deck_text):
    """(charge, start) of each hit instance in the deck as it was run, in time order."""
    found = [(number(q), number(t0)) for q, t0 in
             re.findall(r"(?im)^x\S*\s+\S+\s+\S+\s+hit\s+q\s*=\s*(\S+)\s+t0\s*=\s*(\S+)", deck_text)]
    if not found:
        raise MeasurementError("the deck holds no hit")
    return sorted(found, key=lambda pair: pair[1])


def outcomes(time, out, shout, done, vdd, train):
    """(errors, peaking ns or None): wrong pulse counts in each hit's window, strays, and an unfinished trim."""
    edges = rising_edges(time, out, vdd / 2)
    finished = rising_edges(time, done, vdd / 2)
    errors = 0 if len(finished) else 1
    ready = finished[0] if len(finished) else train[0][1]
    if ready > train[0][1]:
        errors += 1
    counted = 0
    peaking = None
    for charge, start in train:
        inside = ((edges >= start) & (edges < start + WINDOW)).sum()
        counted += inside
        errors += abs(int(inside) - int(charge > TRIM_CHARGE))
        if abs(charge - PEAKING_CHARGE) < 1e-18:
            peaking = (peak(time, shout, start, start + 3e-6)[0] - start) * 1e9
    strays = (edges >= ready).sum() - counted
    return errors + int(strays), peaking


def main(folder):
    folder = Path(folder)
    deck = next(folder.glob("run.sp"), None)
    if deck is None:
        raise MeasurementError(f"no run.sp in {folder}")
    train = hits(deck.read_text())
    time, out, shout, done = read_table(folder / "function.txt", 4, min_rows=100).T
    errors, peaking = outcomes(time, out, shout, done, float(os.environ["SIGNOFF_VDD"]), train)
    print(f"errors = {errors}")
    if peaking is None:
        raise MeasurementError("the train holds no 4 fC hit for the peaking time")
    print(f"peaking_ns = {peaking:.6g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
