# ------------------------------------------------------------------------------
# test_noise.py  Summing ngspice's noise listing by device
# ------------------------------------------------------------------------------

import pytest

from brisk.post_noise import contributions, main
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

def test_main_scales_to_electrons(tmp_path, capsys):
    (tmp_path / "run.log").write_text("enc_e = 500\n" + LISTING)
    main(tmp_path)
    first = capsys.readouterr().out.splitlines()[0]
    # 5 mV of 5 mV total is all of the 500 e-
    assert first.endswith("m.xdut.xcore.xkrum.xm4 500 e-")

def test_listing_without_contributions_fails(tmp_path):
    with pytest.raises(MeasurementError):
        contributions("onoise_total = 1e-3\n")
    (tmp_path / "run.log").write_text(LISTING)
    with pytest.raises(MeasurementError):
        main(tmp_path)
