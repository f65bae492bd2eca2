# ------------------------------------------------------------------------------
# test_function.py  Counting outcomes of a made-up hit train
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.post_function import baseline_shift, hits, injection_levels, number, outcomes, trim_lsb
from brisk.spicedata import MeasurementError

TRAIN = [(0.8e-15, 80e-6), (3e-15, 100e-6), (4e-15, 120e-6), (10e-15, 140e-6)]


def record(pulses, done_at=60e-6, peak_delay=480e-9):
    time = np.arange(0, 160e-6, 5e-9)
    out = np.zeros_like(time)
    for start in pulses:
        out[(time >= start) & (time < start + 300e-9)] = 1.8
    done = np.where(time >= done_at, 1.8, 0.0)
    shout = 0.7 + 0.08 * np.exp(-((time - 120e-6 - peak_delay) / 200e-9) ** 2)
    return time, out, shout, done


def test_clean_train_has_no_error_and_its_peaking():
    time, out, shout, done = record([100.5e-6, 120.5e-6, 140.5e-6])
    errors, peaking = outcomes(time, out, shout, done, 1.8, TRAIN)
    assert errors == 0
    assert peaking == pytest.approx(480, abs=1)


@pytest.mark.parametrize("pulses, expected", [
    ([80.5e-6, 100.5e-6, 120.5e-6, 140.5e-6], 1),          # the 0.8 fC hit fired
    ([120.5e-6, 140.5e-6], 1),                            # the 3 fC hit was missed
    ([100.5e-6, 101.5e-6, 120.5e-6, 140.5e-6], 1),        # doubled pulse
    ([70e-6, 100.5e-6, 120.5e-6, 140.5e-6], 1),           # stray pulse after the trim
    ([100.5e-6, 120.5e-6, 140.5e-6, 155e-6], 1),          # stray pulse in no window
])
def test_each_wrong_outcome_counts_once(pulses, expected):
    assert outcomes(*record(pulses), 1.8, TRAIN)[0] == expected


def test_unfinished_trim_is_an_error():
    time, out, shout, done = record([100.5e-6, 120.5e-6, 140.5e-6], done_at=1.0)
    assert outcomes(time, out, shout, done, 1.8, TRAIN)[0] == 1


def test_hits_are_read_from_the_deck_in_time_order():
    deck = "xhit2 in 0 hit q=3f t0=100u\nXhit1 IN 0 hit q=0.8f t0=80u\n* xhit9 in 0 hit q=1f t0=1u\n"
    assert hits(deck) == [(pytest.approx(0.8e-15), pytest.approx(80e-6)), (pytest.approx(3e-15), pytest.approx(100e-6))]


def test_deck_without_hits_or_with_a_bad_number_fails():
    with pytest.raises(MeasurementError):
        hits("v1 a 0 1\n")
    with pytest.raises(MeasurementError):
        number("3 fC")


# ---- baselines of the test pulses ------------------------------------------------

def trim_record(baselines, codes, lsb=1.4e-3, period=10e-6):
    """SHOUT, THR, TP and trim pins over a search whose test pulses sit on the given baselines."""
    time = np.arange(0, period * (len(codes) + 1), 5e-9)
    shout = np.full_like(time, baselines[0])
    thr = np.zeros_like(time)
    tp = np.zeros_like(time)
    bits = np.zeros((5, len(time)))
    for index, (base, code) in enumerate(zip(baselines, codes)):
        start = 2e-6 + index * period
        step = (time >= start - 2e-6) & (time < start + period - 2e-6)
        shout[step] = base
        thr[step] = 0.728 + (code - 16) * lsb
        for position in range(5):
            bits[4 - position, step] = 1.8 * ((code >> position) & 1)
        tp[(time >= start) & (time < start + 2e-6)] = 1.8
        shout[(time >= start) & (time < start + 1e-6)] += 0.04
    return time, shout, thr, tp, bits


def test_levels_before_each_test_pulse():
    codes = [16, 24, 20, 22, 23]
    time, shout, thr, tp, bits = trim_record([0.6958, 0.6969, 0.6968, 0.6967, 0.6966], codes)
    found, baselines, thresholds = injection_levels(time, shout, thr, tp, bits, 1.8)
    assert found.tolist() == codes
    assert baselines == pytest.approx([0.6958, 0.6969, 0.6968, 0.6967, 0.6966], abs=1e-7)
    assert trim_lsb(found, thresholds) == pytest.approx(1.4e-3, rel=1e-6)
    assert baseline_shift(baselines) == pytest.approx(1.1e-3, rel=1e-4)


@pytest.mark.parametrize("baselines", [[0.700, 0.701, 0.6995], [0.700, 0.6995, 0.701]])
def test_largest_shift_either_way_in_either_order(baselines):
    assert baseline_shift(baselines) == pytest.approx(1e-3, rel=1e-6)


def test_lsb_is_the_slope_not_a_level():
    assert trim_lsb([16, 8, 12], [0.7280, 0.7168, 0.7224]) == pytest.approx(1.4e-3, rel=1e-6)
    assert trim_lsb([8, 16], [0.7168, 0.7392]) == pytest.approx(2.8e-3, rel=1e-6)


def test_falling_or_flat_dac_and_too_few_pulses_fail():
    with pytest.raises(MeasurementError):
        trim_lsb([16, 24], [0.728, 0.7168])
    with pytest.raises(MeasurementError):
        trim_lsb([16, 16], [0.728, 0.729])
    with pytest.raises(MeasurementError):
        baseline_shift([0.7])
    time, shout, thr, tp, bits = trim_record([0.7], [16])
    with pytest.raises(MeasurementError):
        injection_levels(time, shout, thr, tp, bits, 1.8)
