import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report = load("wakeup_report", "wakeup/report.py")


def run_folder(tmp_path, name, rows):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(row) for row in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def transistor_run(tmp_path, wake):
    folder = run_folder(tmp_path, "transistor", [("wakeup_transistor", "fast", wake, "s", "schematic")])
    data = folder / "spec" / "wakeup" / "fast"
    data.mkdir(parents=True)
    (data / "wakeup.dat").write_text("0 0 0 0\n50 0.7 50 0.7\n")
    return folder


def model_run(tmp_path, wake):
    return run_folder(tmp_path, "model", [("model", "fast", "0.8", "mV", "schematic"),
                                          ("wakeup", "fast", wake, "s", "schematic")])


def write_record(tmp_path, transistor, model):
    out = tmp_path / "wakeup.md"
    done = subprocess.run([sys.executable, str(ROOT / "wakeup" / "report.py"), "--transistor", str(transistor),
                           "--model", str(model), "--out", str(out)], capture_output=True, text=True)
    return done, out


# Comparison

def test_good_pair_is_met(tmp_path):
    done, out = write_record(tmp_path, transistor_run(tmp_path, "12.0"), model_run(tmp_path, "12.6"))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| fast | 12 s | 12.6 s | +5.0 % | 10 % | met |" in text
    assert "missed" not in text


def test_pair_eleven_percent_apart_is_missed(tmp_path):
    assert not report.compare(10.0, 11.1)["met"]
    done, out = write_record(tmp_path, transistor_run(tmp_path, "10.0"), model_run(tmp_path, "11.1"))
    assert done.returncode == 1
    assert "| fast | 10 s | 11.1 s | +11.0 % | 10 % | missed |" in out.read_text()


def test_missing_model_values_raise(tmp_path):
    with pytest.raises(report.ReportError):
        report.figure_at(tmp_path / "model", {"wakeup"}, "fast")
    done, out = write_record(tmp_path, transistor_run(tmp_path, "12.0"), tmp_path / "model")
    assert done.returncode == 1
    assert not out.exists()


def test_run_at_another_corner_raises(tmp_path):
    folder = run_folder(tmp_path, "model", [("wakeup", "typical", "3.0", "s", "schematic")])
    with pytest.raises(report.ReportError):
        report.figure_at(folder, {"wakeup"}, "fast")


# Post script

def post_folder(tmp_path, log, final_vref):
    (tmp_path / "run.log").write_text(log)
    time = np.concatenate(([0.0, 10e-6], np.linspace(0.01, 50, 200)))
    vref = final_vref * (1 - np.exp(-time / 2.0))
    rows = [f"{t:.9e} {v:.9e} {t:.9e} 0.7" for t, v in zip(time, vref)]
    (tmp_path / "wakeup.dat").write_text("\n".join(rows) + "\n")


def run_post(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "post.py"), "wakeup"], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_post_reads_an_exponential(tmp_path):
    post_folder(tmp_path, "vref_final = 0.7\n", 0.7)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    wake = float(done.stdout.split("wake_s =")[1])
    assert wake == pytest.approx(2.0 * np.log(200), rel=0.01)


def test_post_fails_when_vref_never_settles(tmp_path):
    post_folder(tmp_path, "vref_final = 0.7\n", 0.6)
    done = run_post(tmp_path)
    assert done.returncode == 1 and "not settled" in done.stderr


def test_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "run.log").write_text("vref_final = 0.7\n")
    (tmp_path / "wakeup.dat").write_text("0 0 0 0\n1e-3 nonsense 1e-3 0.7\n")
    done = run_post(tmp_path)
    assert done.returncode == 1 and "post:" in done.stderr
