# ------------------------------------------------------------------------------
# test_startup.py  Settling time after power-up on made-up waveforms
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brisk.post_startup import HIT_TIME, settle_us


def waves(csa_tau, shout_tau, pulses):
    time = np.linspace(0, HIT_TIME + 20e-6, 40001)
    csaout = 1.0 - 0.8 * np.exp(-time / csa_tau)
    shout = 0.7 + 0.3 * np.exp(-time / shout_tau)
    out = np.zeros_like(time)
    for start in pulses:
        out[(time >= start) & (time < start + 1e-6)] = 1.8
    return time, csaout, shout, out


def test_slower_of_the_two_outputs_sets_the_time():
    # CSAOUT within 2 mV once 0.8 exp(-t/tau) < 2e-3: tau ln(400)
    time, csaout, shout, out = waves(200e-6, 50e-6, [HIT_TIME + 0.5e-6])
    assert settle_us(time, csaout, shout, out, 1.8) == pytest.approx(200 * np.log(400), rel=0.01)
    time, csaout, shout, out = waves(50e-6, 200e-6, [HIT_TIME + 0.5e-6])
    # SHOUT within 1 mV once 0.3 exp(-t/tau) < 1e-3: tau ln(300)
    assert settle_us(time, csaout, shout, out, 1.8) == pytest.approx(200 * np.log(300), rel=0.01)


def test_missed_or_doubled_hit_never_settles():
    time, csaout, shout, out = waves(100e-6, 50e-6, [])
    assert math.isinf(settle_us(time, csaout, shout, out, 1.8))
    time, csaout, shout, out = waves(100e-6, 50e-6, [HIT_TIME + 0.5e-6, HIT_TIME + 3e-6])
    assert math.isinf(settle_us(time, csaout, shout, out, 1.8))


def test_stray_count_after_settling_is_a_failure():
    time, csaout, shout, out = waves(100e-6, 50e-6, [3e-3, HIT_TIME + 0.5e-6])
    assert math.isinf(settle_us(time, csaout, shout, out, 1.8))
