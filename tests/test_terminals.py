import pytest

from elkvco import terminals
from elkvco.measure import MeasureError

CELLS = """
.subckt inverter a y vdd vss
XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM2 y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
.ends
.subckt pair in out vdd vss
x1 in middle vdd vss inverter
x2 middle out vdd vss
+ inverter
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
C1 out vss 2f
.ends
"""


def test_devices_take_the_nets_of_their_instance():
    found = dict(terminals.devices(terminals.read_subckts([CELLS]), "pair", ["a", "b", "vdd", "0"], "xtop"))
    assert found["xtop.x1.xm1"] == ["xtop.middle", "a", "vdd", "vdd"]
    assert found["xtop.x2.xm2"] == ["b", "xtop.middle", "0", "0"]
    assert found["xtop.xc1"] == ["b", "0"]
    assert len(found) == 5


def test_each_pair_once():
    found = terminals.devices(terminals.read_subckts([CELLS]), "pair", ["a", "b", "vdd", "0"], "xtop")
    listed = list(terminals.pairs(found))
    assert len(listed) == len(set(listed))
    assert ("a", "xtop.middle") in listed and ("0", "b") in listed
    nets, lines = terminals.control_lines(found, start_ns=2.0)
    assert "0" not in nets
    assert any("abs(v(b) - 0)" in line or "abs(0 - v(b))" in line for line in lines)


def test_worst_pair_is_the_largest_either_way_round():
    text = "terminal_pair a b 1.2\nterminal_pair c d 1.97\nterminal_pair e f 0.3\n"
    assert terminals.worst_pair(text) == ((1.97, "c", "d"), 3)
    text = "terminal_pair e f 0.3\nterminal_pair c d 1.97\nterminal_pair a b 1.2\n"
    assert terminals.worst_pair(text)[0] == (1.97, "c", "d")


@pytest.mark.parametrize("text", ["", "terminal_pair a b\n", "terminal_pair a b high\n"])
def test_missing_or_garbled_pairs_fail(text):
    with pytest.raises(MeasureError):
        terminals.worst_pair(text)


def test_unknown_model_or_port_count_fails():
    with pytest.raises(MeasureError):
        terminals.devices(terminals.read_subckts([CELLS]), "pair", ["a", "b", "vdd"], "xtop")
    bad = CELLS.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet")
    with pytest.raises(MeasureError):
        terminals.devices(terminals.read_subckts([bad]), "pair", ["a", "b", "vdd", "0"], "xtop")
