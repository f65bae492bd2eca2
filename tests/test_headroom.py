# ------------------------------------------------------------------------------
# test_headroom.py  Which core devices the headroom run judges
# ------------------------------------------------------------------------------
import pytest

from brisk.headroom import devices
from brisk.spicedata import MeasurementError

NETLIST = """
.subckt core IN OUT VDD VSS
Xamp IN OUT VDD VSS amp
XMcap VSS OUT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10
.ends
.subckt amp IN OUT VDD VSS
XM1 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20
XM1b mid IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20
XM2 OUT bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XRfilt bias VSS fil VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
.ends
"""


def test_stack_top_and_plain_devices_are_judged():
    assert devices(NETLIST) == [("xdut.xcore.xamp.xm1", "sky130_fd_pr__nfet_01v8_lvt"),
                                ("xdut.xcore.xamp.xm2", "sky130_fd_pr__pfet_01v8_lvt")]


def test_missing_cell_or_no_device_fails():
    with pytest.raises(MeasurementError):
        devices(NETLIST, cell="shaper")
    with pytest.raises(MeasurementError):
        devices(".subckt core A B\nR1 A B 1k\n.ends\n")
