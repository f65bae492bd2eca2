# ------------------------------------------------------------------------------
# model_bench.py  Fits, runs and checks the Verilog-A channel model
# ------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path
from time import monotonic

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lsim

from .linearity import inl_percent
from .spicedata import MeasurementError, command_line, read_table, run_ngspice
from .trim_bench import deck_text

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "channel.va"
OSDI = ROOT / "build" / "model" / "channel.osdi"

# A failed operating point silently becomes a transient one
# stimuli, as the decks apply them
CHANNEL_CHARGES_FC = (1, 2, 4, 7, 10)
SWEEP_CHARGES_FC = tuple(1 + 0.25 * step for step in range(37))
SWEEP_START, SWEEP_SPACING = 2e-6, 30e-6
UNDERSHOOT_HIT = (4e-15, 62e-6)         # charge, start: the five-charge runs' 4 fC hit
INPUT_CAPACITANCE = 5.06e-12            # sensor 5 pF and the channel's 60 fF wire estimate at IN
LEAKAGE = 20e-9
SMALL_HIT = (2e-15, 5e-6)               # charge, start: gain and decay
LARGE_HIT = (60e-15, 150e-6)            # discharge current
HUGE_HIT = (150e-15, 190e-6)            # output limit
PULSE = 10e-9                           # the sensor's current pulse
STEP_START = 5e-6                       # the shaper's small step
LIMIT_WINDOW = (60e-6, 230e-6)          # the shaper's steps into its limits
TRIANGLE = (110e-6, 190e-6)             # the comparator's triangle
RAIL_PLATEAUS = (8e-6, 14e-6)           # ends of the open-loop drive's 0.2 V and 0.3 V steps
RAIL_FLAT = 10e-3                       # largest move of CSAOUT between them at its limit

# hit train
TRAIN_SEED = 20260
TRAIN_HITS = 2000
TRAIN_RATE = 25e3
TRAIN_CHARGE_FC = (2.5, 10.0)
TRAIN_SETTLE = 20e-6


# ---- block fits ----------------------------------------------------------------

def rest_value(time, value, before):
    """Mean of the last microsecond before a stimulus."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = (time >= before - 1e-6) & (time < before)
    if np.count_nonzero(window) < 3:
        raise MeasurementError(f"fewer than three samples in the microsecond before {before:g} s")
    return float(np.mean(value[window]))


def core_response(parameters, delay):
    """CSAOUT's small-signal response to a unit charge step, normalised to -1 at the hit.

    States: the output deviation v, two equal lags p1, p2 of it that drive the pair
    (tail node and followers), and the sink current s in volts of v:
    dv/dt = -(p2 - s)/tau_f, ds/dt = -p2/tau_slow.
    """
    tau_f, tau_lag, tau_slow = parameters
    matrix = np.array([[0, 0, -1 / tau_f, 1 / tau_f],
                       [1 / tau_lag, -1 / tau_lag, 0, 0],
                       [0, 1 / tau_lag, -1 / tau_lag, 0],
                       [0, 0, -1 / tau_slow, 0]])
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([1.0, 0, 0, 0]))
    return -np.real((vectors[0] * weights)[None, :] * np.exp(np.outer(delay, rates))).sum(axis=1)


def fit_core(time, csaout, charge, start):
    """Charge gain and time constants of the core from its response to a small hit."""
    time, csaout = np.asarray(time, float), np.asarray(csaout, float)
    base = rest_value(time, csaout, start)
    hit = start + PULSE / 2
    delay = np.concatenate([np.arange(0.05e-6, 20e-6, 0.05e-6), np.arange(20e-6, 140e-6, 1e-6)])
    if time[-1] < hit + delay[-1]:
        raise MeasurementError("the core's response ends before its fit window does")
    deviation = np.interp(hit + delay, time, csaout) - base
    height = -float(np.min(deviation))
    if height <= 0:
        raise MeasurementError("CSAOUT does not fall after a positive hit")

    def error(guess):
        return (guess[0] * core_response(np.exp(guess[1:]), delay) - deviation) / height

    fit = least_squares(error, [height, math.log(3e-6), math.log(0.5e-6), math.log(80e-6)])
    if not fit.success or fit.x[0] <= 0:
        raise MeasurementError("the core's fit did not converge")
    # A poor but converged fit is reported, not refused: the model then
    # disagrees with the transistors, which agreement_pct judges.
    amplitude = fit.x[0]
    tau_f, tau_lag, tau_slow = np.exp(fit.x[1:])
    return {"cf_eff": charge / amplitude, "tau_f": float(tau_f), "tau_lag": float(tau_lag),
            "tau_slow": float(tau_slow), "vrest": base, "core_fit_pct": float(np.max(np.abs(fit.fun)) * 100)}


def largest_slope(time, value, start, stop, span=0.5e-6):
    """Largest rise of value per second over any span inside [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    grid = np.arange(start, stop, span / 10)
    if len(grid) < 11:
        raise MeasurementError("the slope window is shorter than its span")
    sampled = np.interp(grid, time, value)
    return float(np.max(sampled[10:] - sampled[:-10]) / span)


def shaper_response(parameters, delay, step):
    """SHOUT's deviation for a CSAOUT deviation step sampled on the uniform grid delay."""
    gain, tau_diff, tau_int, tau_amp = parameters
    numerator = [-gain * tau_diff, 0]
    denominator = np.polymul(np.polymul([tau_diff, 1], [tau_int, 1]), [tau_amp, 1])
    return lsim((numerator, denominator), step, delay)[1]


def fit_shaper(time, stepin, shout, start):
    """Gain, both time constants and the amplifier's pole from the shaper's small-step response."""
    time, stepin, shout = (np.asarray(array, float) for array in (time, stepin, shout))
    grid = np.arange(start - 0.2e-6, start + 7e-6, 2e-9)
    if time[-1] < grid[-1]:
        raise MeasurementError("the shaper's response ends before its fit window does")
    drive = np.interp(grid, time, stepin) - rest_value(time, stepin, start)
    base = rest_value(time, shout, start)
    answer = np.interp(grid, time, shout) - base
    height = float(np.max(np.abs(answer)))
    if height <= 0:
        raise MeasurementError("the shaper does not answer its step")

    def error(guess):
        return (shaper_response([guess[0], *np.exp(guess[1:])], grid - grid[0], drive) - answer) / height

    fit = least_squares(error, [5.0, math.log(0.6e-6), math.log(0.4e-6), math.log(30e-9)])
    if not fit.success or fit.x[0] <= 0:
        raise MeasurementError("the shaper's fit did not converge")
    tau_one, tau_two, tau_amp = np.exp(fit.x[1:])
    return {"gain": float(fit.x[0]), "tdiff": float(tau_one), "tint": float(tau_two),
            "tshamp": float(tau_amp), "shbase": base, "shaper_fit_pct": float(np.max(np.abs(fit.fun)) * 100)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level upwards (or downwards), interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    sign = 1.0 if rising else -1.0
    above = sign * (value - level) >= 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - value[starts]) / (value[starts + 1] - value[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def hysteresis(time, inp, out, half_supply):
    """Rising trip point minus falling trip point of the comparator on one triangle."""
    rise = crossings(time, out, half_supply, rising=True)
    fall = crossings(time, out, half_supply, rising=False)
    if len(rise) != 1 or len(fall) != 1 or not rise[0] < fall[0]:
        raise MeasurementError(f"the comparator switched {len(rise)} times up and {len(fall)} down on one triangle")
    up, down = np.interp([rise[0], fall[0]], time, inp)
    if up <= down:
        raise MeasurementError("the comparator's rising trip point is not above its falling one")
    return float(up - down)


def open_loop(frequency, magnitude, loop_gain=40.0):
    """(A0, GBW): the gain at the lowest frequency, and frequency times gain where the gain is loop_gain."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the open-loop sweep needs rising frequencies")
    a0 = float(magnitude[0])
    if a0 <= loop_gain or magnitude[-1] >= loop_gain:
        raise MeasurementError(f"the open-loop gain does not pass through {loop_gain:g}")
    below = np.nonzero(magnitude < loop_gain)[0][0]
    # log-log interpolation of the crossing
    f0, f1 = np.log(frequency[below - 1:below + 1])
    m0, m1 = np.log(magnitude[below - 1:below + 1])
    crossing = math.exp(f0 + (math.log(loop_gain) - m0) * (f1 - f0) / (m1 - m0))
    return a0, crossing * loop_gain


def model_parameters(core, shaper, a0, gbw, discharge, csalo, csahi, shlo, shhi, vin):
    """The .model card's parameters from the fitted block figures."""
    # the model's charge gain 1/(cf + (C_in + cf)/a0) must equal the core's
    cf = (core["cf_eff"] * a0 - INPUT_CAPACITANCE) / (a0 + 1)
    if cf <= 0:
        raise MeasurementError("the fitted charge gain leaves no feedback capacitance")
    ik = 2 * discharge
    # small-signal pair transconductance cf_eff/tau_f is ik/2 * sqrt(2)/vpair
    vpair = ik / 2 * math.sqrt(2) * core["tau_f"] / core["cf_eff"]
    return {"cf": cf, "a0": a0, "gbw": gbw, "vin": vin, "vrest": core["vrest"], "csalo": csalo,
            "csahi": csahi, "ik": ik, "vpair": vpair, "tlag": core["tau_lag"], "tslow": core["tau_slow"],
            "ileak": LEAKAGE, "gain": shaper["gain"], "tdiff": shaper["tdiff"], "tint": shaper["tint"],
            "tshamp": shaper["tshamp"], "shbase": shaper["shbase"], "shlo": shlo, "shhi": shhi}


def upper_limit(time, inp, csaout, rest):
    """CSAOUT's upper limit from the open-loop run's two plateaus, IN 0.2 V and 0.3 V below rest.

    The limit is CSAOUT on the deeper plateau. Both plateaus must agree within
    RAIL_FLAT, or the output has not reached its limit.
    """
    time, inp, csaout = (np.asarray(array, float) for array in (time, inp, csaout))
    if time.ndim != 1 or time.shape != inp.shape or time.shape != csaout.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("the open-loop run needs rising times, one IN and one CSAOUT each")
    if not (np.all(np.isfinite(inp)) and np.all(np.isfinite(csaout))):
        raise MeasurementError("the open-loop run is not finite")
    drive = [rest_value(time, inp, end) for end in RAIL_PLATEAUS]
    level = [rest_value(time, csaout, end) for end in RAIL_PLATEAUS]
    if not drive[1] < drive[0] - 0.05:
        raise MeasurementError("IN does not fall from the first plateau to the second")
    if abs(level[1] - level[0]) > RAIL_FLAT:
        raise MeasurementError(f"CSAOUT moves {abs(level[1] - level[0]) * 1e3:.3g} mV between the plateaus: "
                               "it is not at its limit")
    if level[1] <= rest:
        raise MeasurementError("CSAOUT's upper limit is not above its rest level")
    return level[1]


def model_card(parameters):
    words = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model brisk_fit brisk_channel {words}"


# ---- figures -------------------------------------------------------------------

def agreement_percent(model_peaks, channel_peaks):
    """Largest |model / transistor - 1| in %, charge by charge."""
    model_peaks, channel_peaks = np.asarray(model_peaks, float), np.asarray(channel_peaks, float)
    if model_peaks.shape != channel_peaks.shape or model_peaks.ndim != 1 or len(model_peaks) == 0:
        raise MeasurementError("agreement needs one model peak for each transistor peak")
    if not (np.all(np.isfinite(model_peaks)) and np.all(np.isfinite(channel_peaks))):
        raise MeasurementError("a peak is not finite")
    if np.any(channel_peaks <= 0) or np.any(model_peaks <= 0):
        raise MeasurementError("a peak is not positive")
    return float(np.max(np.abs(model_peaks / channel_peaks - 1)) * 100)


def undershoot_percent(time, shout, start, stop):
    """Deepest fall of SHOUT below its rest level after the peak of a hit at start, in % of the peak.

    The rest level is the mean of the microsecond before start, the peak the
    largest value within 4 us of it, and the undershoot is sought from the peak
    to stop; zero where SHOUT never falls below its rest level.
    """
    time, shout = np.asarray(time, float), np.asarray(shout, float)
    if time.ndim != 1 or time.shape != shout.shape or np.any(np.diff(time) < 0):
        raise MeasurementError("SHOUT needs rising times, one value each")
    if not np.all(np.isfinite(shout)):
        raise MeasurementError("SHOUT is not finite")
    if time[0] > start - 1e-6 or time[-1] < stop or not start + 4e-6 < stop:
        raise MeasurementError("the run does not cover the hit and its undershoot window")
    base = rest_value(time, shout, start)
    rise = np.nonzero((time >= start) & (time <= start + 4e-6))[0]
    top = rise[np.argmax(shout[rise])]
    height = shout[top] - base
    if height <= 0 or base - np.min(shout[rise]) > height:
        raise MeasurementError("SHOUT does not rise after the hit")
    after = (time >= time[top]) & (time <= stop)
    depth = max(base - np.min(shout[after]), 0.0) / height
    if depth > 1:
        raise MeasurementError("SHOUT falls further than it rose: the hit is not a positive pulse")
    return float(depth * 100)


def hit_train(seed=TRAIN_SEED, hits=TRAIN_HITS, rate=TRAIN_RATE, charges_fc=TRAIN_CHARGE_FC, settle=TRAIN_SETTLE):
    """(times, charges) of a Poisson train with uniform charges; the same for the same seed."""
    generator = np.random.default_rng(seed)
    times = settle + np.cumsum(generator.exponential(1 / rate, hits))
    charges = generator.uniform(charges_fc[0], charges_fc[1], hits) * 1e-15
    return times, charges


def pwl_hits(name, node, times, charges):
    """A PWL current source into node: a 10 ns pulse of each charge with 1 ns edges, as the hit
    subcircuit's; pulses that overlap add."""
    times, charges = np.asarray(times, float), np.asarray(charges, float)
    if len(times) == 0 or times.shape != charges.shape or np.any(np.diff(times) < 0) or times[0] <= 0:
        raise MeasurementError("hits need positive rising times, one charge each")
    shape = np.array([0, 1e-9, PULSE, PULSE + 1e-9])
    corners = np.unique(np.round((times[:, None] + shape[None, :]).ravel(), 15))
    current = np.zeros_like(corners)
    for start, charge in zip(times, charges):
        near = np.searchsorted(corners, [start, start + PULSE + 1e-9])
        span = slice(near[0], near[1] + 1)
        current[span] += np.interp(corners[span], start + shape, [0, 1, 1, 0]) * charge / PULSE
    points = ["0 0"] + [f"{moment:.12g} {level:.6g}" for moment, level in zip(corners, current)]
    lines = [f"{name} 0 {node} pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def comparator_state(value, rising, falling):
    """1 while above rising until below falling, 0 otherwise; starts low."""
    value = np.asarray(value, float)
    if not falling < rising:
        raise MeasurementError("the falling trip point must lie below the rising one")
    decided = np.where(value >= rising, 1, np.where(value <= falling, 0, -1))
    decided[0] = max(decided[0], 0)
    last = np.maximum.accumulate(np.where(decided >= 0, np.arange(len(value)), 0))
    return decided[last]


def count_loss_percent(time, shout, hit_times, rising, falling):
    """Hits with no rising comparator edge of their own, in % of hits.

    A hit counts when the comparator rises between it and the next hit; a hit
    that lands while the output is still high from an earlier one is lost.
    """
    time, shout = np.asarray(time, float), np.asarray(shout, float)
    hit_times = np.asarray(hit_times, float)
    if len(time) < 2 or time.shape != shout.shape or np.any(np.diff(time) < 0):
        raise MeasurementError("SHOUT needs rising times, one value each")
    if len(hit_times) == 0 or np.any(np.diff(hit_times) <= 0):
        raise MeasurementError("hit times must rise")
    if hit_times[0] <= time[0] or hit_times[-1] >= time[-1]:
        raise MeasurementError("the run does not cover every hit")
    state = comparator_state(shout, rising, falling)
    edges = np.nonzero((state[:-1] == 0) & (state[1:] == 1))[0] + 1
    edge_times = time[edges]
    owner = np.searchsorted(hit_times, edge_times, side="right") - 1
    counted = np.unique(owner[owner >= 0])
    return float((len(hit_times) - len(counted)) / len(hit_times) * 100)


def all_values(path, name):
    """Every 'name = number' line of a log, in order; each must be a finite number."""
    text = Path(path).read_text(errors="replace")
    words = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{name} in {path} is '{word}', not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} in {path} is not finite")
        values.append(value)
    return values


# ---- runs ----------------------------------------------------------------------

def run_deck(folder, name, text):
    """Run one deck in folder; its log on success, MeasurementError on any failure."""
    return run_ngspice(folder / f"{name}.sp", text)


def bench_text(template, header, netlist, additions="", replacements=None):
    """Template with the corner in front, additions before .control and its tokens replaced."""
    text = deck_text(header, netlist, BENCHES / template)
    if additions:
        text = text.replace("\n.control\n", f"\n{additions}\n\n.control\n", 1)
    for token, value in (replacements or {}).items():
        if token not in text:
            raise MeasurementError(f"{template} lacks {token}")
        text = text.replace(token, value)
    return text


def table(folder, name, vectors):
    """A wrdata file of one or more vectors as (time, vector...) columns."""
    data = read_table(folder / name, 2 * vectors)
    if vectors > 1 and not all(np.array_equal(data[:, 0], data[:, 2 * k]) for k in range(1, vectors)):
        raise MeasurementError(f"{name} holds vectors on different time points")
    return data[:, [0, *range(1, 2 * vectors, 2)]]


def environment(name):
    if not os.environ.get(name):
        raise MeasurementError(f"the environment lacks {name}")
    return os.environ[name]


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise MeasurementError(f"{OSDI} is missing or older than {SOURCE}: run make model")
    began = monotonic()

    # block responses
    run_deck(folder, "model_blocks", bench_text("model_blocks.spice", header, netlist))
    core_time, core_in, core_out = table(folder, "model_core.txt", 2).T
    shaper_time, step_in, step_out = table(folder, "model_shaper.txt", 2).T
    triangle_time, triangle_in, triangle_out = table(folder, "model_comparator.txt", 2).T
    core = fit_core(core_time, core_out, *SMALL_HIT)
    vin = rest_value(core_time, core_in, SMALL_HIT[1])
    discharge = core["cf_eff"] * largest_slope(core_time, core_out, LARGE_HIT[1], HUGE_HIT[1])
    csalo = float(np.min(core_out[core_time >= HUGE_HIT[1]]))
    shaper = fit_shaper(shaper_time, step_in, step_out, STEP_START)
    limits = (shaper_time >= LIMIT_WINDOW[0]) & (shaper_time <= LIMIT_WINDOW[1])
    shlo, shhi = float(np.min(step_out[limits])), float(np.max(step_out[limits]))
    window = (triangle_time >= TRIANGLE[0]) & (triangle_time <= TRIANGLE[1])
    hysteresis_v = hysteresis(triangle_time[window], triangle_in[window], triangle_out[window], vdd / 2)

    # open-loop gain and upper limit at the core's operating point, loaded as in the channel
    offset = core["vrest"] - vin
    run_deck(folder, "model_openloop", bench_text("model_openloop.spice", header, netlist,
                                                  replacements={"csaoffset = 0.5": f"csaoffset = {offset:.9g}"}))
    frequency, magnitude = table(folder, "model_openloop.txt", 1).T
    a0, gbw = open_loop(frequency, magnitude)
    rail_time, rail_in, rail_out = table(folder, "model_rail.txt", 2).T
    csahi = upper_limit(rail_time, rail_in, rail_out, core["vrest"])

    parameters = model_parameters(core, shaper, a0, gbw, discharge, csalo, csahi, shlo, shhi, vin)
    card = model_card(parameters)
    rests = {"{vin_rest}": f"{vin:.9g}", "{vcsa_rest}": f"{core['vrest']:.9g}"}

    # transistor channel and model at five charges; model sweep
    run = run_deck(folder, "model_channel", bench_text("model_channel.spice", header, netlist))
    channel_peaks = all_values(run, "channel_peak")
    sweep_times = SWEEP_START + SWEEP_SPACING * np.arange(len(SWEEP_CHARGES_FC))
    sources = pwl_hits("Ihits_sweep", "INS", sweep_times, np.array(SWEEP_CHARGES_FC) * 1e-15)
    run = run_deck(folder, "model_sweep", bench_text("model_sweep.spice", header, netlist,
                                                     f"{card}\n{sources}", rests))
    model_peaks, sweep_peaks = all_values(run, "model_peak"), all_values(run, "sweep_peak")
    if len(channel_peaks) != 5 or len(model_peaks) != 5 or len(sweep_peaks) != len(SWEEP_CHARGES_FC):
        raise MeasurementError("a peak is missing from the five-charge or sweep runs")
    # a measure whose window misses the run reads 0 without an error
    if any(np.any(np.diff(peaks) <= 0) for peaks in (channel_peaks, model_peaks, sweep_peaks)):
        raise MeasurementError("peaks do not rise with charge")
    agreement = agreement_percent(model_peaks, channel_peaks)
    undershoot_window = (UNDERSHOOT_HIT[1], UNDERSHOOT_HIT[1] + SWEEP_SPACING - 0.2e-6)
    channel_time, channel_shout = table(folder, "model_channel.txt", 1).T
    model_time, model_shout = table(folder, "model_undershoot.txt", 1).T
    undershoot = undershoot_percent(channel_time, channel_shout, *undershoot_window)
    model_undershoot = undershoot_percent(model_time, model_shout, *undershoot_window)
    inl = inl_percent(SWEEP_CHARGES_FC, sweep_peaks, full_scale_charge=10)

    # hit train on the model, comparator in Python
    hit_times, hit_charges = hit_train()
    stop = hit_times[-1] + 20e-6
    rests["{train_stop}"] = f"{stop:.9g}"
    run_deck(folder, "model_train", bench_text("model_train.spice", header, netlist,
                                               f"{card}\n{pwl_hits('Ihits_train', 'IN', hit_times, hit_charges)}",
                                               rests))
    train_time, train_shout = table(folder, "model_train.txt", 1).T
    base = rest_value(train_time, train_shout, hit_times[0])
    rising = base + sweep_peaks[SWEEP_CHARGES_FC.index(2.0)]
    loss = count_loss_percent(train_time, train_shout, hit_times, rising, rising - hysteresis_v)

    for name, value in parameters.items():
        print(f"model_{name} = {value:.6g}")
    print(f"cf_eff_ff = {core['cf_eff'] * 1e15:.6g}")
    print(f"tau_f_us = {core['tau_f'] * 1e6:.6g}")
    print(f"core_fit_pct = {core['core_fit_pct']:.4g}")
    print(f"shaper_fit_pct = {shaper['shaper_fit_pct']:.4g}")
    print(f"discharge_na = {discharge * 1e9:.6g}")
    print(f"hysteresis_mv = {hysteresis_v * 1e3:.6g}")
    print(f"threshold_mv = {(rising - base) * 1e3:.6g}")
    for charge, transistor, model in zip(CHANNEL_CHARGES_FC, channel_peaks, model_peaks):
        print(f"peak_{charge}fc_mv = {transistor * 1e3:.6g}")
        print(f"model_peak_{charge}fc_mv = {model * 1e3:.6g}")
    print(f"train_hits = {len(hit_times)}")
    print(f"run_s = {monotonic() - began:.4g}")
    print(f"undershoot_pct = {undershoot:.6g}")
    print(f"model_undershoot_pct = {model_undershoot:.6g}")
    print(f"agreement_pct = {agreement:.6g}")
    print(f"undershoot_diff_pct = {abs(model_undershoot - undershoot):.6g}")
    print(f"inl_pct = {inl:.6g}")
    print(f"count_loss_pct = {loss:.6g}")


if __name__ == "__main__":
    command_line(main)
