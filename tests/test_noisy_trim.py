# ------------------------------------------------------------------------------
# test_noisy_trim.py  The seeded noise source has the density asked for
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from brisk.noisy_trim import CHARGE, density, noise_source


def test_density_gives_the_enc_back_through_an_ideal_crrc():
    level = density(enc=500, peaking=500e-9)
    enc = math.sqrt(level * 500e-9 * math.e ** 2 / 8) / CHARGE
    assert enc == pytest.approx(500, rel=1e-9)
    assert density(enc=1000, peaking=500e-9) == pytest.approx(4 * level)


def test_samples_are_seeded_and_of_the_right_size():
    text = noise_source(3, 20e-6, step=10e-9, level=1e-26)
    assert text == noise_source(3, 20e-6, step=10e-9, level=1e-26)
    assert text != noise_source(4, 20e-6, step=10e-9, level=1e-26)
    body = text.removeprefix("Inoise 0 IN pwl(").removesuffix(")").replace("\n+", " ")
    numbers = [float(word) for word in body.split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.allclose(np.diff(times), 10e-9)
    assert values.std() == pytest.approx(math.sqrt(1e-26 / (2 * 10e-9)), rel=0.05)
    assert text.startswith("Inoise 0 IN pwl(0 ") and text.endswith(")")
