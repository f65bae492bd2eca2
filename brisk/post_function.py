# ------------------------------------------------------------------------------
# post_function.py  Outcomes of the whole-channel hit train
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

from .spicedata import MeasurementError, command_line, log_values, read_table
from .waves import peak, rising_edges

WINDOW = 10e-6
PEAKING_CHARGE = 4e-15
PEAKING_SPAN = 3e-6
PROBE = "xprobe"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NAME = r"[a-z_]\w*"
FACTOR = r"[-+]?[\d.]+(?:e[-+]?\d+)?"
HIT = re.compile(r"(?im)^(x\S*)\s+\S+\s+\S+\s+hit\s+q\s*=\s*(\{[^}\n]*\}|\S+)\s+t0\s*=\s*(\S+)")


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a number")
    return float(match[1]) * UNITS.get(match[2], 1)


def charge(word, values):
    """A hit's charge: a number with its unit, or {name}, {factor*name} or {name*factor} of a known value."""
    if not word.startswith("{"):
        return number(word)
    body = word.replace(" ", "").lower()
    match = (re.fullmatch(rf"\{{(?P<name>{NAME})\}}", body)
             or re.fullmatch(rf"\{{(?P<factor>{FACTOR})\*(?P<name>{NAME})\}}", body)
             or re.fullmatch(rf"\{{(?P<name>{NAME})\*(?P<factor>{FACTOR})\}}", body))
    if not match:
        raise MeasurementError(f"the charge '{word}' is not a name times a number")
    name, factor = match["name"], match.groupdict().get("factor")
    if name not in values:
        raise MeasurementError(f"the charge '{word}' names {name}, whose value is not known")
    return float(factor or 1) * values[name]


def hits(deck_text, values):
    """(charge, start) of each hit of the train in the deck as it was run, in time order.

    values: the deck's parameters that a charge may name. The reset-code probe is not part of the train.
    """
    found = [(charge(q, values), number(t0)) for name, q, t0 in HIT.findall(deck_text) if name.lower() != PROBE]
    if not found:
        raise MeasurementError("the deck holds no hit")
    return sorted(found, key=lambda pair: pair[1])


def probe_start(deck_text):
    """Start of the reset-code probe's hit."""
    found = [number(t0) for name, q, t0 in HIT.findall(deck_text) if name.lower() == PROBE]
    if len(found) != 1:
        raise MeasurementError(f"the deck holds {len(found)} reset-code probes, not one")
    return found[0]


def peaking_time(time, shout, start):
    """Peaking time in ns of a hit starting at start."""
    return (peak(time, shout, start, start + PEAKING_SPAN)[0] - start) * 1e9


def outcomes(time, out, shout, done, vdd, train, test_charge):
    """(errors, peaking ns or None): wrong pulse counts in each hit's window, strays, and an unfinished trim.

    A hit above the test charge, the trim point, must fire once and any other none.
    """
    if not test_charge > 0:
        raise MeasurementError(f"the test charge {test_charge:g} C is not positive")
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
        errors += abs(int(inside) - int(charge > test_charge))
        if abs(charge - PEAKING_CHARGE) < 1e-18:
            peaking = peaking_time(time, shout, start)
    strays = (edges >= ready).sum() - counted
    return errors + int(strays), peaking


def injection_levels(time, shout, thr, tp, bits, vdd, window=200e-9, guard=20e-9):
    """(codes, baselines, thresholds) just before each test pulse's rising edge.

    bits: the trim pins, MSB first. Each level is the mean over window, ending
    guard before the edge.
    """
    edges = rising_edges(time, tp, vdd / 2)
    if len(edges) < 2:
        raise MeasurementError(f"the trim gave {len(edges)} test pulses, too few to compare baselines")
    if edges[0] - guard - window < time[0]:
        raise MeasurementError("the first test pulse comes before its baseline window")
    codes, baselines, thresholds = [], [], []
    for edge in edges:
        inside = (time >= edge - guard - window) & (time <= edge - guard)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"fewer than two samples before the test pulse at {edge:g} s")
        levels = [np.interp(edge - guard, time, bit) > vdd / 2 for bit in bits]
        codes.append(sum(int(level) << position for position, level in enumerate(reversed(levels))))
        baselines.append(float(np.mean(shout[inside])))
        thresholds.append(float(np.mean(thr[inside])))
    return np.array(codes), np.array(baselines), np.array(thresholds)


def trim_lsb(codes, thresholds):
    """Threshold step of one code, the slope of a straight line through (code, threshold)."""
    codes, thresholds = np.asarray(codes, float), np.asarray(thresholds, float)
    if codes.shape != thresholds.shape or len(np.unique(codes)) < 2:
        raise MeasurementError("the trim DAC's step needs thresholds at two codes or more")
    slope = float(np.polyfit(codes, thresholds, 1)[0])
    if slope <= 0:
        raise MeasurementError("the threshold does not rise with the trim code")
    return slope


def baseline_shift(baselines):
    """Largest distance of a later test pulse's baseline from the first one's."""
    baselines = np.asarray(baselines, float)
    if baselines.ndim != 1 or len(baselines) < 2 or not np.all(np.isfinite(baselines)):
        raise MeasurementError("baseline shifts need two finite baselines or more")
    return float(np.max(np.abs(baselines[1:] - baselines[0])))


def main(folder):
    folder = Path(folder)
    deck = next(folder.glob("run.sp"), None)
    if deck is None:
        raise MeasurementError(f"no run.sp in {folder}")
    deck_text = deck.read_text()
    test_charge = log_values(folder / "run.log", ["q_tp_fc"])["q_tp_fc"] * 1e-15
    train = hits(deck_text, {"q_tp": test_charge})
    time, out, shout, done, tp, thr, *bits = read_table(folder / "function.txt", 11, min_rows=100).T
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors, peaking = outcomes(time, out, shout, done, vdd, train, test_charge)
    print(f"errors = {errors}")
    if peaking is None:
        raise MeasurementError("the train holds no 4 fC hit for the peaking time")
    print(f"peaking_ns = {peaking:.6g}")

    # lone hit at the reset code
    probe_time, probe_shout = read_table(folder / "function_default.txt", 2, min_rows=100).T
    print(f"peaking_default_ns = {peaking_time(probe_time, probe_shout, probe_start(deck_text)):.6g}")

    # baselines of the trim's test pulses
    codes, baselines, thresholds = injection_levels(time, shout, thr, tp, bits, vdd)
    lsb = trim_lsb(codes, thresholds)
    shift = baseline_shift(baselines)
    print(f"test_pulses = {len(codes)}")
    print(f"trim_lsb_mv = {lsb * 1e3:.6g}")
    print(f"baseline_shift_mv = {shift * 1e3:.6g}")
    print(f"baseline_shift_lsb = {shift / lsb:.6g}")


if __name__ == "__main__":
    command_line(main, os.environ.get("SIGNOFF_DIR") or sys.argv[1])
