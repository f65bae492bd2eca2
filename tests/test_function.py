# ------------------------------------------------------------------------------
# test_function.py  Counting outcomes of a made-up hit train
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.post_function import (baseline_shift, charge, hits, injection_levels, main, number, outcomes, peaking_time,
                                 probe_start, trim_lsb)
from brisk.spicedata import MeasurementError

TRAIN = [(0.8e-15, 80e-6), (3e-15, 100e-6), (4e-15, 120e-6), (10e-15, 140e-6)]
TEST_CHARGE = 2e-15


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
    errors, peaking = outcomes(time, out, shout, done, 1.8, TRAIN, TEST_CHARGE)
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
    assert outcomes(*record(pulses), 1.8, TRAIN, TEST_CHARGE)[0] == expected


def test_unfinished_trim_is_an_error():
    time, out, shout, done = record([100.5e-6, 120.5e-6, 140.5e-6], done_at=1.0)
    assert outcomes(time, out, shout, done, 1.8, TRAIN, TEST_CHARGE)[0] == 1


@pytest.mark.parametrize("test_charge, pulses, expected", [
    (1.64e-15, [100.5e-6, 120.5e-6], 0),                  # 2.2 fC above the trim point fires
    (2.43e-15, [100.5e-6, 120.5e-6], 1),                  # 2.2 fC below the trim point fired
    (1.64e-15, [120.5e-6], 1),                            # 2.2 fC above the trim point missed
    (2.43e-15, [120.5e-6], 0),                            # 2.2 fC below the trim point stays quiet
])
def test_the_corner_test_charge_moves_the_boundary(test_charge, pulses, expected):
    train = [(2.2e-15, 100e-6), (4e-15, 120e-6)]
    assert outcomes(*record(pulses), 1.8, train, test_charge)[0] == expected


@pytest.mark.parametrize("pulses, expected", [
    ([120.5e-6, 140.5e-6], 0),                            # bracket right
    ([100.5e-6, 120.5e-6, 140.5e-6], 1),                  # 0.85 q_tp fired: threshold low
    ([140.5e-6], 1),                                      # 1.15 q_tp missed: threshold high
    ([100.5e-6, 140.5e-6], 2),                            # the bracket swapped
])
def test_bracket_of_the_test_charge(pulses, expected):
    train = [(0.85 * 1.64e-15, 100e-6), (1.15 * 1.64e-15, 120e-6), (4e-15, 140e-6)]
    assert outcomes(*record(pulses), 1.8, train, 1.64e-15)[0] == expected


def test_missing_or_zero_test_charge_fails():
    with pytest.raises(MeasurementError):
        outcomes(*record([100.5e-6, 120.5e-6, 140.5e-6]), 1.8, TRAIN, 0.0)


@pytest.mark.parametrize("log", ["code = 1.6e+01\n", "code = 1.6e+01\nq_tp_fc = nan\n", "q_tp_fc = garbled\n"])
def test_run_without_a_readable_test_charge_fails(tmp_path, log):
    (tmp_path / "run.sp").write_text("* function\nXhit1 IN 0 hit q={0.85*q_tp} t0=150u\n")
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        main(tmp_path)


RUN_DECK = """* function
Xhit1    IN 0 hit q={0.85*q_tp} t0=100u
Xhit2    IN 0 hit q={1.15*q_tp} t0=120u
Xhit3    IN 0 hit q=4f           t0=140u
Xhit4    IN 0 hit q=2.2f         t0=160u
Xprobe   IN 0 hit q={q_probe}    t0=2u
"""


def run_folder(folder, q_tp_fc):
    """A function run's files: a search over five codes, then the train of RUN_DECK with every hit above 1.64 fC fired."""
    time = np.arange(0, 180e-6, 20e-9)
    shout = 0.7 + 0.08 * np.exp(-((time - 140e-6 - 480e-9) / 200e-9) ** 2)
    out = np.zeros_like(time)
    for start in (120.5e-6, 140.5e-6, 160.5e-6):
        out[(time >= start) & (time < start + 300e-9)] = 1.8
    done = np.where(time >= 60e-6, 1.8, 0.0)
    tp = np.zeros_like(time)
    thr = np.zeros_like(time)
    bits = np.zeros((5, len(time)))
    for index, code in enumerate([16, 24, 20, 22, 23]):
        start = 4e-6 + index * 10e-6
        step = time >= start - 2e-6
        thr[step] = 0.728 + (code - 16) * 1.4e-3
        for position in range(5):
            bits[4 - position, step] = 1.8 * ((code >> position) & 1)
        tp[(time >= start) & (time < start + 2e-6)] = 1.8
    np.savetxt(folder / "function.txt", np.column_stack([time, out, shout, done, tp, thr, *bits]))
    probe_time = np.arange(0, 5.5e-6, 20e-9)
    probe_shout = 0.7 + 0.08 * np.exp(-((probe_time - 2e-6 - 610e-9) / 200e-9) ** 2)
    np.savetxt(folder / "function_default.txt", np.column_stack([probe_time, probe_shout]))
    (folder / "run.sp").write_text(RUN_DECK)
    (folder / "run.log").write_text(f"code = 2.3e+01\nq_tp_fc = {q_tp_fc}\n")


@pytest.mark.parametrize("q_tp_fc, errors", [(1.64, 0), (2.43, 1)])
def test_run_is_judged_against_its_own_test_charge(tmp_path, monkeypatch, capsys, q_tp_fc, errors):
    # the 2.2 fC hit fired, right above a 1.64 fC trim point and wrong above 2.43 fC
    run_folder(tmp_path, q_tp_fc)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["errors"]) == errors
    assert float(printed["peaking_ns"]) == pytest.approx(480, abs=1)
    assert float(printed["peaking_default_ns"]) == pytest.approx(610, abs=1)
    assert float(printed["trim_lsb_mv"]) == pytest.approx(1.4, rel=1e-6)


def test_run_without_the_reset_code_record_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, 1.64)
    (tmp_path / "function_default.txt").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasurementError):
        main(tmp_path)


def test_hits_are_read_from_the_deck_in_time_order():
    deck = "xhit2 in 0 hit q=3f t0=100u\nXhit1 IN 0 hit q=0.8f t0=80u\n* xhit9 in 0 hit q=1f t0=1u\n"
    assert hits(deck, {}) == [(pytest.approx(0.8e-15), pytest.approx(80e-6)),
                              (pytest.approx(3e-15), pytest.approx(100e-6))]


def test_charges_that_name_the_test_charge():
    deck = ("Xhit2    IN 0 hit q={1.15*q_tp} t0=170u\n"
            "Xhit1    IN 0 hit q={ 0.85 * q_tp } t0=150u\n"
            "Xhit3    IN 0 hit q={q_tp*2} t0=190u\n"
            "Xhit4    IN 0 hit q={q_tp}   t0=210u\n"
            "Xprobe   IN 0 hit q={q_probe} t0=2u\n")
    assert hits(deck, {"q_tp": 1.64e-15}) == [
        (pytest.approx(0.85 * 1.64e-15), pytest.approx(150e-6)), (pytest.approx(1.15 * 1.64e-15), pytest.approx(170e-6)),
        (pytest.approx(3.28e-15), pytest.approx(190e-6)), (pytest.approx(1.64e-15), pytest.approx(210e-6))]
    assert probe_start(deck) == pytest.approx(2e-6)


@pytest.mark.parametrize("word", ["{0.85*q_tp}", "{q_tp+1f}", "{0.85*q_tp*2}", "{}", "{cinj}"])
def test_unknown_or_garbled_charge_expression_fails(word):
    with pytest.raises(MeasurementError):
        charge(word, {"q_tp_fc": 2.0})


def test_deck_without_hits_or_with_a_bad_number_fails():
    with pytest.raises(MeasurementError):
        hits("v1 a 0 1\n", {})
    with pytest.raises(MeasurementError):
        hits("Xprobe IN 0 hit q={q_probe} t0=2u\n", {})
    with pytest.raises(MeasurementError):
        number("3 fC")


@pytest.mark.parametrize("deck", ["Xhit1 IN 0 hit q=4f t0=20u\n",
                                  "Xprobe IN 0 hit q=0 t0=2u\nXPROBE IN 0 hit q=0 t0=3u\n"])
def test_missing_or_doubled_probe_fails(deck):
    with pytest.raises(MeasurementError):
        probe_start(deck)


def test_peaking_time_from_the_hit_start():
    time = np.arange(0, 6e-6, 5e-9)
    shout = 0.7 + 0.08 * np.exp(-((time - 2e-6 - 520e-9) / 200e-9) ** 2)
    assert peaking_time(time, shout, 2e-6) == pytest.approx(520, abs=1)
    assert peaking_time(time, shout, 1.9e-6) == pytest.approx(620, abs=1)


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
