# ------------------------------------------------------------------------------
# test_noise.py  Summing ngspice's noise listing by device
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from brisk.post_noise import band_power, contributions, main, settled_band
from brisk.spicedata import MeasurementError

LISTING = """onoise_total = 5.0e-03
onoise_total.m.xdut.xcore.xkrum.xm4a.msky130_fd_pr__nfet_01v8_lvt = 3.0e-03
onoise_total.m.xdut.xcore.xkrum.xm4a.msky130_fd_pr__nfet_01v8_lvt.id = 2.9e-03
onoise_total.m.xdut.xcore.xkrum.xm4a.msky130_fd_pr__nfet_01v8_lvt.1overf = 1.0e-04
onoise_total.m.xdut.xcore.xkrum.xm4b.msky130_fd_pr__nfet_01v8_lvt = 4.0e-03
onoise_total.m.xdut.xcore.xcsa.xin.msky130_fd_pr__nfet_01v8_lvt = 1.0e-03
onoise_total.m.xdut.xcore.xcsa.xic.msky130_fd_pr__nfet_01v8_lvt = 2.0e-04
onoise_total_r.xdut.xshaper.xr1a.rbody = 6.0e-04
onoise_total_r.xdut.xshaper.xr1a.rbody_thermal = 6.0e-04
onoise_total_rvref = 1.0e-05
"""

def test_stack_pieces_add_in_power_and_parts_are_not_counted_twice():
    found = contributions(LISTING)
    assert found["m.xdut.xcore.xkrum.xm4"] == pytest.approx(5.0e-03)
    assert found["m.xdut.xcore.xcsa.xin"] == pytest.approx(1.0e-03)
    assert found["m.xdut.xcore.xcsa.xic"] == pytest.approx(2.0e-04)
    assert found["r.xdut.xshaper.xr1a"] == pytest.approx(6.0e-04)

def write_run(folder, floor=1e-8, corner=2e8):
    """A run folder whose spectra are a white floor rolling off as one pole at corner."""
    frequency = np.logspace(1, 10, 181)
    density = floor / np.sqrt(1 + (frequency / corner) ** 2)
    for name in ("noise20.txt", "noise0.txt"):
        np.savetxt(folder / name, np.column_stack([frequency, density]))
    (folder / "run.log").write_text("signal_v_per_e = 1e-6\nsignal0_v_per_e = 2e-6\n" + LISTING)
    return frequency, density


def test_white_and_flicker_bands_have_their_known_power():
    frequency = np.logspace(1, 10, 181)
    assert band_power(frequency, np.full_like(frequency, 1e-8), 1e6) == pytest.approx(1e-16 * (1e6 - 10), rel=1e-9)
    flicker = 1e-6 / np.sqrt(frequency)
    assert band_power(frequency, flicker, 1e5) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)
    # a limit between points is cut inside its segment
    assert band_power(frequency, np.full_like(frequency, 1e-8), 3e6) == pytest.approx(1e-16 * (3e6 - 10), rel=1e-9)


def test_a_floor_is_integrated_past_its_roll_off():
    frequency = np.logspace(1, 10, 181)
    density = 1e-8 / np.sqrt(1 + (frequency / 2e8) ** 2)
    limit, volts, move = settled_band(frequency, density)
    # one pole: floor^2 times corner times atan(top / corner)
    assert limit == pytest.approx(1e10)
    assert volts ** 2 == pytest.approx(1e-16 * 2e8 * math.atan(50), rel=1e-3)
    assert 0 < move < 1


def test_a_floor_still_rising_at_the_top_fails():
    frequency = np.logspace(1, 10, 181)
    with pytest.raises(MeasurementError):
        settled_band(frequency, np.full_like(frequency, 1e-8))


def test_main_scales_each_leakage_by_its_own_gain(tmp_path, capsys):
    write_run(tmp_path)
    main(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    whole = math.sqrt(1e-16 * 2e8 * math.atan(50))
    # 20 nA with 1 uV per electron, 0 nA with 2 uV: unequal, so a swap shows
    assert float(figures["enc_e"]) == pytest.approx(whole / 1e-6, rel=1e-3)
    assert float(figures["enc0_e"]) == pytest.approx(whole / 2e-6, rel=1e-3)
    assert float(figures["band_e_hz"]) == pytest.approx(1e10)
    # 5 mV of contribution over 1 uV per electron
    assert lines[6].endswith("m.xdut.xcore.xkrum.xm4 5000 e-")


DAMAGES = {
    "no spectrum at 0 nA": lambda folder: (folder / "noise0.txt").unlink(),
    "a spectrum with nan": lambda folder: (folder / "noise20.txt").write_text("10 1e-8\n100 nan\n"),
    "no gain in the log": lambda folder: (folder / "run.log").write_text(LISTING),
    "no contributions": lambda folder: (folder / "run.log").write_text(
        "signal_v_per_e = 1e-6\nsignal0_v_per_e = 2e-6\nonoise_total = 1e-3\n"),
}


@pytest.mark.parametrize("damage", DAMAGES.values(), ids=DAMAGES.keys())
def test_a_damaged_run_fails(tmp_path, damage):
    write_run(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasurementError):
        main(tmp_path)


def test_garbled_spectra_and_listings_fail():
    frequency = np.logspace(1, 10, 181)
    with pytest.raises(MeasurementError):
        band_power(frequency[::-1], np.full_like(frequency, 1e-8), 1e6)
    with pytest.raises(MeasurementError):
        band_power(frequency, np.full_like(frequency, 1e-8), 2e10)
    with pytest.raises(MeasurementError):
        contributions("onoise_total = 1e-3\n")
