# ------------------------------------------------------------------------------
# test_modes.py  Peaking, gain and supply rejection of the mode table
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from brisk.post_modes import CODES, ELECTRON, main, mean_over, mode, modes, steps_pct
from brisk.spicedata import MeasurementError

BASE = 0.7


def pulse(time, start, height, peaking):
    x = np.clip((time - start) / peaking, 0, None)
    return height * x * np.exp(1 - x)


def shout(small=0.02, large=0.08, peaking=500e-9):
    """1 fC hit at 2 us and 4 fC hit at 10 us of the given heights, sampled every 2 ns."""
    time = np.arange(0, 14e-6, 2e-9)
    return time, BASE + pulse(time, 2e-6, small, peaking) + pulse(time, 10e-6, large, peaking)


def sweep(top=2e-4):
    frequency = np.logspace(3, 8, 101)
    return frequency, top * np.exp(-np.log10(frequency / 1e6) ** 2)


def test_mean_over_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 11)
    assert mean_over(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_mean_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        mean_over(np.linspace(0, 1, 11), np.zeros(11), 0.5, 1.5)


def test_mode_gives_known_peaking_gain_and_rejection():
    peaking, gain, rejection = mode(*shout(peaking=480e-9), *sweep(2e-4))
    assert peaking == pytest.approx(480, abs=0.05)
    assert gain == pytest.approx(20.0, rel=1e-4)
    assert rejection == pytest.approx(2e-4 / (0.02 / (1e-15 / ELECTRON)), rel=1e-3)


def test_rejection_uses_the_small_hit_and_gain_the_large_one():
    # halving the 1 fC hit doubles the rejection and leaves the gain alone
    _, gain, rejection = mode(*shout(small=0.01), *sweep())
    _, gain_ref, rejection_ref = mode(*shout(), *sweep())
    assert rejection == pytest.approx(2 * rejection_ref, rel=1e-3)
    assert gain == pytest.approx(gain_ref, rel=1e-5)


def test_inverted_hit_fails():
    time, wave = shout()
    with pytest.raises(MeasurementError, match="no peak"):
        mode(time, 2 * BASE - wave, *sweep())


def test_falling_sweep_fails():
    frequency, ripple = sweep()
    with pytest.raises(MeasurementError, match="sweep"):
        mode(*shout(), frequency[::-1], ripple)


def test_steps_are_taken_from_each_code_to_the_next():
    found = {code: (400 + 10 * code + code * code, 20, 60) for code in range(CODES)}
    steps = steps_pct(found)
    assert steps[0] == pytest.approx(11 / 496 * 100)
    assert steps[-1] == pytest.approx(39 / 496 * 100)


def write_modes(folder, peaking_of_code):
    frequency, ripple = sweep()
    for code in range(CODES):
        time, wave = shout(peaking=peaking_of_code(code))
        np.savetxt(folder / f"modes_tran_{code}.txt", np.column_stack([time, wave]))
        np.savetxt(folder / f"modes_ac_{code}.txt", np.column_stack([frequency, ripple]))


def test_modes_reads_every_code(tmp_path, capsys):
    write_modes(tmp_path, lambda code: (400 + 20 * code) * 1e-9)
    found = modes(tmp_path)
    assert [round(found[code][0]) for code in range(CODES)] == [400 + 20 * code for code in range(CODES)]
    main(tmp_path)
    printed = capsys.readouterr().out
    assert float(re.search(r"peaking_code15_ns = (\S+)", printed)[1]) == pytest.approx(700, abs=0.05)
    assert float(re.search(r"step_min_pct = (\S+)", printed)[1]) == pytest.approx(20 / 520 * 100, rel=1e-3)


def test_missing_code_fails(tmp_path):
    write_modes(tmp_path, lambda code: 500e-9)
    (tmp_path / "modes_ac_9.txt").unlink()
    with pytest.raises(MeasurementError, match="modes_ac_9"):
        modes(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_modes(tmp_path, lambda code: 500e-9)
    (tmp_path / "modes_tran_3.txt").write_text("0 0.7\n2e-9 0.7 0.1\n" * 60)
    with pytest.raises(MeasurementError):
        modes(tmp_path)
