import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("post", Path(__file__).parent.parent / "bench" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


# sample

def test_sample_interpolates_a_ramp():
    time = np.array([0.0, 10e-6, 20e-6])
    values = np.array([0.0, 0.5, 0.7])
    assert post.sample(time, values, 5e-6) == pytest.approx(0.25)
    assert post.sample(time, values, 15e-6) == pytest.approx(0.6)
    assert post.sample(time, values, 20e-6) == pytest.approx(0.7)


def test_sample_fails_past_the_run():
    time = np.array([0.0, 10e-6, 20e-6])
    with pytest.raises(SystemExit):
        post.sample(time, np.zeros(3), 21e-6)


# lowest

@pytest.mark.parametrize("values, expected", [
    ([0.70, 0.68, 0.69, 0.10], 0.68),
    ([0.70, 0.69, 0.68, 0.10], 0.68),
])
def test_lowest_keeps_to_its_window(values, expected):
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    assert post.lowest(time, np.array(values), 0.5e-6, 2e-6) == pytest.approx(expected)


def test_lowest_fails_on_an_empty_window():
    time = np.array([0.0, 1e-6])
    with pytest.raises(SystemExit):
        post.lowest(time, np.array([0.7, 0.7]), 2e-6, 3e-6)


# dip and modes posts on a garbled run

def test_dip_fails_without_its_data(tmp_path):
    (tmp_path / "run.log").write_text("vref_normal_a_v = 0.7\n")
    with pytest.raises(SystemExit):
        post.dip(tmp_path)


def dip_hold_run(folder, stop, sag):
    """A hold deck's run to stop, VREF of the dip to 1.0 V lowered by sag inside the dip."""
    (folder / "run.log").write_text("vref_before_v = 0.7\n")
    time = np.linspace(0, stop, int(round(stop / 20e-9)) + 1)
    rows = []
    for t in time:
        low = 0.7 - (sag if 11e-6 <= t <= 31e-6 else 0.0)
        rows.append(" ".join(f"{t:.6e} {v}" for v in (0.7, 0.7, 0.7, 0.7, low, 0.7)))
    (folder / "dip_hold.dat").write_text("\n".join(rows) + "\n")


def test_dip_hold_fails_on_a_run_that_stops_in_the_dip(tmp_path):
    dip_hold_run(tmp_path, 26.5e-6, 0.0)
    with pytest.raises(SystemExit):
        post.dip_hold(tmp_path)


def test_dip_hold_reads_the_sag_of_each_dip(tmp_path, capsys):
    dip_hold_run(tmp_path, 40e-6, 0.007)
    post.dip_hold(tmp_path)
    figures = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("dip_hold_pct")]
    assert figures == pytest.approx([0.0, 0.0, 1.0], abs=1e-6)


def modes_run(folder, name, stop, vref):
    (folder / "run.log").write_text("vref_normal_v = 0.7\n")
    time = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    rows = [f"{t:.6e} {vref(t)} {t:.6e} 0.7" for t in time]
    (folder / f"{name}.dat").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("name, stop", [("modes", 190e-6), ("modes_read", 140e-6), ("modes_sequence", 570e-6)])
def test_modes_fails_on_a_short_run(tmp_path, name, stop):
    modes_run(tmp_path, name, stop, lambda t: 0.7)
    with pytest.raises(SystemExit):
        getattr(post, name)(tmp_path)


def test_modes_fails_without_the_normal_mode_reading(tmp_path):
    modes_run(tmp_path, "modes", 200e-6, lambda t: 0.7)
    (tmp_path / "run.log").write_text("vref_normal_a_v = 0.7\n")
    with pytest.raises(SystemExit):
        post.modes(tmp_path)


@pytest.mark.parametrize("name, stop, last, vref, shift", [
    ("modes", 200e-6, 150e-6, 0.7007, 0.1),
    ("modes_read", 150e-6, 100e-6, 0.6986, 0.2),
    ("modes_sequence", 580e-6, 530e-6, 0.70035, 0.05),
])
def test_modes_known_shift(tmp_path, capsys, name, stop, last, vref, shift):
    modes_run(tmp_path, name, stop, lambda t: vref if t > last else 0.7)
    getattr(post, name)(tmp_path)
    shifts = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
              if line.startswith("exit_shift_pct")]
    assert shifts == pytest.approx([shift], rel=1e-3)


# lvload post

LVLOAD_LOG = """lv_shift_mv = -240.0
lv_shift_pct = -34.2
lv_gate_pa = 0.0013
lv_gate_700mv_pa = 0.456
load_limit_fa = 0.011
"""


def test_lvload_accepts_a_real_operating_point(tmp_path):
    (tmp_path / "run.log").write_text(LVLOAD_LOG)
    post.lvload(tmp_path)


def test_lvload_fails_on_the_transient_fallback(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + LVLOAD_LOG)
    with pytest.raises(SystemExit):
        post.lvload(tmp_path)


def test_lvload_fails_without_gate_current(tmp_path):
    (tmp_path / "run.log").write_text(LVLOAD_LOG.replace("lv_gate_pa = 0.0013", "lv_gate_pa = 0"))
    with pytest.raises(SystemExit):
        post.lvload(tmp_path)


# supplies

@pytest.mark.parametrize("code, valid, lines", [
    (0, False, [0, 0, 0, 0, 0, 0, 0]),
    (-21, True, [1, 0, 1, 0, 1, 1, 1]),
    (21, True, [0, 1, 0, 1, 0, 1, 1]),
    (-32, True, [1, 0, 0, 0, 0, 0, 1]),
    (31, False, [0, 1, 1, 1, 1, 1, 0]),
])
def test_code_lines_are_twos_complement(code, valid, lines):
    assert post.code_lines(code, valid) == lines


def supplies_run(folder, lines_high_until, pdh_high_until=0.0):
    """A supplies run: VDDD off from 1 ms, one line and PDH still high until the given times."""
    time = np.linspace(0, 4.1e-3, 4101)
    vddd = np.where(time < 1e-3, 1.2, 0.0)
    line = np.where(time < lines_high_until, 1.8, 0.0)
    pdh = np.where(time < pdh_high_until, 1.8, 0.0)
    columns = [np.full_like(time, 0.7), np.full_like(time, 0.7), np.zeros_like(time),
               np.full_like(time, 1.8), vddd, line] + [np.zeros_like(time)] * 6 + [pdh]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "supplies.dat", table)


def test_supplies_times_a_line_left_high_after_vddd(tmp_path, capsys):
    supplies_run(tmp_path, 1.0105e-3)
    post.supplied(tmp_path, "supplies", [("VDDD off", 2e-3, 0, False)])
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert float(out.split("off_high_us = ")[1].split()[0]) == pytest.approx(10.5, abs=1.5)


def test_supplies_times_pdh_left_high_after_vddd(tmp_path, capsys):
    supplies_run(tmp_path, 0.5e-3, pdh_high_until=1.0205e-3)
    post.supplied(tmp_path, "supplies", [("VDDD off", 2e-3, 0, False)])
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert float(out.split("off_high_us = ")[1].split()[0]) == pytest.approx(20.5, abs=1.5)


def test_supplies_counts_a_wrong_code(tmp_path, capsys):
    supplies_run(tmp_path, 3e-3)
    post.supplied(tmp_path, "supplies", [("VDDD off", 2e-3, 0, False)])
    assert "code_errors = 1" in capsys.readouterr().out


def test_supplies_sees_the_part_powered_down(tmp_path):
    supplies_run(tmp_path, 0.5e-3, pdh_high_until=1.01e-3)
    run = post.supplied(tmp_path, "supplies", [("VDDD off", 2e-3, 0, False)])
    post.powered_down(run, 0.9e-3)
    with pytest.raises(SystemExit):
        post.powered_down(run, 1.5e-3)


# load

def load_run(folder, vref_after, code_after=-21, vcore_after=None,
             pulses=((10e-6, 220e-6), (502e-6, 710e-6), (1.502e-3, 1.71e-3))):
    """A load run: code 0 until the strobe at 500 us, the given code, VREF and VCORE until RST_N at
    1.5 ms, then code 0 again."""
    time = np.linspace(0, 2.5e-3, 2501)
    loaded = (time > 500e-6) & (time <= 1.5e-3)
    vref = np.where(loaded, vref_after, 0.7)
    vcore = np.where(loaded, vref_after if vcore_after is None else vcore_after, 0.7)
    bypw = np.zeros_like(time)
    for start, stop in pulses:
        bypw[(time >= start) & (time < stop)] = 1.8
    lines = np.array([np.where(loaded, 1.8 * level, 0.0) for level in post.code_lines(code_after, True)])
    columns = [vref, vcore, bypw, np.full_like(time, 1.8), np.full_like(time, 1.2)] + list(lines)
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "load.dat", table)


def test_load_measures_against_the_code_value(tmp_path, capsys):
    load_run(tmp_path, 0.7 * (1 - 21 * 0.0843e-2) * 1.0005, vcore_after=0.7 * (1 - 21 * 0.0843e-2))
    post.load(tmp_path)
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert float(out.split("load_error_pct = ")[1].split()[0]) == pytest.approx(0.05, abs=1e-3)
    assert float(out.split("step_pct = ")[1].split()[0]) == pytest.approx(0.0843 * 1.0005, abs=3e-3)


def test_load_counts_a_code_that_moved(tmp_path, capsys):
    load_run(tmp_path, 0.7 * (1 + 21 * 0.0843e-2), code_after=21)
    post.load(tmp_path)
    assert "code_errors = 1" in capsys.readouterr().out


def test_load_fails_without_a_wake_pulse_after_the_strobe(tmp_path):
    load_run(tmp_path, 0.7 * (1 - 21 * 0.0843e-2), pulses=((10e-6, 220e-6), (1.502e-3, 1.71e-3)))
    with pytest.raises(SystemExit):
        post.load(tmp_path)


def test_load_fails_without_a_wake_pulse_after_the_reset(tmp_path):
    load_run(tmp_path, 0.7 * (1 - 21 * 0.0843e-2), pulses=((10e-6, 220e-6), (502e-6, 710e-6)))
    with pytest.raises(SystemExit):
        post.load(tmp_path)


def test_load_reads_the_return_to_code_zero(tmp_path, capsys):
    load_run(tmp_path, 0.7 * (1 - 21 * 0.0843e-2))
    post.load(tmp_path)
    out = capsys.readouterr().out
    assert "code_errors = 0" in out
    assert float(out.split("reset_error_pct = ")[1].split()[0]) == pytest.approx(0, abs=1e-6)


def test_load_times_a_pulse_that_the_strobe_restarted(tmp_path, capsys):
    load_run(tmp_path, 0.7 * (1 - 21 * 0.0843e-2), pulses=((10e-6, 700e-6), (1.502e-3, 1.71e-3)))
    post.load(tmp_path)
    assert float(capsys.readouterr().out.split("load_bypw_us = ")[1].split()[0]) == pytest.approx(200, abs=2)


# powerup, whose post also reads the ramp decks

def powerup_run(folder, pulse_at, stop=100e-3, vdd_final=1.98):
    """A ramp to vdd_final over stop, with one BYPW pulse of 60 us at VDD's level from pulse_at."""
    time = np.linspace(0, stop, 20001)
    vdd = vdd_final * time / stop
    bypw = np.where((time >= pulse_at) & (time <= pulse_at + 60e-6), vdd, 0.0)
    vcore = np.full_like(time, 0.7)
    vref = np.full_like(time, 0.68)
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in values)
            for t, *values in zip(time, vref, vcore, bypw, vdd)]
    (folder / "powerup.dat").write_text("\n".join(rows) + "\n")


def test_powerup_sees_a_pulse_low_on_a_slow_ramp(tmp_path, capsys):
    powerup_run(tmp_path, pulse_at=45.4e-3)
    post.powerup(tmp_path)
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert shown["bypw_pulses"] == "1"
    assert float(shown["bypw_start_vdd_v"]) == pytest.approx(0.899, abs=0.002)
    assert float(shown["end_error_pct"]) == pytest.approx(2.857, abs=0.001)


def test_powerup_counts_nothing_below_half_a_volt(tmp_path):
    powerup_run(tmp_path, pulse_at=20e-3)
    with pytest.raises(SystemExit):
        post.powerup(tmp_path)


# restart: a part powered up in PD and released at 100 us

def restart_run(folder, nb_held=0.0, vcore_after=0.70, stop=1.1e-3, pulse_at=240e-6):
    """PD holds the loop until 100 us; VCORE reaches vcore_after 20 us later and VREF follows it."""
    time = np.linspace(0, stop, int(round(stop / 1e-6)) + 1)
    released = time >= 100e-6
    vdd = np.minimum(1.8, np.maximum(0.0, (time - 20e-6) / 10e-6 * 1.8))
    pdh = np.where(released, 0.0, vdd)
    pb = np.where(released, 1.0, vdd)
    nb = np.where(released, 0.6, nb_held)
    vcore = np.where(time >= 120e-6, vcore_after, 0.05)
    bypw = np.where((time >= pulse_at) & (time <= pulse_at + 160e-6), vdd, 0.0)
    vref = np.where(time >= pulse_at, vcore_after, 0.0)
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in values)
            for t, *values in zip(time, vref, vcore, pb, nb, pdh, bypw, vdd)]
    (folder / "restart.dat").write_text("\n".join(rows) + "\n")


def test_restart_reads_vcore_and_vref_after_pd(tmp_path, capsys):
    restart_run(tmp_path)
    post.restart(tmp_path)
    shown = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(shown["vcore_v"]) == pytest.approx(0.70)
    assert float(shown["restart_us"]) == pytest.approx(20, abs=1.5)
    assert float(shown["vcore_v"]) == pytest.approx(0.70)
    assert float(shown["restart_error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(shown["restart_bypw_start_us"]) == pytest.approx(140, abs=1.5)


def test_restart_fails_when_the_loop_ran_before_pd_fell(tmp_path):
    restart_run(tmp_path, nb_held=0.6)
    with pytest.raises(SystemExit):
        post.restart(tmp_path)


def test_restart_fails_when_vcore_stays_low(tmp_path):
    restart_run(tmp_path, vcore_after=0.3)
    with pytest.raises(SystemExit):
        post.restart(tmp_path)


def test_restart_fails_when_the_pulse_comes_before_the_vcore_check(tmp_path):
    restart_run(tmp_path, pulse_at=130e-6)
    with pytest.raises(SystemExit):
        post.restart(tmp_path)


# startup: the quiescent current is read after the wake pulse

def startup_run(folder, pulse_end, stop=700e-6):
    time = np.linspace(0, stop, 701)
    vdd = np.minimum(1.8, time / 10e-6 * 1.8)
    bypw = np.where((time >= 290e-6) & (time <= pulse_end), vdd, 0.0)
    rows = [" ".join(f"{t:.9e} {v:.9e}" for v in values)
            for t, *values in zip(time, np.full_like(time, 0.7), np.full_like(time, 1.0),
                                  np.full_like(time, 0.55), np.full_like(time, 0.45), bypw, vdd)]
    (folder / "startup.dat").write_text("\n".join(rows) + "\n")


def test_startup_accepts_a_pulse_over_before_the_window(tmp_path, capsys):
    startup_run(tmp_path, pulse_end=560e-6)
    post.startup(tmp_path)
    assert "nb_v = 0.55" in capsys.readouterr().out


def test_startup_fails_when_the_pulse_reaches_the_window(tmp_path):
    startup_run(tmp_path, pulse_end=660e-6)
    with pytest.raises(SystemExit):
        post.startup(tmp_path)
