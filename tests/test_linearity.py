# ------------------------------------------------------------------------------
# test_linearity.py  INL on lines with known bends
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.linearity import inl_percent
from brisk.spicedata import MeasurementError

CHARGES = np.array([1, 2, 4, 7, 10], float)


def test_straight_line_has_no_inl():
    assert inl_percent(CHARGES, 0.02 * CHARGES + 0.001, 10) == pytest.approx(0, abs=1e-9)


def test_one_point_off_by_a_known_amount():
    peaks = 0.02 * CHARGES
    peaks[2] += 0.002
    # least squares through the five points, worked by hand with numpy's lstsq
    design = np.vstack([CHARGES, np.ones(5)]).T
    slope, offset = np.linalg.lstsq(design, peaks, rcond=None)[0]
    expected = np.max(np.abs(peaks - design @ [slope, offset])) / (10 * slope + offset) * 100
    assert inl_percent(CHARGES, peaks, 10) == pytest.approx(expected, rel=1e-9)
    assert 0.5 < expected < 1.0


def test_full_scale_is_the_line_at_ten_not_the_largest_charge_given():
    peaks = 0.02 * CHARGES
    peaks[0] += 0.0004
    small = inl_percent(CHARGES, peaks, 10)
    assert inl_percent(CHARGES, peaks, 5) == pytest.approx(small * 2, rel=0.02)


@pytest.mark.parametrize("charges, peaks", [([1, 2], [1, 2]), ([1, 2, 3], [1, 2]), ([1, 2, 3], [1, np.nan, 3])])
def test_bad_inputs_fail(charges, peaks):
    with pytest.raises(MeasurementError):
        inl_percent(charges, peaks, 10)
