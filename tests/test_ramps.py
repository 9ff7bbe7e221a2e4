import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

LINE = ("ramp {corner} ramp={ramp}: bypw_us=123.54, bypw_start_us=642.81, bypw_end_us=766.35, "
        "bypw_start_vdd_v=1.98, bypw_end_vdd_v=1.98, bypw_after_supply_us=266.35, bypw_pulses=1, "
        "end_error_pct={error}, end_vref_v=0.69958")
SAMPLED = ("ramp {corner} ramp=10m mismatch: bypw_us=195.53..198.26(sigma 1.94), bypw_start_us=1235.8..1252.3(sigma 11.7), "
           "bypw_end_us=1434..1447.8(sigma 9.78), bypw_start_vdd_v=1.62, bypw_end_vdd_v=1.62, "
           "bypw_after_supply_us=434.11..448.46(sigma 10.1), bypw_pulses=1, "
           "end_error_pct=0.001522..{error}(sigma 4.53e-05), end_vref_v=0.70241..0.70438(sigma 0.0014)")


def record(tmp_path, lines, sampled=None, ramps="1m"):
    (tmp_path / "ramp_fast.log").write_text("\n".join(lines) + "\n")
    if sampled is not None:
        (tmp_path / "ramp_fast_mismatch.log").write_text(sampled + "\n")
    out = tmp_path / "ramps.md"
    done = subprocess.run([sys.executable, str(ROOT / "crossings" / "ramps.py"), "--runs", str(tmp_path),
                           "--corners", "fast", "--ramps", ramps, "--sampled", "10m", "--samples", "12", "--commit", "abc1234",
                           "--out", str(out)], capture_output=True, text=True)
    return done, out


def test_met_and_missed_in_both_orders(tmp_path):
    lines = [LINE.format(corner="fast", ramp="1m", error="0.08"), LINE.format(corner="fast", ramp="10m", error="0.01")]
    done, out = record(tmp_path, lines, SAMPLED.format(corner="fast", error="0.0016"), ramps="1m,10m")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| fast | 1m | 1.98 V | 266 us | 124 us | 0.08 % | missed |" in text
    assert "| fast | 10m | 1.98 V | 266 us | 124 us | 0.01 % | met |" in text
    assert "| fast | 10m | 1.62 V | 434 to 448 us | 196 to 198 us | 0.00152 to 0.0016 % | met |" in text


def test_sampled_worst_decides(tmp_path):
    lines = [LINE.format(corner="fast", ramp="1m", error="0.01")]
    done, out = record(tmp_path, lines, SAMPLED.format(corner="fast", error="0.06"))
    assert done.returncode == 0, done.stderr
    assert "0.00152 to 0.06 % | missed |" in out.read_text()


def test_missing_ramp_fails(tmp_path):
    lines = [LINE.format(corner="fast", ramp="1m", error="0.01")]
    done, out = record(tmp_path, lines, SAMPLED.format(corner="fast", error="0.0016"), ramps="1m,10m")
    assert done.returncode != 0
    assert "no result of the 10m ramp" in done.stderr
    assert not out.exists()


def test_failed_run_fails(tmp_path):
    done, _ = record(tmp_path, ["ramp fast ramp=1m: post failed: BYPW never went high"],
                     SAMPLED.format(corner="fast", error="0.0016"))
    assert done.returncode != 0


def test_missing_sampled_log_fails(tmp_path):
    done, out = record(tmp_path, [LINE.format(corner="fast", ramp="1m", error="0.01")])
    assert done.returncode != 0
    assert "ramp_fast_mismatch.log" in done.stderr


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "crossings" / "ramps.py"), "--runs", str(tmp_path),
                           "--corners", "slow", "--ramps", "1m", "--sampled", "10m", "--samples", "12", "--commit", "abc1234",
                           "--out", str(tmp_path / "x.md")], capture_output=True, text=True)
    assert done.returncode != 0
