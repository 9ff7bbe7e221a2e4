import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

LINE = ("ramp {corner} ramp={ramp}: bypw_us=123.54, bypw_start_us=642.81, bypw_start_vdd_v=1.2728, "
        "bypw_end_vdd_v=1.5174, bypw_pulses=1, end_error_pct={error}, end_vref_v=0.69958")


def record(tmp_path, lines, corners="fast", ramps="1m"):
    (tmp_path / "ramp_fast.log").write_text("\n".join(lines) + "\n")
    out = tmp_path / "ramps.md"
    done = subprocess.run([sys.executable, str(ROOT / "crossings" / "ramps.py"), "--runs", str(tmp_path),
                           "--corners", corners, "--ramps", ramps, "--out", str(out)],
                          capture_output=True, text=True)
    return done, out


def test_met_and_missed_in_both_orders(tmp_path):
    lines = [LINE.format(corner="fast", ramp="1m", error="0.08"), LINE.format(corner="fast", ramp="10m", error="0.01")]
    done, out = record(tmp_path, lines, ramps="1m,10m")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| fast | 1m | 1.273 V | 1.517 V | 124 us | 0.08 % | missed |" in text
    assert "| fast | 10m | 1.273 V | 1.517 V | 124 us | 0.01 % | met |" in text


def test_missing_ramp_fails(tmp_path):
    done, out = record(tmp_path, [LINE.format(corner="fast", ramp="1m", error="0.01")], ramps="1m,10m")
    assert done.returncode != 0
    assert "no result of the 10m ramp" in done.stderr
    assert not out.exists()


def test_failed_run_fails(tmp_path):
    done, _ = record(tmp_path, ["ramp fast ramp=1m: post failed: BYPW never went high"])
    assert done.returncode != 0


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "crossings" / "ramps.py"), "--runs", str(tmp_path),
                           "--corners", "slow", "--ramps", "1m", "--out", str(tmp_path / "x.md")],
                          capture_output=True, text=True)
    assert done.returncode != 0
