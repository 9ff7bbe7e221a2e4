#!/usr/bin/env python3
"""Figures of the rebref testbenches, computed from what each deck wrote in its run folder."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

# Settling band of the settle and readout rows
BAND = 0.005


def fail(message):
    print(f"post: {message}", file=sys.stderr)
    sys.exit(1)


def run_log(folder):
    path = folder / "run.log"
    if not path.is_file():
        fail(f"no run.log in {folder}")
    return path.read_text(errors="replace")


def printed(log, name):
    """The last value that ngspice printed under a name, as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        fail(f"run.log has no value of {name}")
    try:
        value = float(found[-1])
    except ValueError:
        fail(f"{name} = {found[-1]} is not a number")
    if not np.isfinite(value):
        fail(f"{name} is {value}")
    return value


def run_deck(folder, name, text):
    """Writes a filled deck to NAME.sp in the run folder, runs ngspice on it and returns its log.

    Any error, a stopped transient or an operating point that needed the transient fallback
    stops the bench.
    """
    if re.search(r"@[A-Z]+@", text):
        fail(f"{name}: the deck has unfilled fields")
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        fail(f"ngspice exited with {status}, see {log}")
    problem = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted).*$", text)
    if problem:
        fail(f"{problem.group(0).strip()}, see {log}")
    if re.search(r"(?i)transient op started|transient op finished", text):
        fail(f"an operating point converged only through the transient fallback, see {log}")
    return text

def real_op(log):
    # A failed .op silently becomes the end of a short transient, where VREF and VDIV have not moved.
    if re.search(r"(?i)transient op started|transient op finished", log):
        fail("the operating point converged only through ngspice's transient fallback")


def data(folder, name, columns, complex_vectors=False):
    try:
        return measure.read_wrdata(folder / name, columns, complex_vectors=complex_vectors)
    except ValueError as error:
        fail(str(error))


def show(name, value, digits=6):
    if not np.isfinite(value):
        fail(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}")


def sample(time, values, when):
    """A waveform's value at a given time, which the run must cover."""
    if when < time[0] or when > time[-1] + 1e-12:
        fail(f"the run covers {time[0]:g} to {time[-1]:g} s, not {when:g} s")
    return float(np.interp(when, time, values))


def lowest(time, values, start, stop):
    window = (time >= start) & (time <= stop + 1e-12)
    if not window.any():
        fail(f"the run has no samples from {start:g} to {stop:g} s")
    return float(values[window].min())


# Operating point

def dc(folder):
    real_op(run_log(folder))


def pins(folder):
    log = run_log(folder)
    real_op(log)

    # Leakage check: the current through the filter times its resistance must explain VREF - VCORE
    current = printed(log, "filter_current")
    resistance = printed(log, "filter_resistance")
    show("leak_times_rf_mv", current * resistance * 1e3)


def lvload(folder):
    log = run_log(folder)
    real_op(log)

    # The thin-oxide gates must draw current, or the load is not what the bench says
    for name in ("lv_gate_pa", "lv_gate_700mv_pa"):
        gate = printed(log, name)
        if not gate > 0:
            fail(f"{name} = {gate:g}: the thin-oxide pair draws no gate current")
    for name in ("lv_shift_mv", "lv_shift_pct"):
        printed(log, name)
    limit = printed(log, "load_limit_fa")
    if not limit > 0:
        fail(f"load_limit_fa = {limit:g}: no current flows from VCORE into VREF 0.1 % below it")


# Temperature

def tc(folder):
    run = data(folder, "tc.dat", ["vref", "vcore", "vdiv", "vbe"])
    temp = run["scale"]
    if temp.min() > -20 + 1e-6 or temp.max() < 105 - 1e-6:
        fail(f"the sweep covers {temp.min():g} to {temp.max():g} C, not -20 to 105 C")
    try:
        show("tc_ppm", measure.box_tc_ppm(temp, run["vref"]))
        show("vcore_tc_ppm", measure.box_tc_ppm(temp, run["vcore"]))
    except ValueError as error:
        fail(str(error))
    show("vref_cold_v", run["vref"][0])
    show("vref_hot_v", run["vref"][-1])
    show("vbe_slope_mv_per_c", np.polyfit(temp, run["vbe"], 1)[0] * 1e3)


# Noise

def noise(folder):
    real_op(run_log(folder))
    run = data(folder, "noise.dat", ["onoise"])
    try:
        total = measure.integrated_noise(run["scale"], run["onoise"], 0.1, 100e3)
    except ValueError as error:
        fail(str(error))
    show("vn_uvrms", total * 1e6)
    show("vn_density_1hz_nv", np.interp(0.0, np.log10(run["scale"]), run["onoise"]) * 1e9)

    # Top contributors, integrated from each device's output density
    names, table = raw_table(folder / "noise_parts.raw")
    frequency, parts = table[:, 0], []
    for name, column in zip(names, table.T):
        if re.fullmatch(r"onoise_\S+\.(n\w+_[np]mos|q\w+|nr\w*)", name):
            parts.append((measure.integrated_noise(frequency, np.abs(column), 0.1, 100e3), name[len("onoise_"):]))
    parts.sort(reverse=True)
    for value, device in parts[:5]:
        print(f"contributor {device}: {value * 1e6:.3g} uVrms")


def raw_table(path):
    """Names and values of a real ngspice raw file in ASCII."""
    if not path.is_file():
        fail(f"no {path.name}")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError) as error:
        fail(f"{path.name} is not an ASCII raw file of real values: {error}")
    return names, table


# Supply rejection

def psrr(folder):
    log = run_log(folder)
    real_op(log)
    run = data(folder, "psrr.dat", ["vref"], complex_vectors=True)
    freq, gain = run["scale"], np.abs(run["vref"])
    if freq[0] > 1e-6 * 1.001 or freq[-1] < 10e6 * 0.999:
        fail(f"the sweep covers {freq[0]:g} to {freq[-1]:g} Hz, not 1 uHz to 10 MHz")
    if not np.all(gain > 0):
        fail("VREF shows no ripple at some frequency")
    rejection = -20 * np.log10(gain)
    show("psrr_db", rejection.min(), 4)
    show("psrr_worst_hz", freq[int(np.argmin(rejection))], 3)
    show("psrr_ac_low_db", rejection[0], 4)

    sweep = data(folder, "psrr_dc.dat", ["vref"])
    slope = np.polyfit(sweep["scale"], sweep["vref"], 1)[0]
    show("psrr_dc_db", -20 * np.log10(abs(slope)), 4)
    show("line_mv_per_v", slope * 1e3)


# Transients

# The start-up deck's window for the quiescent current
IQ_FROM = 650e-6


def startup(folder):
    run = data(folder, "startup.dat", ["vcore", "pb", "nb", "vdiv", "bypw", "vdd"])
    window = run["scale"] >= IQ_FROM
    if not window.any():
        fail(f"the run ends before the quiescent-current window at {IQ_FROM * 1e6:g} us")
    if (run["bypw"][window] > 0.5 * run["vdd"][window]).any():
        fail("BYPW is high in the quiescent-current window, so iq_ua counts the wake pulse")
    show("nb_v", run["nb"][-1])


# The restart deck powers up inside PD and releases it at a steady supply
RESTART_HELD = 99e-6
RESTART_OFF = 100e-6
RESTART_VCORE = 150e-6
RESTART_CHECK = 1.1e-3


def restart(folder):
    run = data(folder, "restart.dat", ["vref", "vcore", "pb", "nb", "pdh", "bypw", "vdd"])
    time, vcore = run["scale"], run["vcore"]
    if time[-1] < RESTART_CHECK - 1e-6:
        fail(f"the run ends at {time[-1] * 1e3:g} ms, before the check at {RESTART_CHECK * 1e3:g} ms")
    vdd = run["vdd"][-1]
    # The row means something only if the loop was stopped when PD fell: PB at VDD, NB at VSS
    if sample(time, run["pdh"], RESTART_HELD) < vdd / 2:
        fail("PDH is not high before PD falls")
    pb, nb = sample(time, run["pb"], RESTART_HELD), sample(time, run["nb"], RESTART_HELD)
    if pb < vdd - 0.1 or nb > 0.1:
        fail(f"the bias loop runs before PD falls (PB {pb:.3f} V, NB {nb:.3f} V)")
    show("held_vcore_v", sample(time, vcore, RESTART_HELD))
    # The loop is up within a microsecond of PD falling. VCORE is read 50 us later, before the wake
    # pulse closes the bypass onto the uncharged C_F, which pulls VCORE down for a few microseconds
    # (in the crossings of fd868f8 it began 75 us after PD fell at the earliest, slow with bcs passives)
    pulses = [pulse for pulse in high_intervals(time, run["bypw"], vdd / 2) if pulse[0] > RESTART_OFF]
    if pulses and pulses[0][0] <= RESTART_VCORE:
        fail(f"the wake pulse began {(pulses[0][0] - RESTART_OFF) * 1e6:.1f} us after PD fell, before VCORE is read")
    show("vcore_v", sample(time, vcore, RESTART_VCORE))
    up = np.flatnonzero((vcore >= 0.63) & (time >= RESTART_OFF))
    if not len(up):
        fail("VCORE never reaches 0.63 V after PD falls")
    if vcore[-1] < 0.63:
        fail("VCORE ends the run below 0.63 V")
    show("restart_us", (time[up[0]] - RESTART_OFF) * 1e6)
    vref, core = sample(time, run["vref"], RESTART_CHECK), sample(time, vcore, RESTART_CHECK)
    show("restart_error_pct", abs(vref - core) / core * 100, 4)
    if pulses:
        show("restart_bypw_start_us", (pulses[0][0] - RESTART_OFF) * 1e6)
    show("restart_bypw_pulses", len(pulses))


def settle(folder):
    log = run_log(folder)
    real_op(log)
    final, vdiv_final = printed(log, "vref_final"), printed(log, "vdiv_final")
    run = data(folder, "settle.dat", ["vref", "vcore", "vdiv", "switch"])
    time, ramp_end = run["scale"], 10e-6
    try:
        show("settle_us", measure.settling_time(time, run["vref"], final, BAND, ramp_end) * 1e6)
        show("vdiv_settle_us", measure.settling_time(time, run["vdiv"], vdiv_final, BAND, ramp_end) * 1e6)
    except ValueError as error:
        fail(str(error))
    show("switch_peak_ua", np.max(np.abs(run["switch"])) * 1e6)

    # Slew and linear parts: VREF within 10% of final marks the end of the slew
    near = np.flatnonzero(np.abs(run["vref"] - final) <= 0.1 * abs(final))
    if not len(near):
        fail("VREF never came within 10% of its final value")
    show("slew_us", max(time[near[0]] - ramp_end, 0.0) * 1e6)


def wakeup(folder):
    # Normal mode from zero, outside CI: VREF within the band of its operating point for good
    log = run_log(folder)
    real_op(log)
    final = printed(log, "vref_final")
    run = data(folder, "wakeup.dat", ["vref", "vcore"])
    try:
        show("wake_s", measure.settling_time(run["scale"], run["vref"], final, BAND, 10e-6))
    except ValueError as error:
        fail(str(error))


def readout(folder):
    log = run_log(folder)
    real_op(log)
    reference = printed(log, "vref_normal_v")
    run = data(folder, "readout.dat", ["test", "vref", "vcore"])
    time, test = run["scale"], run["test"]
    try:
        show("read_us", measure.settling_time(time, test, test[-1], BAND, 100e-6) * 1e6)
    except ValueError as error:
        fail(str(error))
    show("read_err_pct", abs(test[-1] - reference) / reference * 100)


# Mode exits: each modes deck runs one sequence, and VREF is read HOLD after its last change
READ_EXIT = 100e-6
TAP_EXIT = 150e-6
SEQUENCE_START = 50e-6
SEQUENCE_EXIT = 530e-6
HOLD = 50e-6


def mode_exit(folder, name, last, windows):
    log = run_log(folder)
    real_op(log)
    reference = printed(log, "vref_normal_v")
    run = data(folder, f"{name}.dat", ["vref", "vcore"])
    time = run["scale"]

    vref = sample(time, run["vref"], last + HOLD)
    show("exit_shift_pct", abs(vref - reference) / reference * 100, 4)
    show("exit_vref_v", vref)
    show("exit_vcore_v", sample(time, run["vcore"], last + HOLD))
    for window, start, stop in windows:
        show(f"{window}_vcore_min_v", lowest(time, run["vcore"], start, stop))


def modes(folder):
    # 10-11-01-00, the production test
    mode_exit(folder, "modes", TAP_EXIT,
              (("read_to_tap", READ_EXIT, TAP_EXIT), ("tap_to_normal", TAP_EXIT, TAP_EXIT + HOLD)))


def modes_read(folder):
    # 10-11-00
    mode_exit(folder, "modes_read", READ_EXIT, (("read_to_normal", READ_EXIT, READ_EXIT + HOLD),))


def modes_sequence(folder):
    # every other change between the four modes
    mode_exit(folder, "modes_sequence", SEQUENCE_EXIT, (("sequence", SEQUENCE_START, SEQUENCE_EXIT + HOLD),))


# Power-up: the wake block's bypass pulse and VREF against VCORE at the end

def high_intervals(time, values, threshold):
    """Start and end times of each interval in which a waveform is above a threshold."""
    high = values > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [time[k + 1] for k in edges if not high[k]]
    ends = [time[k + 1] for k in edges if high[k]]
    if high[0]:
        starts.insert(0, time[0])
    if high[-1]:
        ends.append(np.inf)
    return list(zip(starts, ends))


def powerup(folder):
    run = data(folder, "powerup.dat", ["vref", "vcore", "bypw", "vdd"])
    time = run["scale"]
    # BYPW swings to VDD of the moment, so a pulse that comes while a slow ramp is still low (at
    # fast on a 100 ms ramp it comes near 0.9 V) is judged against half of that; below 0.5 V no
    # gate of the wake block switches and nothing counts
    threshold = np.where(run["vdd"] >= 0.5, 0.5 * run["vdd"], np.inf)
    pulses = high_intervals(time, run["bypw"], threshold)
    if not pulses:
        fail("BYPW never went high")
    start, end = pulses[-1]
    if not np.isfinite(end):
        fail("BYPW is still high at the end of the run")
    show("bypw_us", (end - start) * 1e6)
    show("bypw_start_us", start * 1e6)
    show("bypw_end_us", end * 1e6)
    show("bypw_start_vdd_v", sample(time, run["vdd"], start))
    show("bypw_end_vdd_v", sample(time, run["vdd"], end))

    # T_W counts from the end of the supply's rise
    risen = time[np.argmax(run["vdd"] >= 0.999 * run["vdd"][-1])]
    show("bypw_after_supply_us", (end - risen) * 1e6)
    show("bypw_pulses", len(pulses))
    show("end_error_pct", abs(run["vref"][-1] - run["vcore"][-1]) / run["vcore"][-1] * 100, 4)
    show("end_vref_v", run["vref"][-1])


# Ripple on a settled supply: the supplies are up at 10 us, and the wake pulse of the power-up must
# end within T_W's 400 us and the rise sense's release of about 250 us after that
RIPPLE_LATE = 660e-6


def ripple(folder):
    run = data(folder, "ripple.dat", ["vref", "vcore", "bypw", "vdd"])
    time = run["scale"]
    if time[-1] < RIPPLE_LATE + 100e-6:
        fail(f"the run ends at {time[-1] * 1e6:g} us, too soon after {RIPPLE_LATE * 1e6:g} us")
    pulses = high_intervals(time, run["bypw"], 0.5 * run["vdd"].mean())
    if not pulses:
        fail("BYPW never went high")
    late = 0.0
    for start, end in pulses:
        late += max(0.0, min(end, time[-1]) - max(start, RIPPLE_LATE))
    show("bypw_pulses", len(pulses))
    show("bypw_end_us", min(pulses[-1][1], time[-1]) * 1e6)
    show("bypw_late_us", late * 1e6)
    show("end_error_pct", abs(run["vref"][-1] - run["vcore"][-1]) / run["vcore"][-1] * 100, 4)


# Supply dip of the dip deck: each copy is back at vdd from DIP_END
DIP_START = 10e-6
DIP_FLOOR_END = 31e-6
DIP_END = 32e-6
RECOVERY = 300e-6
# The hold deck ends 8 us after the dips, and the shallow-dip deck's excursion row runs on from
# DIP_END
HOLD_END = 40e-6
SHALLOW = ("14", "12", "10")
DEEP = ("06", "00")


def dipped(folder, name, levels):
    log = run_log(folder)
    real_op(log)
    before = printed(log, "vref_before_v")
    columns = [f"{kind}_{level}" for level in levels for kind in ("vref", "vcore")]
    run = data(folder, f"{name}.dat", columns)
    time = run["scale"]
    for level in levels:
        vref, vcore = run[f"vref_{level}"], run[f"vcore_{level}"]
        low = lowest(time, vref, DIP_START, DIP_END + RECOVERY)
        show("dip_vcore_v", sample(time, vcore, DIP_END + RECOVERY))
        show("dip_vref_shift_pct", abs(sample(time, vref, DIP_END + RECOVERY) - before) / before * 100, 4)
        show("dip_vref_low_v", low)

        # After a dip that leaves the core running, VREF stays on C_F until VCORE has settled; the
        # hold inside the dip is the hold deck's. In a deeper dip the filter PMOS itself pulls VREF
        # down to a threshold above VCORE, or to VCORE when hot.
        if level in SHALLOW:
            window = (time >= DIP_END) & (time <= DIP_END + RECOVERY + 1e-12)
            show("dip_excursion_pct", np.abs(vref[window] - before).max() / before * 100, 4)
        else:
            show("dip_gap_v", sample(time, vref - vcore, DIP_FLOOR_END))


def dip(folder):
    dipped(folder, "dip", DEEP)


def dip_shallow(folder):
    dipped(folder, "dip_shallow", SHALLOW)


def dip_hold(folder):
    """Lowest VREF inside each shallow dip against VREF before: the bypass stays open while VDD is low."""
    log = run_log(folder)
    real_op(log)
    before = printed(log, "vref_before_v")
    columns = [f"{kind}_{level}" for level in SHALLOW for kind in ("vref", "vcore")]
    run = data(folder, "dip_hold.dat", columns)
    time = run["scale"]
    for level in SHALLOW:
        vref = run[f"vref_{level}"]
        sample(time, vref, HOLD_END)
        show("dip_hold_pct", (before - lowest(time, vref, DIP_START, HOLD_END)) / before * 100, 4)


# Current tap

def itap(folder):
    run = data(folder, "itap.dat", ["test", "branch", "other", "npn"])
    # i(vtest) is positive for current that the pad sources into the tester
    pad, tap, branch = run["scale"], run["test"], np.abs(run["branch"])
    if pad.min() > 0.3 + 1e-6 or pad.max() < 1.0 - 1e-6:
        fail(f"the pad sweep covers {pad.min():g} to {pad.max():g} V, not 0.3 to 1.0 V")
    if not np.all(branch > 0):
        fail("the bias branch carries no current")
    if not np.all(tap > 0):
        fail("the TEST pad sinks current instead of sourcing it")
    error = (tap - branch) / branch * 100
    show("track_pct", np.max(np.abs(error)), 4)
    show("ib_ua", branch.mean() * 1e6)
    show("inpn_ua", run["npn"].mean() * 1e6)


# Stability

def loops(folder, log=None):
    # bench/loops.py runs the deck itself and hands over its log
    real_op(run_log(folder) if log is None else log)
    # Loop 4 is cell 3 again, in mode 11, driving C_F through the bypass and the meter on TEST
    for loop, cell in enumerate(("cell1", "cell2", "cell3", "cell3_read"), start=1):
        voltage = data(folder, f"loop{loop}v.dat", ["out", "fb"], complex_vectors=True)
        current = data(folder, f"loop{loop}i.dat", ["probe"], complex_vectors=True)
        if not np.array_equal(voltage["scale"], current["scale"]):
            fail(f"{cell}: the two injections were swept differently")
        if not np.all(np.abs(voltage["fb"]) > 0) or not np.all(np.abs(1 - current["probe"]) > 0):
            fail(f"{cell}: the feedback port saw no signal")

        # Middlebrook: T = (Tv*Ti - 1) / (Tv + Ti + 2)
        by_voltage = -voltage["out"] / voltage["fb"]
        by_current = current["probe"] / (1 - current["probe"])
        gain = (by_voltage * by_current - 1) / (by_voltage + by_current + 2)
        try:
            show("pm_deg", measure.phase_margin_deg(voltage["scale"], gain), 4)
            show(f"{cell}_crossover_hz", measure.crossover_hz(voltage["scale"], gain), 4)
        except ValueError as error:
            fail(f"{cell}: {error}")
        show(f"{cell}_dc_gain_db", 20 * np.log10(abs(gain[0])), 4)


# Logic supply: each check is 1 ms after an event, with the code that should then be at the ladder
LINES = ["t5", "t4", "t3", "t2", "t1", "t0", "tv"]
SUPPLIES = [("VDD up, VDDD already up", 1.06e-3, 0, False),
            ("code -21 loaded", 2.1e-3, -21, True),
            ("VDDD decayed", 4.1e-3, 0, False)]
SUPPLIES_CYCLE = [("VDD up, VDDD off", 1.01e-3, 0, False),
                  ("VDDD up", 2.06e-3, 0, False),
                  ("code +21 loaded", 3.1e-3, 21, True),
                  ("VDDD off", 4.16e-3, 0, False),
                  ("VDDD on again", 5.21e-3, 0, False)]
VDDD_OFF = 0.1
# supplies_cycle holds PD high from 3.11 ms, and VDDD falls from 3.15 ms
SUPPLIES_CYCLE_DOWN = 3.14e-3


def code_lines(code, valid):
    """Expected T<5:0> and TV of a two's complement code."""
    word = code % 64
    return [(word >> bit) & 1 for bit in range(5, -1, -1)] + [int(valid)]


def supplied(folder, name, checks):
    run = data(folder, f"{name}.dat", ["vref", "vcore", "bypw", "vdd", "vddd"] + LINES + ["pdh"])
    time = run["scale"]
    if time[-1] < checks[-1][1] - 1e-6:
        fail(f"the run ends at {time[-1] * 1e3:g} ms, before the last check")
    lines = np.array([run[line] for line in LINES])
    wrong = 0
    for event, when, code, valid in checks:
        vdd = sample(time, run["vdd"], when)
        levels = [int(sample(time, line, when) > vdd / 2) for line in lines]
        if levels != code_lines(code, valid):
            print(f"* {event}: lines {levels}, expected {code_lines(code, valid)}")
            wrong += 1
        vcore = sample(time, run["vcore"], when)
        error = abs(sample(time, run["vref"], when) - vcore) / vcore * 100
        print(f"* {event}: VREF - VCORE {error:.4f} % at {when * 1e3:g} ms")
        show("vref_error_pct", error, 4)
        if code:
            show("change_error_pct", error, 4)
    show("code_errors", wrong)

    # Time with a line or PDH high while VDDD is off, against VDD at that moment
    off = run["vddd"] < VDDD_OFF
    shifted = np.vstack([lines, run["pdh"]])
    high = np.any(shifted > 0.5 * np.maximum(run["vdd"], 0.2), axis=0) & off
    show("off_high_us", trapezoid(high.astype(float), time) * 1e6, 4)
    show("bypw_pulses", len(high_intervals(time, run["bypw"], 0.5 * run["vdd"][-1])))
    return run


def powered_down(run, when):
    time = run["scale"]
    if not sample(time, run["pdh"], when) > sample(time, run["vdd"], when) / 2:
        fail(f"PDH is low at {when * 1e3:g} ms, while PD is high")


def supplies(folder):
    supplied(folder, "supplies", SUPPLIES)


def supplies_cycle(folder):
    run = supplied(folder, "supplies_cycle", SUPPLIES_CYCLE)
    powered_down(run, SUPPLIES_CYCLE_DOWN)


# Trim load through the register: code 0 just before the strobe, the code 1 ms after it, and code 0
# again 1 ms after RST_N
LOAD_CODE = -21
LOAD_BEFORE = 490e-6
LOAD_STROBE = 500e-6
LOAD_AFTER = 1.5e-3
LOAD_RESET = 1.5e-3
LOAD_END = 2.5e-3


def load(folder):
    run = data(folder, "load.dat", ["vref", "vcore", "bypw", "vdd", "vddd"] + LINES)
    time = run["scale"]
    if time[-1] < LOAD_END - 1e-6:
        fail(f"the run ends at {time[-1] * 1e3:g} ms, before the last check")
    lines = np.array([run[line] for line in LINES])
    wrong = 0
    for event, when, code, valid in (("reset released", LOAD_BEFORE, 0, False),
                                     (f"code {LOAD_CODE} loaded, second strobe ignored", LOAD_AFTER, LOAD_CODE, True),
                                     ("reset again", LOAD_END, 0, False)):
        vdd = sample(time, run["vdd"], when)
        levels = [int(sample(time, line, when) > vdd / 2) for line in lines]
        if levels != code_lines(code, valid):
            print(f"* {event}: lines {levels}, expected {code_lines(code, valid)}")
            wrong += 1
    show("code_errors", wrong)

    # The code's value is VCORE with the code at the ladder. The step itself scales with V_BE, so
    # it is 0.084 % at 27 C and smaller hot.
    before = sample(time, run["vref"], LOAD_BEFORE)
    after = sample(time, run["vref"], LOAD_AFTER)
    show("vref_before_v", before)
    show("vref_after_v", after)
    show("step_pct", (after - before) / before / LOAD_CODE * 100, 4)
    vcore = sample(time, run["vcore"], LOAD_AFTER)
    show("load_error_pct", abs(after - vcore) / vcore * 100, 4)

    # Back at code 0, VREF against VCORE and against its reading before the load
    end = sample(time, run["vref"], LOAD_END)
    vcore = sample(time, run["vcore"], LOAD_END)
    show("reset_error_pct", max(abs(end - vcore) / vcore, abs(end - before) / before) * 100, 4)

    # Where the power-up's pulse still runs at the strobe (slow), the load restarts its timer and
    # the two make one pulse, so the load's pulse is timed from the strobe
    pulses = [pulse for pulse in high_intervals(time, run["bypw"], 0.5 * run["vdd"][-1]) if pulse[1] > LOAD_STROBE]
    if (len(pulses) != 2 or not all(np.isfinite(end) for _, end in pulses) or pulses[0][0] > LOAD_RESET
            or pulses[1][0] < LOAD_RESET):
        fail(f"expected one finished wake pulse after the strobe and one after RST_N, found {pulses}")
    show("load_bypw_us", (pulses[0][1] - max(pulses[0][0], LOAD_STROBE)) * 1e6)
    show("reset_bypw_us", (pulses[1][1] - pulses[1][0]) * 1e6)


# Power-down: PD high from PD_ON to PD_OFF on a settled part, the supply currents averaged over the
# last PD_WINDOW of it, VREF shortly after PD falls and 1 ms after
PD_ON = 700e-6
PD_OFF = 1.7e-3
PD_WINDOW = 200e-6
PD_RESUME = 1.8e-3
PD_CHECK = 2.7e-3


def mean_over(time, values, start, stop):
    """Time average of a waveform from start to stop, with its values at both ends interpolated."""
    if not stop > start:
        fail(f"an empty window from {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[sample(time, values, start)], values[inside], [sample(time, values, stop)]])
    return float(trapezoid(levels, points) / (stop - start))


def pd(folder):
    run = data(folder, "pd.dat", ["vref", "vcore", "bypw", "pdh", "vdd", "ivdd", "ivddd", "ipd"])
    time = run["scale"]
    if time[-1] < PD_CHECK - 1e-6:
        fail(f"the run ends at {time[-1] * 1e3:g} ms, before the check at {PD_CHECK * 1e3:g} ms")
    vdd = run["vdd"][-1]
    if sample(time, run["bypw"], PD_ON) > vdd / 2:
        fail("the power-up's wake pulse is still running when PD rises")
    if sample(time, run["pdh"], PD_OFF - PD_WINDOW) < vdd / 2 or sample(time, run["pdh"], PD_OFF) < vdd / 2:
        fail("PDH is not high over the window in power-down")
    if sample(time, run["pdh"], PD_CHECK) > vdd / 2:
        fail("PDH is still high after PD has fallen")

    # Sources deliver negative current. VDDD's share counts the PD pin, which the SoC drives from it.
    start = PD_OFF - PD_WINDOW
    supply = -mean_over(time, run["ivdd"], start, PD_OFF)
    logic = -mean_over(time, run["ivddd"], start, PD_OFF)
    pin = -mean_over(time, run["ipd"], start, PD_OFF)
    show("pd_vdd_na", supply * 1e9, 4)
    show("pd_vddd_na", (logic + pin) * 1e9, 4)
    show("pd_pin_na", pin * 1e9, 4)
    show("pd_total_na", (supply + logic + pin) * 1e9, 4)
    show("pd_vref_down_v", sample(time, run["vref"], PD_OFF))
    show("pd_vcore_down_v", sample(time, run["vcore"], PD_OFF))

    # Relative to VCORE before power-down, which stays finite when the core does not come back.
    # Soon after PD falls VREF must match both VCORE and its old value: at slow the filter holds
    # VREF through power-down, and hot it lets VREF follow the collapsed core.
    before = sample(time, run["vcore"], PD_ON)
    vref, vcore = sample(time, run["vref"], PD_RESUME), sample(time, run["vcore"], PD_RESUME)
    show("pd_resume_pct", max(abs(vref - vcore), abs(vref - before)) / before * 100, 4)
    vref, vcore = sample(time, run["vref"], PD_CHECK), sample(time, run["vcore"], PD_CHECK)
    show("pd_error_pct", abs(vref - vcore) / before * 100, 4)
    show("pd_vref_v", vref)

    pulses = [pulse for pulse in high_intervals(time, run["bypw"], vdd / 2) if pulse[0] > PD_OFF]
    if pulses:
        show("pd_bypw_start_us", (pulses[0][0] - PD_OFF) * 1e6)
    if pulses and np.isfinite(pulses[0][1]):
        show("pd_bypw_us", (pulses[0][1] - pulses[0][0]) * 1e6)
    show("pd_bypw_pulses", len(pulses))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        fail(f"usage: post.py {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    BENCHES[sys.argv[1]](folder)


BENCHES = {name: function for name, function in globals().items()
           if name in ("dc", "tc", "noise", "psrr", "startup", "settle", "itap", "pins", "loops", "restart", "readout",
                       "modes", "modes_read", "modes_sequence", "dip", "dip_shallow", "dip_hold", "wakeup",
                       "powerup", "lvload", "supplies", "supplies_cycle", "load", "pd", "ripple")}

if __name__ == "__main__":
    main()
