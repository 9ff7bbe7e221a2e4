import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("bodies", Path(__file__).parent.parent / "layout" / "bodies.py")
bodies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bodies)

NETLIST = """.subckt ctat VDD VSS
X0 a b VSS rhigh l=143u w=0.5u b=0
X1 b c VSS rhigh l=28.85u w=2.8u b=0
C0 net_48_0 VSS 1.5e-14
C1 net_49_6_0 a 2e-16
Rfloat0 net_48_0 0 1e15
Rfloat1 net_49_6_0 0 1e15
.ends
"""


def test_body_nets_are_held_through_one_gigaohm():
    text = bodies.anchored(NETLIST)
    assert "Rfloat0 net_48_0 0 1e9" in text
    assert "Rfloat1 net_49_6_0 0 1e9" in text
    assert "1e15" not in text
    assert "C0 net_48_0 VSS 1.5e-14" in text


def test_a_floating_net_that_is_no_body_stops_the_run():
    with pytest.raises(SystemExit):
        bodies.anchored(NETLIST + "Rfloat2 net_0_0 0 1e15\n")


def test_a_netlist_without_floating_nets_stops_the_run():
    with pytest.raises(SystemExit):
        bodies.anchored(".subckt ctat VDD VSS\n.ends\n")
