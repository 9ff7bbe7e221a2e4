import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("selfheat", ROOT / "layout" / "selfheat.py")
selfheat = importlib.util.module_from_spec(spec)
spec.loader.exec_module(selfheat)

NETLIST = """.subckt ctat VDD VSS PB VBE VDIV
X8 VBE PB VDD VDD sg13_hv_pmos ad=2.72p w=8u l=8u
Xq VBE VBE VSS VSS npn13g2 nx=1
Cw0 PB VBE 4.7e-15
.ends
"""


def test_npn_gets_selft_and_nothing_else_changes():
    out = selfheat.without_selfheat(NETLIST)
    assert "Xq VBE VBE VSS VSS npn13g2 nx=1 selft=0\n" in out
    assert out.replace(" selft=0", "") == NETLIST


def test_existing_selft_is_replaced():
    out = selfheat.without_selfheat(NETLIST.replace("nx=1", "nx=1 selft=1"))
    assert "npn13g2 nx=1 selft=0\n" in out
    assert "selft=1" not in out


def test_netlist_without_npn_fails():
    with pytest.raises(SystemExit):
        selfheat.without_selfheat(NETLIST.replace("Xq VBE VBE VSS VSS npn13g2 nx=1\n", ""))
