"""Model bench: block simulations at one corner, the fit, the compiled model against the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import fit  # noqa: E402

DECKS = ROOT / "bench" / "model"
SOURCE = ROOT / "model" / "rebref.va"
BAND = 0.005
RAMP = 10e-6
# The model's supply trip is 1 mV wide, so VDD must clear v_dip by more than that
TRIP_MARGIN = 0.01
TEST_TEMP = 27.0
TEST_VDD = 1.8
# VREF against temperature at code 0 and at both ends of the trim range
CHECK_CODES = (0, -32, 31)
# The code that bench/model/retrim.spice loads, and when
RETRIM_CODE = 31
RETRIM_AT = 20e-6
# Power-down: the transistors' supply current over the end of a run held down from power-up, and
# the model through 1 ms of power-down from a settled part
DOWN_STOP = 300e-6
DOWN_WINDOW = 100e-6
PD_ON = 20e-6
PD_OFF = 1.02e-3


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VDDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def top_cell(folder):
    """The top cell alone, so that the blocks come from signoff's netlist."""
    text = (ROOT / "netlist" / "rebref_analog.spice").read_text()
    found = re.search(r"^\.subckt rebref_analog .*?^\.ends rebref_analog\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise BenchError("netlist/rebref_analog.spice holds no subckt rebref_analog")
    path = folder / "top.spice"
    path.write_text(found.group(0) + "\n")
    return path


def simulate(folder, deck, fills, outputs):
    text = (DECKS / deck).read_text()
    for key, value in fills.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{deck}: unfilled {', '.join(sorted(set(left)))}")
    path = folder / deck.replace(".spice", ".sp")
    path.write_text(text)
    log = folder / deck.replace(".spice", ".log")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise BenchError(f"{deck}: ngspice exited with {status}, see {log.name}")
    problem = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted).*$", text)
    if problem:
        raise BenchError(f"{deck}: {problem.group(0).strip()}")
    if re.search(r"(?i)transient op started|transient op finished", text):
        raise BenchError(f"{deck}: the operating point converged only through the transient "
                         "fallback")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck}: wrote no {output}")
    return text


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{name} not printed")
    return float(found[-1])


def read(folder, name, columns, complex_vectors=False):
    try:
        return measure.read_wrdata(folder / name, columns, complex_vectors=complex_vectors)
    except ValueError as error:
        raise BenchError(str(error)) from None


def code_lines(prefix, code, high):
    """alter lines that set the sources v<prefix>5 to v<prefix>0 to a trim code."""
    return [f"alter v{prefix}{bit} dc = {high * level:g}"
            for bit, level in zip(range(5, -1, -1), fit.code_bits(code))]


def code_name(code):
    return f"m{-code}" if code < 0 else str(code)


def temperature_sweeps(prefix, high, stem):
    """VREF against temperature at each checked code, one file a code.

    Transistor sweeps run down from 105 C, because on the extracted core the first operating point
    of a sweep converges about five times faster hot than at -20 C. The model's follow suit.
    """
    lines = []
    for code in CHECK_CODES:
        lines += code_lines(prefix, code, high)
        lines += ["dc temp 105 -20 -5", f"wrdata {stem}_{code_name(code)}.dat v(vref)"]
    return "\n".join(lines), [f"{stem}_{code_name(code)}.dat" for code in CHECK_CODES]


def temperature_sweep(folder, name, column="vref"):
    """Temperatures and values of one sweep, in rising temperature."""
    sweep = read(folder, name, [column])
    order = np.argsort(sweep["scale"])
    return sweep["scale"][order], sweep[column][order]


def filter_temperatures(corner):
    if corner - 10 < -20:
        return [corner, corner + 10, corner + 20]
    if corner + 10 > 105:
        return [corner - 20, corner - 10, corner]
    return [corner - 10, corner, corner + 10]


def transistor_runs(folder, fills, corner_temp):
    """Block simulations at this corner, fitted into the model's parameters with their benches."""
    fitted = {}

    def take(values, bench):
        for name, value in values.items():
            fitted[name] = (float(value), bench)

    # Core: V_BE, the ladder, the PTAT stack and the supply current
    simulate(folder, "core.spice", fills, ["core.dat"])
    core = read(folder, "core.dat", ["vbe", "vdiv", "vcore", "supply"])
    temp = core["scale"]
    vbe_law, vbe_residual = fit.fit_vbe(temp, core["vbe"])
    ptat_law, ptat_residual = fit.fit_ptat(temp, core["vcore"] - core["vdiv"])
    take(vbe_law, "core")
    take(ptat_law, "core")
    take({"ladder": fit.fit_ladder(core["vbe"], core["vdiv"])}, "core")
    i_supply, supply_exponent = fit.fit_power("supply current", temp, -core["supply"])
    take({"i_supply": i_supply, "supply_exponent": supply_exponent}, "core")
    print(f"fit core: V_BE law within {vbe_residual * 1e6:.0f} uV, PTAT law within "
          f"{ptat_residual * 1e6:.0f} uV")

    # Ladder ratio at every trim code, at the corner's temperature
    simulate(folder, "trim.spice", fills, ["trim.dat"])
    sweep = read(folder, "trim.dat", ["vbe", "vdiv"])
    if not np.array_equal(np.round(sweep["scale"]), list(fit.CODES)):
        raise BenchError("trim.spice: the sweep does not visit every code once")
    codes = np.round(sweep["scale"])
    trim, trim_residual = fit.fit_trim(codes, sweep["vbe"], sweep["vdiv"])
    take({name: trim[name] for name in ("ladder_step", "ladder_square", "ladder_bow")}, "trim")
    dac, dac_residual = fit.fit_dac(codes, sweep["vbe"], corner_temp)
    take(dac, "trim")
    print(f"fit trim: k/N {trim['ladder']:.6f} + {trim['ladder_step']:.5g} a code "
          f"{trim['ladder_square']:+.3g} code^2 {trim['ladder_bow']:+.3g} code |code| at {corner_temp:g} C, within "
          f"{trim_residual:.2g} of a step; {fitted['ladder'][0]:.6f} at code 0 over temperature; "
          f"V_BE {dac['dac_gain']:.4f} V_T ln(1 + code / {dac['dac_codes']:.2f}) within "
          f"{dac_residual * 1e6:.0f} uV")

    # Filter element at three temperatures, one of them the corner's own
    temps = filter_temperatures(corner_temp)
    if corner_temp not in temps:
        raise BenchError("no filter sweep at the corner's temperature")
    sweeps = []
    for index, value in enumerate(temps):
        sweeps += [f"option temp = {value:g}", "dc vref 0 0.8 5m", f"wrdata filter_{index}.dat i(vref)"]
    sweeps.append(f"option temp = {corner_temp:g}")
    outputs = [f"filter_{index}.dat" for index in range(len(temps))] + ["filter_ac.dat"]
    simulate(folder, "filter.spice", dict(fills, SWEEPS="\n".join(sweeps)), outputs)
    off_currents, slopes, rates = [], [], []
    for index, value in enumerate(temps):
        sweep = read(folder, f"filter_{index}.dat", ["current"])
        volts = 0.7 - sweep["scale"][::-1]
        off, slope, spread, rate = fit.fit_filter(volts, sweep["current"][::-1], value)
        off_currents.append(off)
        slopes.append(slope)
        rates.append(rate)
        print(f"fit filter at {value:g} C: I_off {off:.4g} A, V_T {slope * 1e3:.4g} mV, "
              f"weighted log error {spread:.3g}")
    admittance = read(folder, "filter_ac.dat", ["current"], complex_vectors=True)
    c_filter = fit.fit_capacitance(admittance["scale"], admittance["current"])
    take({"i_off": off_currents[temps.index(corner_temp)], "v_off": slopes[temps.index(corner_temp)],
          "e_off": fit.fit_activation(temps, rates),
          "temp_fit": corner_temp, "c_filter": c_filter}, "filter")

    # Supply gain and noise of VCORE; VREF against temperature at each checked code
    sweeps, outputs = temperature_sweeps("c", fills["VDDD"], "transistor_tc")
    simulate(folder, "supply.spice", dict(fills, CHECKS=sweeps),
             ["supply_ac.dat", "core_noise.dat"] + outputs)
    supply = read(folder, "supply_ac.dat", ["vcore", "vref"], complex_vectors=True)
    rejection, error_db = fit.fit_supply(supply["scale"], supply["vcore"])
    take(rejection, "supply")
    take({"c_couple": fit.fit_coupling(supply["scale"], supply["vref"], c_filter)}, "supply")
    take({"vdd_fit": float(fills["VDD"])}, "supply")
    print(f"fit supply: VCORE's supply gain within {error_db:.2g} dB")
    noise = read(folder, "core_noise.dat", ["density"])
    density, error = fit.fit_noise(noise["scale"], noise["density"])
    take(density, "supply")
    print(f"fit noise: VCORE's density within {error * 100:.2g} %")

    # Test modes, with the tester forcing the pins
    simulate(folder, "tap.spice", fills, ["tap.dat"])
    i_tap, tap_exponent = fit.fit_power("tap current", *temperature_sweep(folder, "tap.dat", "current"))
    take({"i_tap": i_tap, "tap_exponent": tap_exponent}, "tap")

    simulate(folder, "bypass.spice", fills, ["bypass.dat"])
    bypass = read(folder, "bypass.dat", ["current"])
    switch, v_core, error = fit.fit_bypass(bypass["scale"][::-1], bypass["current"][::-1])
    take(switch, "bypass")
    print(f"fit bypass: VCORE {v_core:.5g} V unloaded, within {error * 100:.2g} % of the peak")

    simulate(folder, "read.spice", fills, ["read.dat"])
    sweep = read(folder, "read.dat", ["current"])
    take({"r_read": fit.fit_read(sweep["scale"], sweep["current"])}, "read")

    # Wake block: pulse width after a power-up ramp, trip point on a slow ramp
    simulate(folder, "pulse.spice", fills, ["pulse.dat"])
    pulse = read(folder, "pulse.dat", ["fast", "fast_bypw", "slow", "slow_arm"])
    wake = fit.fit_wake(pulse["scale"], pulse["fast_bypw"], pulse["fast"],
                        pulse["scale"], pulse["slow_arm"], pulse["slow"])
    take(wake, "pulse")
    print(f"fit pulse: BYPW high for {wake['t_wake'] * 1e6:.4g} us, V_DIP {wake['v_dip']:.4g} V")
    if wake["v_dip"] > float(fills["VDD"]) - TRIP_MARGIN:
        raise BenchError(f"V_DIP {wake['v_dip']:.4g} V is within {TRIP_MARGIN * 1e3:g} mV of VDD, so "
                         "the model would stay armed")

    # Supply current in power-down
    simulate(folder, "powerdown.spice", dict(fills, STOP=f"{DOWN_STOP:g}"), ["powerdown.dat"])
    down = read(folder, "powerdown.dat", ["current"])
    take({"i_down": fit.fit_powerdown(down["scale"], -down["current"], DOWN_STOP - DOWN_WINDOW)},
         "powerdown")
    print(f"fit powerdown: {fitted['i_down'][0] * 1e9:.4g} nA from VDD")
    return fitted


def model_runs(folder, fills, fitted):
    """The compiled model at this corner against the transistors; prints the figures."""
    osdi = folder / "rebref.osdi"
    osdi.unlink(missing_ok=True)
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    if compiled.returncode != 0 or not osdi.is_file():
        raise BenchError("OpenVAF failed: " + (compiled.stderr or compiled.stdout).strip()[-400:])
    card = folder / "model_card.spice"
    card.write_text(fit.model_card("rebref_fit", fitted, SOURCE.read_text()))
    # In normal mode VREF's only conductance is the filter element, so operating points start from
    # the fitted VCORE
    corner = float(fitted["temp_fit"][0])
    fills = dict(fills, OSDI=osdi, CARD=card,
                 VREF=f"{fit.core_voltage(fitted, corner, fills['VDD']):.6f}",
                 TESTVREF=f"{fit.core_voltage(fitted, TEST_TEMP, TEST_VDD):.6f}")
    for name, (value, bench) in fitted.items():
        print(f"parameter {name} {value:.6g} from {bench}")

    # VREF against temperature at each checked code
    sweeps, outputs = temperature_sweeps("c", fills["VDDD"], "model_tc")
    simulate(folder, "check.spice", dict(fills, CHECKS=sweeps), outputs)
    for code in CHECK_CODES:
        model = temperature_sweep(folder, f"model_tc_{code_name(code)}.dat")
        transistors = temperature_sweep(folder, f"transistor_tc_{code_name(code)}.dat")
        print(f"VREF against temperature at code {code}")
        show("vref_err_mv", fit.vref_error(*model, *transistors) * 1e3)

    # Supply rejection and noise in normal mode
    simulate(folder, "small.spice", fills, ["model_psrr.dat", "model_noise.dat"])
    psrr = read(folder, "model_psrr.dat", ["vref"], complex_vectors=True)
    show("psrr_db", np.min(-20 * np.log10(np.abs(psrr["vref"]))), 4)
    noise = read(folder, "model_noise.dat", ["density"])
    try:
        show("vn_uvrms", measure.integrated_noise(noise["scale"], noise["density"], 0.1, 100e3) * 1e6)
    except ValueError as error:
        raise BenchError(str(error)) from None

    # Normal-mode wake-up, current-limited by the filter element
    vcore = float(fills["VREF"])
    volts = np.linspace(BAND * vcore, vcore, 2001)
    current = fit.filter_current(volts, fitted["i_off"][0], fitted["v_off"][0])
    stop = 2 * fitted["c_filter"][0] * trapezoid(1 / current, volts)
    fills = dict(fills, STEP=f"{stop / 2000:.6g}", STOP=f"{stop:.6g}", MAXSTEP=f"{stop / 400:.6g}")
    simulate(folder, "wake.spice", fills, ["model_wake.dat"])
    wake = read(folder, "model_wake.dat", ["vref"])
    show("wake_s", settle(wake["scale"], wake["vref"], vcore))

    # Power-up from zero, VREF charged through the bypass while BYPW is high
    simulate(folder, "powerup.spice", fills, ["model_powerup.dat"])
    powerup = read(folder, "model_powerup.dat", ["vref"])
    show("powerup_wake_us", settle(powerup["scale"], powerup["vref"], vcore, RAMP) * 1e6)

    # Bypass and read settling, for the production test's wait times
    log = simulate(folder, "settle.spice", fills, ["model_bypass.dat", "model_read.dat"])
    bypass = read(folder, "model_bypass.dat", ["vref"])
    show("byp_settle_us", settle(bypass["scale"], bypass["vref"], vcore) * 1e6)
    reading = read(folder, "model_read.dat", ["test"])
    show("read_settle_us", settle(reading["scale"], reading["test"], printed(log, "test_final")) * 1e6)

    # A new code loaded with VDD up: the wake pulse restarts and VREF follows through the bypass
    final = fit.core_voltage(fitted, corner, fills["VDD"], RETRIM_CODE)
    stop = RETRIM_AT + 2 * fitted["t_wake"][0]
    simulate(folder, "retrim.spice", dict(fills, AT=f"{RETRIM_AT:g}", STOP=f"{stop:.6g}"),
             ["model_retrim.dat"])
    retrim = read(folder, "model_retrim.dat", ["vref"])
    show("retrim_us", settle(retrim["scale"], retrim["vref"], final, RETRIM_AT) * 1e6)

    # Power-down from a settled part and back: VREF is not held, and the wake pulse charges it again
    stop = PD_OFF + 2 * fitted["t_wake"][0]
    simulate(folder, "resume.spice", dict(fills, ON=f"{PD_ON:g}", OFF=f"{PD_OFF:g}", STOP=f"{stop:.6g}"),
             ["model_resume.dat"])
    resume = read(folder, "model_resume.dat", ["vref", "timer", "current"])
    time = resume["scale"]
    window = (time >= PD_OFF - DOWN_WINDOW) & (time <= PD_OFF)
    show("pd_na", -trapezoid(resume["current"][window], time[window]) / (time[window][-1] - time[window][0])
         * 1e9)
    show("pd_vref_v", float(np.interp(PD_OFF, time, resume["vref"])))
    show("pd_resume_us", settle(time, resume["vref"], vcore, PD_OFF) * 1e6)
    pulse = [end for start, end in fit.pulses(time, resume["timer"], 1.0)
             if start < PD_OFF and end is not None and end > PD_OFF]
    if len(pulse) != 1:
        raise BenchError("the model's wake timer gives no single pulse that ends after PD falls")
    show("pd_wake_us", (pulse[0] - PD_OFF) * 1e6)

    # Values at the production test's 27 C and 1.8 V
    log = simulate(folder, "test.spice", fills, [])
    show("vref_test_v", printed(log, "vref_test"))
    show("tap_test_ua", printed(log, "tap_test") * 1e6)


def settle(time, values, final, start=None):
    try:
        return measure.settling_time(time, values, final, BAND,
                                     float(time[0]) if start is None else start)
    except ValueError as error:
        raise BenchError(str(error)) from None


def show(name, value, digits=6):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        fills = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
                 "TOP": top_cell(folder), "LDO": ROOT / "bench" / "ldo_pair.spice",
                 "VDD": float(env["SIGNOFF_VDD"]), "VDDD": float(env["SIGNOFF_VDDD"]),
                 "RAMP": f"{RAMP:g}"}
        fitted = transistor_runs(folder, fills, float(env["SIGNOFF_TEMP"]))
        model_runs(folder, fills, fitted)
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
