# ------------------------------------------------------------------------------
# test_post_stability.py  Margins from written probe runs, by loop name
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from brisk.post_stability import main
from brisk.spicedata import MeasurementError


def write_loop(folder, name, gain):
    """Probe runs of an amplifier -gain*vx with a small output impedance, as the bench writes them."""
    frequency = np.logspace(0, 9, 400)
    a = gain(2j * np.pi * frequency)
    output_impedance, load_admittance = 1e-6, 1e-3
    vx = -1 / (1 + a + load_admittance * output_impedance)
    vy = vx + 1
    into_y = (1 + a) / (load_admittance * output_impedance + 1 + a)
    voltage = np.column_stack([frequency, vx.real, vx.imag, vy.real, vy.imag])
    current = np.column_stack([frequency, -into_y.real, -into_y.imag])
    np.savetxt(folder / f"{name}_voltage.txt", voltage)
    np.savetxt(folder / f"{name}_current.txt", current)


def one_pole(s):
    return 1e3 / (1 + s / (2 * np.pi * 1e3))


def two_pole(s):
    return 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e6)))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.strip().splitlines()}


def test_one_loop_alone(tmp_path, capsys):
    write_loop(tmp_path, "csa", one_pole)
    main(tmp_path, ("csa",))
    printed = figures(capsys.readouterr().out)
    assert printed["pm_csa_deg"] == pytest.approx(90, abs=0.5)
    assert printed["csa_crossover_mhz"] == pytest.approx(1.0, rel=0.01)
    assert printed["pm_deg"] == printed["pm_csa_deg"]
    assert "pm_shaper_deg" not in printed


@pytest.mark.parametrize("order", [("csa", "shaper"), ("shaper", "csa")])
def test_least_bonded_margin_either_order(tmp_path, capsys, order):
    write_loop(tmp_path, "csa", one_pole)
    write_loop(tmp_path, "shaper", two_pole)
    main(tmp_path, order)
    printed = figures(capsys.readouterr().out)
    assert printed["pm_shaper_deg"] < 25
    assert printed["pm_deg"] == printed["pm_shaper_deg"]


def test_unbonded_loop_is_not_in_the_bonded_margin(tmp_path, capsys):
    write_loop(tmp_path, "csa", one_pole)
    write_loop(tmp_path, "unbonded", two_pole)
    main(tmp_path, ("csa", "unbonded"))
    printed = figures(capsys.readouterr().out)
    assert printed["pm_deg"] == printed["pm_csa_deg"]


def test_missing_loop_fails(tmp_path):
    write_loop(tmp_path, "csa", one_pole)
    with pytest.raises(MeasurementError):
        main(tmp_path, ("csa", "shaper"))


def test_no_loop_named_fails(tmp_path):
    with pytest.raises(MeasurementError):
        main(tmp_path, ())
