# ------------------------------------------------------------------------------
# test_peaking_code.py  Code search and its replay from the trial files
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.peaking_code import bisection, judged, nearest, temperatures, trials
from brisk.spicedata import MeasurementError

START = 0.5e-6


def linear(first, step):
    return {code: first + step * code for code in range(16)}


def write_trial(folder, code, peaking_ns):
    """A CR-RC pulse whose peak lies peaking_ns after START, sampled every ns to 3.5 us."""
    time = np.arange(0, 3.5e-6, 1e-9)
    x = np.clip((time - START) / (peaking_ns * 1e-9), 0, None)
    shout = 0.7 + 0.08 * x * np.exp(1 - x)
    np.savetxt(folder / f"peaking_code_{code}.txt", np.column_stack([time, shout]), fmt="%.15e")


def run(folder, peaking_ns, order, deck_ns=None):
    """Trial files and log lines for the codes in order; the log may claim other times."""
    deck_ns = deck_ns or peaking_ns
    for code in order:
        write_trial(folder, code, peaking_ns[code])
    return "\n".join(f"trial {code} {deck_ns[code] * 1e-9:.6e}" for code in order) + "\n"


# ---- search ----------------------------------------------------------------------

def test_bisection_tries_halves_and_stops_at_first_code_reaching_target():
    assert bisection(linear(450, 15)) == ([8, 4, 2, 3], 4)


def test_nearest_takes_lower_code_when_it_is_nearer():
    peaking = linear(450, 15)
    assert nearest(peaking) == (3, 495)


def test_nearest_takes_upper_code_when_it_is_nearer():
    peaking = linear(450, 15)
    peaking[3], peaking[4] = 488, 505
    assert nearest(peaking) == (4, 505)


def test_nearest_takes_lower_code_on_a_tie():
    peaking = linear(450, 15)
    peaking[3], peaking[4] = 490, 510
    assert nearest(peaking)[0] == 3


def test_search_ends_at_the_last_code_when_none_reaches_target():
    assert bisection(linear(300, 10)) == ([8, 12, 14, 15], 16)
    assert nearest(linear(300, 10)) == (15, 450)


def test_search_ends_at_code_zero_when_every_code_is_above_target():
    assert nearest(linear(520, 20)) == (0, 520)


def test_peaking_falling_with_code_fails():
    falling = {code: 700 - 15 * code for code in range(16)}
    with pytest.raises(MeasurementError, match="does not rise"):
        nearest(falling)


# ---- log and files ---------------------------------------------------------------

def test_every_analysis_at_27_c_passes():
    assert temperatures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * 3) == [27.0] * 3


@pytest.mark.parametrize("text", ["", "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 70.000000\n"])
def test_missing_or_other_temperature_fails(text):
    with pytest.raises(MeasurementError):
        temperatures(text)


def test_trials_keep_the_deck_order():
    assert trials("x\ntrial 8 5.4e-07\ntrial 4 4.6e-07\n") == [(8, 540.0), (4, 460.0)]


@pytest.mark.parametrize("text", ["", "trial 8\n", "trial 8 5.4e-07x\n", "trial eight 5.4e-07\n"])
def test_missing_or_garbled_trials_fail(text):
    with pytest.raises(MeasurementError):
        trials(text)


def test_judged_measures_each_file(tmp_path):
    peaking = linear(430, 20)
    log = run(tmp_path, peaking, [8, 4, 2, 3])
    measured = judged(tmp_path, log, START, 4)
    assert measured.keys() == {8, 4, 2, 3}
    for code, value in measured.items():
        assert value == pytest.approx(peaking[code], abs=0.005)
    assert nearest(measured)[0] == 3


def test_deck_and_file_disagreeing_fails(tmp_path):
    peaking = linear(430, 20)
    claimed = {**peaking, 2: peaking[2] + 1}
    with pytest.raises(MeasurementError, match="code 2"):
        judged(tmp_path, run(tmp_path, peaking, [8, 4, 2, 3], claimed), START, 4)


def test_deck_path_other_than_the_files_give_fails(tmp_path):
    peaking = linear(430, 20)
    with pytest.raises(MeasurementError, match="the files give"):
        judged(tmp_path, run(tmp_path, peaking, [8, 4, 3, 2]), START, 4)


def test_deck_stopping_elsewhere_fails(tmp_path):
    peaking = linear(430, 20)
    with pytest.raises(MeasurementError, match="stopped at 3"):
        judged(tmp_path, run(tmp_path, peaking, [8, 4, 2, 3]), START, 3)


def test_deck_skipping_a_code_the_search_needs_fails(tmp_path):
    peaking = linear(430, 20)
    with pytest.raises(MeasurementError, match="needs code 3"):
        judged(tmp_path, run(tmp_path, peaking, [8, 4, 2]), START, 3)


def test_missing_trial_file_fails(tmp_path):
    peaking = linear(430, 20)
    log = run(tmp_path, peaking, [8, 4, 2, 3])
    (tmp_path / "peaking_code_2.txt").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        judged(tmp_path, log, START, 4)


def test_garbled_trial_file_fails(tmp_path):
    peaking = linear(430, 20)
    log = run(tmp_path, peaking, [8, 4, 2, 3])
    (tmp_path / "peaking_code_4.txt").write_text("0 0.7\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        judged(tmp_path, log, START, 4)
