# ------------------------------------------------------------------------------
# test_waves.py  Edges, peaks and settling on known signals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.spicedata import MeasurementError
from brisk.waves import peak, rising_edges, settle_time


def crrc(time, start, tau):
    shifted = np.clip(time - start, 0, None)
    return shifted / tau * np.exp(1 - shifted / tau)


def test_crrc_peaks_at_tau_with_unit_height():
    time = np.linspace(0, 5e-6, 2001)
    when, height = peak(time, crrc(time, 1e-6, 500e-9), 1e-6, 4e-6)
    assert when - 1e-6 == pytest.approx(500e-9, abs=2e-9)
    assert height == pytest.approx(1.0, abs=1e-4)


def test_peak_refines_between_samples():
    time = np.linspace(0, 1, 11)
    value = -(time - 0.43) ** 2
    assert peak(time, value, 0, 1)[0] == pytest.approx(0.43, abs=1e-9)


def test_rising_edges_only_rising_and_interpolated():
    time = np.array([0, 1, 2, 3, 4, 5], float)
    value = np.array([0, 1, 0, 0, 2, 2], float)
    edges = rising_edges(time, value, 0.5)
    assert edges == pytest.approx([0.5, 3.25])


def test_falling_edge_is_not_counted():
    time = np.array([0, 1, 2], float)
    assert len(rising_edges(time, np.array([1, 0, 0], float), 0.5)) == 0


def test_settle_time_of_a_decay():
    time = np.linspace(0, 10e-3, 10001)
    value = 1.0 - 0.5 * np.exp(-time / 1e-3)
    # |value - 1| < 1 mV once exp(-t/tau) < 2e-3: t = tau * ln(500)
    assert settle_time(time, value, 1.0, 1e-3) == pytest.approx(1e-3 * np.log(500), rel=2e-3)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        settle_time(time, time, 0.0, 0.01)


@pytest.mark.parametrize("time, value", [([0, 1], [0]), ([1, 0], [0, 0]), ([0], [0])])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasurementError):
        rising_edges(time, value, 0.5)
