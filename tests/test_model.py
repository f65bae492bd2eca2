# ------------------------------------------------------------------------------
# test_model.py  Model bench fits, figures and refusals
# ------------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from brisk.model_bench import (BENCHES, INPUT_CAPACITANCE, RAIL_PLATEAUS, agreement_percent, all_values,
                               comparator_state, core_response, count_loss_percent, fit_core, fit_shaper,
                               hit_train, hysteresis, largest_slope, model_parameters, open_loop, pwl_hits,
                               shaper_response, undershoot_percent, upper_limit)
from brisk.spicedata import FAILURES, MeasurementError


# ---- agreement -----------------------------------------------------------------

@pytest.mark.parametrize("model", [[1.0, 1.02, 0.99], [0.99, 1.02, 1.0]])
def test_agreement_takes_the_worst_charge_in_either_order(model):
    assert agreement_percent(model, [1.0, 1.0, 1.0]) == pytest.approx(2.0)


def test_agreement_sees_a_low_model_and_a_halved_one():
    assert agreement_percent([0.97, 1.0], [1.0, 1.0]) == pytest.approx(3.0)
    assert agreement_percent([0.5, 1.0], [1.0, 1.0]) == pytest.approx(50.0)
    # relative to the transistors, not to the model
    assert agreement_percent([1.0], [0.5]) == pytest.approx(100.0)


@pytest.mark.parametrize("model, channel", [([1, 2], [1]), ([], []), ([1, np.nan], [1, 1]), ([1, -1], [1, 1])])
def test_agreement_refuses_bad_peaks(model, channel):
    with pytest.raises(MeasurementError):
        agreement_percent(model, channel)


# ---- undershoot ----------------------------------------------------------------

def shaped(depth, start=10e-6, base=0.7, height=0.1):
    """A peak of height 1 us after start, then a dip of depth times height with a 4 us decay."""
    time = np.arange(0, 40e-6, 5e-9)
    delay = time - start
    shout = base + height * np.exp(-((delay - 1e-6) / 0.2e-6) ** 2)
    later = delay > 2e-6
    shout[later] -= depth * height * (1 - np.exp(-(delay[later] - 2e-6) / 0.3e-6)) * np.exp(-(delay[later] - 2e-6) / 4e-6)
    return time, shout


def test_undershoot_of_a_known_dip():
    time, shout = shaped(0.2)
    expected = 0.2 * (1 - 0.3 / 4.3) * (0.3 / 4.3) ** (0.3 / 4.0) * 100
    assert undershoot_percent(time, shout, 10e-6, 39e-6) == pytest.approx(expected, rel=0.01)
    assert 14 < expected < 17


def test_undershoot_scales_with_the_peak_not_the_baseline():
    deep, shallow = shaped(0.2), shaped(0.1, base=0.3, height=0.2)
    assert undershoot_percent(*deep, 10e-6, 39e-6) == pytest.approx(2 * undershoot_percent(*shallow, 10e-6, 39e-6))


def test_overshoot_reads_no_undershoot():
    time, shout = shaped(-0.2)
    assert undershoot_percent(time, shout, 10e-6, 39e-6) == 0


@pytest.mark.parametrize("start, stop", [(0.5e-6, 30e-6), (10e-6, 45e-6), (10e-6, 12e-6)])
def test_undershoot_window_outside_the_run_fails(start, stop):
    with pytest.raises(MeasurementError):
        undershoot_percent(*shaped(0.2), start, stop)


def test_undershoot_refuses_a_falling_hit_and_garbage():
    time, shout = shaped(0.2)
    with pytest.raises(MeasurementError):
        undershoot_percent(time, 1.4 - shout, 10e-6, 39e-6)
    with pytest.raises(MeasurementError):
        undershoot_percent(time[::-1], shout, 10e-6, 39e-6)
    shout[100] = np.nan
    with pytest.raises(MeasurementError):
        undershoot_percent(time, shout, 10e-6, 39e-6)


# ---- comparator and count loss --------------------------------------------------

def test_comparator_holds_between_its_trip_points():
    state = comparator_state([0, 0.5, 1.1, 0.9, 0.6, 0.4, 0.7, 1.2], rising=1.0, falling=0.5)
    assert state.tolist() == [0, 0, 1, 1, 1, 0, 0, 1]


def pulses(time, starts, height=1.0, width=1e-6):
    value = np.zeros_like(time)
    for start in starts:
        value += height * np.exp(-((time - start - width) / (width / 2)) ** 2)
    return value


def test_separate_pulses_lose_nothing_and_merged_ones_lose_one():
    time = np.linspace(0, 40e-6, 40001)
    apart = pulses(time, [5e-6, 20e-6])
    assert count_loss_percent(time, apart, [5e-6, 20e-6], 0.5, 0.4) == 0
    merged = pulses(time, [5e-6, 5.5e-6])
    assert count_loss_percent(time, merged, [5e-6, 5.5e-6], 0.5, 0.4) == pytest.approx(50)


def test_hysteresis_joins_a_pulse_with_a_shallow_dip():
    time = np.linspace(0, 40e-6, 40001)
    # two pulses whose valley dips below the rising trip but not below the falling one
    value = pulses(time, [5e-6, 7e-6])
    valley = value[(time > 6.6e-6) & (time < 7.4e-6)].min()
    assert count_loss_percent(time, value, [5e-6, 7e-6], valley + 0.05, valley - 0.05) == pytest.approx(50)
    assert count_loss_percent(time, value, [5e-6, 7e-6], valley + 0.05, valley + 0.02) == 0


def test_count_loss_refuses_bad_inputs():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        count_loss_percent(time, time, [20e-6], 0.5, 0.4)          # hit after the run
    with pytest.raises(MeasurementError):
        count_loss_percent(time, time, [5e-6, 2e-6], 0.5, 0.4)     # hits out of order
    with pytest.raises(MeasurementError):
        count_loss_percent(time, time, [5e-6], 0.4, 0.5)           # falling above rising
    with pytest.raises(MeasurementError):
        count_loss_percent(time, time[:-1], [5e-6], 0.5, 0.4)      # lengths differ


def test_hysteresis_of_a_known_triangle():
    time = np.linspace(0, 2, 20001)
    inp = np.where(time < 1, time, 2 - time)
    out = comparator_state(inp, 0.6, 0.45) * 1.8
    assert hysteresis(time, inp, out, 0.9) == pytest.approx(0.15, abs=2e-3)


def test_hysteresis_refuses_a_comparator_that_never_falls():
    time = np.linspace(0, 2, 201)
    with pytest.raises(MeasurementError):
        hysteresis(time, time, np.where(time > 1, 1.8, 0), 0.9)


# ---- block fits -----------------------------------------------------------------

def test_open_loop_of_a_single_pole():
    frequency = np.logspace(1, 9, 161)
    magnitude = 5000 / np.sqrt(1 + (frequency / 20e3) ** 2)
    a0, gbw = open_loop(frequency, magnitude)
    assert a0 == pytest.approx(5000, rel=1e-3)
    assert gbw == pytest.approx(100e6, rel=0.01)


def test_open_loop_refuses_a_sweep_that_never_falls_to_forty():
    with pytest.raises(MeasurementError):
        open_loop([1, 10, 100], [100, 90, 80])


def test_largest_slope_of_a_ramp():
    time = np.linspace(0, 10e-6, 1001)
    value = np.clip((time - 2e-6) * 5e4, 0, 0.2)       # 50 mV/us for 4 us
    assert largest_slope(time, value, 0, 10e-6) == pytest.approx(5e4, rel=0.01)
    assert largest_slope(time, -value, 0, 10e-6) == pytest.approx(0, abs=1)


def test_core_fit_recovers_known_constants():
    time = np.arange(0, 200e-6, 10e-9)
    hit = 5e-6 + 5e-9
    after = np.clip(time - hit, 0, None)
    csaout = 1.0 + np.where(time >= hit, 0.0125 * core_response([5e-6, 0.6e-6, 70e-6], after), 0)
    fit = fit_core(time, csaout, 2e-15, 5e-6)
    assert fit["cf_eff"] == pytest.approx(160e-15, rel=0.01)
    assert fit["tau_f"] == pytest.approx(5e-6, rel=0.02)
    assert fit["tau_lag"] == pytest.approx(0.6e-6, rel=0.05)
    assert fit["tau_slow"] == pytest.approx(70e-6, rel=0.05)
    assert fit["vrest"] == pytest.approx(1.0)


def test_core_fit_refuses_a_rising_output():
    time = np.arange(0, 200e-6, 10e-9)
    with pytest.raises(MeasurementError):
        fit_core(time, 1.0 + np.where(time > 5e-6, 0.01, 0), 2e-15, 5e-6)


def test_shaper_fit_recovers_known_constants():
    time = np.arange(0, 15e-6, 2e-9)
    step = np.where(time >= 5e-6, -0.0134, 0.0)
    shout = 0.7 + shaper_response([8.0, 0.55e-6, 0.45e-6, 30e-9], time, step)
    fit = fit_shaper(time, 1.0 + step, shout, 5e-6)
    assert fit["gain"] * fit["tdiff"] == pytest.approx(8.0 * 0.55e-6, rel=0.02)
    assert sorted([fit["tdiff"], fit["tint"]]) == pytest.approx([0.45e-6, 0.55e-6], rel=0.02)
    assert fit["tshamp"] == pytest.approx(30e-9, rel=0.1)
    assert fit["shbase"] == pytest.approx(0.7)


def test_model_parameters_keep_the_charge_gain():
    core = {"cf_eff": 157e-15, "tau_f": 5e-6, "tau_lag": 0.6e-6, "tau_slow": 70e-6, "vrest": 1.02}
    shaper = {"gain": 8.5, "tdiff": 0.5e-6, "tint": 0.5e-6, "tshamp": 30e-9, "shbase": 0.696}
    card = model_parameters(core, shaper, 5000, 500e6, 7.5e-9, 0.1, 1.8, 0.02, 1.8, 0.5)
    cf = card["cf"]
    assert 1 / (cf + (INPUT_CAPACITANCE + cf) / 5000) == pytest.approx(1 / 157e-15, rel=1e-9)
    assert card["ik"] == pytest.approx(15e-9)
    # pair transconductance (ik/2) sqrt(2) / vpair gives tau_f with cf_eff
    assert 157e-15 / (7.5e-9 * math.sqrt(2) / card["vpair"]) == pytest.approx(5e-6, rel=1e-9)


# ---- stimulus and logs ----------------------------------------------------------

def test_hit_train_is_seeded_and_sized():
    times, charges = hit_train()
    again, _ = hit_train()
    assert np.array_equal(times, again)
    assert len(times) >= 2000
    assert len(times) / (times[-1] - times[0]) == pytest.approx(25e3, rel=0.05)
    assert 2.5e-15 <= charges.min() and charges.max() <= 10e-15


def test_pwl_pulses_carry_their_charge_even_when_they_overlap():
    text = pwl_hits("Ihits", "IN", [1e-6, 1e-6 + 4e-9, 3e-6], [1e-15, 2e-15, 4e-15])
    words = " ".join(line[1:] for line in text.splitlines()[1:]).replace(")", "").split()
    points = np.array(words, float).reshape(-1, 2)
    assert np.all(np.diff(points[:, 0]) > 0)
    assert np.trapezoid(points[:, 1], points[:, 0]) == pytest.approx(7e-15, rel=1e-6)


def test_pwl_refuses_hits_out_of_order():
    with pytest.raises(MeasurementError):
        pwl_hits("Ihits", "IN", [2e-6, 1e-6], [1e-15, 1e-15])


def test_all_values_keeps_order_and_refuses_garbage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("peak = 0.02\nother = 1\npeak = 0.04\n")
    assert all_values(log, "peak") == [0.02, 0.04]
    log.write_text("peak = 0.02\npeak = nan\n")
    with pytest.raises(MeasurementError):
        all_values(log, "peak")
    log.write_text("peak = 0.02\npeak = garbled\n")
    with pytest.raises(MeasurementError):
        all_values(log, "peak")


@pytest.mark.parametrize("line", ["Note: Transient op started", "Error: no such vector in",
                                  "tran simulation(s) aborted", "Error: measure  top  max : out of interval"])
def test_failed_runs_are_recognised(line):
    assert FAILURES.search(f"Circuit: x\n{line}\nNo. of Data Rows : 10\n")


def test_a_clean_log_passes():
    assert not FAILURES.search("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 10\nchannel_peak = 0.02\n")


def rail_run(levels, drive=(0.3, 0.2)):
    """Open-loop run: IN from 0.5 V to drive[0] at 2 us and drive[1] at 8 us, CSAOUT from 1.0 V to levels."""
    time = np.arange(0, 14e-6 + 1e-9, 10e-9)
    inp = np.select([time < 2e-6, time < 8e-6], [0.5, drive[0]], drive[1])
    csaout = np.select([time < 2e-6, time < 8e-6], [1.0, levels[0]], levels[1])
    return time, inp, csaout


def test_upper_limit_is_the_deeper_plateau():
    assert upper_limit(*rail_run((1.7736, 1.7749)), 1.0) == pytest.approx(1.7749, abs=1e-6)


@pytest.mark.parametrize("levels", [(1.75, 1.775), (1.775, 1.75)])
def test_upper_limit_refuses_an_output_still_moving_either_way(levels):
    with pytest.raises(MeasurementError):
        upper_limit(*rail_run(levels), 1.0)


def test_upper_limit_refuses_a_drive_that_rises_or_a_limit_below_rest():
    with pytest.raises(MeasurementError):
        upper_limit(*rail_run((1.77, 1.77), drive=(0.2, 0.3)), 1.0)
    with pytest.raises(MeasurementError):
        upper_limit(*rail_run((0.9, 0.9)), 1.0)


def test_upper_limit_refuses_garbled_runs():
    time, inp, csaout = rail_run((1.77, 1.77))
    with pytest.raises(MeasurementError):
        upper_limit(time, inp, np.where(time > 13e-6, np.nan, csaout), 1.0)
    with pytest.raises(MeasurementError):
        upper_limit(time[:-1], inp, csaout, 1.0)
    short = time < 10e-6
    with pytest.raises(MeasurementError):
        upper_limit(time[short], inp[short], csaout[short], 1.0)


def test_open_loop_deck_steps_end_on_the_plateaus():
    deck = (BENCHES / "model_openloop.spice").read_text()
    words = re.search(r"(?im)^Vdrive\s.*\bpwl\(([^)]*)\)", deck)[1].split()
    points = {float(moment.rstrip("u")) * 1e-6: float(level) for moment, level in zip(words[::2], words[1::2])}
    assert [points.get(round(end, 12)) for end in RAIL_PLATEAUS] == [-0.2, -0.3]
