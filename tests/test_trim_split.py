import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("trim", Path(__file__).parent.parent / "bench" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

NETLIST = """.subckt ptat VDD VSS PB VDIV VCORE
X1 TAIL PB VDD VDD sg13_hv_pmos w=8u l=8u
X2 D1 VDIV TAIL TAIL sg13_hv_pmos w=7.5u
+ l=3u
X3 D1 D1 VSS VSS sg13_hv_nmos w=10u l=6u
.ends ptat
.subckt ctat VDD VSS PB VBE VDIV
X4 VBE PB VDD VDD sg13_hv_pmos w=1.75u l=8u
Xq VBE VBE VSS VSS npn13g2 nx=1 selft=0
X5 VBE L1 VSS rhigh l=143u w=0.5u b=0
.ends ctat
"""


def lines_with_mismatch(text):
    return [line.split()[0] for line in text.splitlines()
            if line.startswith("X") and "mm_ok=0" not in line]


@pytest.mark.parametrize("group, kept", [
    ("tails", ["X1"]), ("pairs", ["X2"]), ("mirrors", ["X3"]), ("feed", ["X4"]),
    ("npn", ["Xq"]), ("ladder", ["X5"]), ("none", []),
])
def test_one_group_keeps_its_draw(group, kept):
    text, count = trim.isolate(NETLIST, group)
    assert lines_with_mismatch(text) == kept
    assert count == len(kept)


def test_continuation_lines_are_joined():
    text, _ = trim.isolate(NETLIST, "tails")
    assert "X2 D1 VDIV TAIL TAIL sg13_hv_pmos w=7.5u l=3u mm_ok=0" in text


def test_a_device_that_sets_its_own_switch_is_refused():
    with pytest.raises(ValueError, match="already sets mm_ok"):
        trim.isolate(NETLIST.replace("l=6u", "l=6u mm_ok=1"), "pairs")


def test_an_unknown_group_is_refused():
    with pytest.raises(ValueError, match="unknown"):
        trim.isolate(NETLIST, "tree")
