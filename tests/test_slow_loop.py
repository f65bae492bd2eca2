# ------------------------------------------------------------------------------
# test_slow_loop.py  Breaking M4's gate in schematic and flat netlists
# ------------------------------------------------------------------------------
import pytest

from brisk.slow_loop_bench import GATE_NET, break_sink_gate, instance_path
from brisk.spicedata import MeasurementError

LVT = "sky130_fd_pr__nfet_01v8_lvt"
SIZE = "w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def sink(gate, names, nets):
    """Six stacked lvt devices from IN to VSS, gates on gate."""
    chain = [*nets, "VSS"]
    return "\n".join(f"{name} {chain[k]} {gate} {chain[k + 1]} VSS {LVT} {SIZE}" for k, name in enumerate(names))


SCHEMATIC = f"""* cells
.subckt krummenacher IN FB VREFK IKRUM NBIAS VDD VSS
XKSa INTEG IKRUM ks1 VSS {LVT} {SIZE}
XCI VSS INTEG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=5
{sink("INTEG", [f"XM4{letter}" for letter in "abcdef"], ["IN", "m4_1", "m4_2", "m4_3", "m4_4", "m4_5"])}
.ends krummenacher

.subckt core IN CSAOUT FB VREFK IKRUM IBCSA VDD VSS
Xcsa IN CSAOUT IBCSA VDD VSS csa
Xkrum IN FB VREFK IKRUM IBCSA VDD VSS krummenacher
.ends core
"""

# extracted style: flat, renumbered, '+' continuations, nets named after the schematic's
FLAT = """.subckt core IN CSAOUT FB VREFK IKRUM IBCSA VDD VSS
X17 IN xkrum_INTEG xkrum_m4_1 VSS sky130_fd_pr__nfet_01v8_lvt
+ w=0.42 l=20
X3 xkrum_m4_1 xkrum_INTEG xkrum_m4_2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X40 xkrum_m4_2 xkrum_INTEG xkrum_m4_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X9 xkrum_m4_3 xkrum_INTEG xkrum_m4_4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X11 xkrum_m4_4 xkrum_INTEG xkrum_m4_5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X2 xkrum_m4_5 xkrum_INTEG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X5 xkrum_INTEG IKRUM xkrum_ks1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20
X6 VSS xkrum_INTEG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20
.ends
"""

TOP = """.subckt channel IN VDD VSS
Xcore IN CSAOUT CSAOUT VREFK IKRUM IBCSA VDD VSS core
.ends channel
Xdut IN VDD 0 channel
.control
meas tran x find v(a) at=1u
.endc
"""


def gates(text, net):
    return [line.split()[0] for line in text.splitlines() if line.split()[2:3] == [net] and LVT in line]


def test_schematic_sink_is_broken_inside_its_cell():
    broken, owner, integ = break_sink_gate(SCHEMATIC)
    assert (owner, integ) == ("krummenacher", "INTEG")
    assert gates(broken, GATE_NET) == [f"XM4{letter}" for letter in "abcdef"]
    # the half-tail sink and the integrator keep INTEG
    assert "XKSa INTEG" in broken and "XCI VSS INTEG" in broken
    block = broken.split(".subckt core")[0]
    assert "Vslow_loop INTEG slow_loop_gate dc 0 ac {slow_v}" in block
    assert "Islow_loop 0 slow_loop_gate dc 0 ac {slow_i}" in block


def test_flat_extracted_sink_is_found_by_its_net():
    broken, owner, integ = break_sink_gate(FLAT)
    assert (owner, integ) == ("core", "xkrum_INTEG")
    assert sorted(gates(broken, GATE_NET)) == sorted(["X17", "X3", "X40", "X9", "X11", "X2"])
    assert "X5 xkrum_INTEG" in broken
    assert "Vslow_loop xkrum_INTEG slow_loop_gate" in broken


@pytest.mark.parametrize("text", [
    SCHEMATIC.replace("XM4f m4_5 INTEG", "XM4f m4_5 OTHER"),                  # five devices
    SCHEMATIC.replace("XKSa INTEG IKRUM", "XKSa IN INTEG"),                   # seven devices
    SCHEMATIC.replace(f"XM4c m4_2 INTEG m4_3 VSS {LVT}", "XM4c m4_2 INTEG m4_3 VSS sky130_fd_pr__nfet_01v8"),
    "",
])
def test_anything_but_six_sink_devices_fails(text):
    with pytest.raises(MeasurementError):
        break_sink_gate(text)


def test_unclosed_subcircuit_fails():
    with pytest.raises(MeasurementError):
        break_sink_gate(SCHEMATIC.replace(".ends krummenacher", ""))


def test_instance_paths_from_the_top():
    assert instance_path(SCHEMATIC + TOP, "krummenacher") == "xdut.xcore.xkrum"
    assert instance_path(FLAT + TOP, "core") == "xdut.xcore"


def test_cell_used_twice_or_never_fails():
    with pytest.raises(MeasurementError):
        instance_path(SCHEMATIC + TOP + "Xdut2 IN VDD 0 channel\n", "krummenacher")
    with pytest.raises(MeasurementError):
        instance_path(SCHEMATIC, "krummenacher")
