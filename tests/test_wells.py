import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "bench"))
import loops  # noqa: E402
import wells  # noqa: E402

# A cut-down extraction: one output unit and one input unit a cell, and a dummy
FLAT = """* ptat, extracted by Magic
.subckt ptat VDD VSS PB VDIV VCORE
X0 n1 n1 xc1_xcell_tail xc1_xcell_tail sg13_hv_pmos w=7.5u l=3u
X1 xc1_xcell_d1 VDIV xc1_xcell_tail xc1_xcell_tail sg13_hv_pmos w=7.5u l=3u
X2 n2 n2 xc2_xcell_tail xc2_xcell_tail sg13_hv_pmos w=7.5u l=3u
X3 xc2_xcell_d1 n1 xc2_xcell_tail xc2_xcell_tail sg13_hv_pmos w=7.5u l=3u
X4 xc3_xcell_tail VCORE VCORE xc3_xcell_tail sg13_hv_pmos w=12.5u l=2u
X5 xc3_xcell_d1 n2 xc3_xcell_tail xc3_xcell_tail sg13_hv_pmos w=12.5u l=2u
X6 xc3_xcell_tail xc3_xcell_tail xc3_xcell_tail xc3_xcell_tail sg13_hv_pmos w=12.5u l=2u
Cw0 n1 xc1_xcell_tail 4.3e-14
.ends ptat
"""

SCHEMATIC = """.subckt ptat VDD VSS PB VDIV VCORE
xc1 VDD VSS PB VDIV N1 N1 ptat_stage
xc2 VDD VSS PB N1 N2 N2 ptat_stage
xc3 VDD VSS PB N2 VCORE VCORE ptat_last
.ends ptat
"""


def devices(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] in "XxCc"}


def test_extracted_feedback_gates_move_to_their_ports():
    opened = devices(loops.opened(loops.subcircuit(FLAT, "ptat"))[0])
    assert opened["X0"][1] == "FB1"
    assert opened["X2"][1] == "FB2"
    assert opened["X4"][1] == "FB3"

    # input pairs, dummies and wiring stay where they were
    assert opened["X3"][1] == "n1"
    assert opened["X5"][1] == "n2"
    assert opened["X6"][1] == "xc3_xcell_tail"
    assert opened["Cw0"][:2] == ["n1", "xc1_xcell_tail"]


def test_schematic_stages_open_at_their_feedback_port():
    opened, moved = loops.opened(SCHEMATIC)
    assert moved == [1, 1, 1]
    assert opened.startswith(".subckt ptat_open VDD VSS PB VDIV VCORE N1 N2 FB1 FB2 FB3\n")
    assert [words[5] for words in devices(opened).values()] == ["FB1", "FB2", "FB3"]


def test_a_cell_without_feedback_gate_fails():
    with pytest.raises(SystemExit):
        loops.opened(loops.subcircuit(FLAT, "ptat").replace("X4 xc3_xcell_tail VCORE", "X4 xc3_xcell_tail n9"))


def test_junction_from_area_and_perimeter():
    lines = wells.junctions([(100.0, 40.0)] * 3)
    farad = float(lines[1].split()[-1])
    assert farad == pytest.approx(70.13e-18 * 100 + 471.3008e-18 * 40 + 389.8354e-18 * 14.4, rel=1e-4)
    assert lines[5].split()[:3] == ["Cwell3", "xc3_xcell_tail", "VSS"]


def test_junctions_go_inside_ptat():
    text = wells.with_junctions(FLAT, wells.junctions([(100.0, 40.0)] * 3))
    assert text.index("Cwell3") < text.index(".ends ptat")
    with pytest.raises(SystemExit):
        wells.with_junctions(FLAT.replace("xc2_xcell_tail", "xc2_xcell_well"), [])
