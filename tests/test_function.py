# ------------------------------------------------------------------------------
# test_function.py  Counting outcomes of a made-up hit train
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.post_function import hits, number, outcomes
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
