# ------------------------------------------------------------------------------
# test_loopgain.py  Double injection on a loop with a known return ratio
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.loopgain import double_injection, phase_margin
from brisk.spicedata import MeasurementError


def probe_runs(gain, output_impedance, load_admittance):
    """Both injection runs on an amplifier -gain*vx with an output impedance, loaded at x."""
    a, b = gain, load_admittance * output_impedance
    vx = -1 / (1 + a + b)
    vy = vx + 1
    v = 1 / (load_admittance + (1 + a) / output_impedance)
    into_y = (1 + a) * v / output_impedance
    return vx, vy, into_y


def test_ideal_amplifier_gives_its_gain():
    vx, vy, into_y = probe_runs(50.0, 1e-9, 1e-3)
    assert double_injection(vx, vy, into_y) == pytest.approx(50.0, rel=1e-5)


def test_loaded_output_divides_the_gain():
    # return ratio: gain * Zload / (Zload + Zout)
    vx, vy, into_y = probe_runs(40.0, 1e3, 1e-3)
    assert double_injection(vx, vy, into_y) == pytest.approx(20.0, rel=1e-9)


def test_two_pole_loop_margin():
    frequency = np.logspace(0, 9, 2000)
    s = 2j * np.pi * frequency
    poles = (2 * np.pi * 1e3, 2 * np.pi * 1e6)
    gain = 1e4 / ((1 + s / poles[0]) * (1 + s / poles[1]))
    vx, vy, into_y = probe_runs(gain, 1e-9, 1e-3)
    crossing, margin = phase_margin(frequency, double_injection(vx, vy, into_y))
    exact = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert crossing == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6)), abs=0.2)
    assert 15 < margin < 25


def test_positive_feedback_at_crossing_reads_negative_margin():
    frequency = np.logspace(0, 9, 2000)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 1e3
    gain = 1e4 / (1 + s / pole) ** 3
    margin = phase_margin(frequency, gain)[1]
    assert margin < 0


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(10, 10.0 + 0j))


def test_unequal_runs_fail():
    with pytest.raises(MeasurementError):
        double_injection([1, 2], [1], [0.5, 0.5])
