import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# routing

def test_routing_reads_the_final_counts():
    assert figures.routing(CASES / "flow_route_metrics.json") == {"route_drc": 2, "antenna": 1}


def test_routing_fails_without_the_antenna_count(tmp_path):
    metrics = json.loads((CASES / "flow_route_metrics.json").read_text())
    del metrics["detailedroute__antenna__violating__nets"]
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(figures.Unread):
        figures.routing(path)


def test_routing_fails_on_a_missing_file(tmp_path):
    with pytest.raises(figures.Unread):
        figures.routing(tmp_path / "5_2_route.json")


# drc_markers

def test_drc_markers_count_multiplicity():
    assert figures.drc_markers(CASES / "flow_drc.xml") == 3


def test_drc_markers_of_a_clean_layout():
    assert figures.drc_markers(CASES / "flow_drc_clean.xml") == 0


def test_drc_markers_fail_on_a_cut_report(tmp_path):
    text = (CASES / "flow_drc.xml").read_text()
    path = tmp_path / "drc.lyrdb"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(figures.Unread):
        figures.drc_markers(path)


def test_drc_markers_fail_without_rules(tmp_path):
    text = (CASES / "flow_drc_clean.xml").read_text()
    start, end = text.index(" <categories>"), text.index(" </categories>\n <cells>")
    path = tmp_path / "drc.lyrdb"
    path.write_text(text[:start] + " <categories>\n" + text[end:])
    with pytest.raises(figures.Unread):
        figures.drc_markers(path)


# timing

def test_timing_reads_setup_and_hold():
    setup, hold = figures.timing(CASES / "flow_timing.log")
    assert setup == pytest.approx(78.887, abs=1e-3)
    assert hold == pytest.approx(0.3859, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("hold_ns = 0.38587278908792844\n", ""),
    ("hold_ns = 0.38587278908792844", "hold_ns = INF"),
    ("setup_ns = 78.88702181443976", "setup_ns = 1.0000000150474662e+30"),
    ("check_setup_lines = 0", "check_setup_lines = 9"),
    ("unannotated_drivers = 0", "unannotated_drivers = 1"),
    ("setup_ns = 78.88702181443976\n", "setup_ns = 78.88702181443976\nsetup_ns = 1.0\n"),
])
def test_timing_fails_on_a_doubtful_log(tmp_path, old, new):
    with pytest.raises(figures.Unread):
        figures.timing(edited(tmp_path, "flow_timing.log", old, new))


# figures

def run_folder(tmp_path):
    stage = tmp_path / "logs" / figures.STAGE
    stage.mkdir(parents=True)
    shutil.copy(CASES / "flow_route_metrics.json", stage / "5_2_route.json")
    shutil.copy(CASES / "flow_drc.xml", tmp_path / "drc.lyrdb")
    shutil.copy(CASES / "flow_timing.log", tmp_path / "timing_slow.log")
    edited(tmp_path, "flow_timing.log", "hold_ns = 0.38587278908792844", "hold_ns = -0.05")
    (tmp_path / "flow_timing.log").rename(tmp_path / "timing_fast.log")
    return tmp_path


def test_figures_add_up_the_violations_and_take_the_worse_slack(tmp_path):
    found = dict(figures.figures(run_folder(tmp_path)))
    assert (found["route_drc"], found["drc"], found["antenna"], found["violations"]) == (2, 3, 1, 6)
    assert found["slack_slow_ns"] == pytest.approx(0.3859, abs=1e-4)
    assert found["slack_fast_ns"] == pytest.approx(-0.05)
    assert found["slack_fast_setup_ns"] == pytest.approx(78.887, abs=1e-3)


def test_figures_fail_without_a_corner(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "timing_fast.log").unlink()
    with pytest.raises(figures.Unread):
        figures.figures(folder)
