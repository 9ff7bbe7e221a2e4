import importlib.util
from pathlib import Path

ROOT = Path(__file__).parent.parent
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def test_escaped_pipe_stays_in_its_cell():
    line = r"| \|VREF - VCORE\| 1 ms after a ramp | at most 0.05 | 0.0016 | % | slow |"
    assert report.cells_of(line) == ["|VREF - VCORE| 1 ms after a ramp", "at most 0.05", "0.0016", "%", "slow"]


def test_plain_line_and_empty_cell():
    assert report.cells_of("| Row | Limit | | Unit |") == ["Row", "Limit", "", "Unit"]
