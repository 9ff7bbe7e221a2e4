"""Parameter fits of the rebref model from block simulations at one corner."""

import re

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import least_squares

from measure._check import finite_scalar, real_array, same_length

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 300.15  # the model's `T_REF


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def _sweep(name, x, y, minimum=5):
    x = real_array(name + " axis", x)
    y = real_array(name, y)
    same_length((name + " axis", name), x, y)
    if len(x) < minimum:
        raise ValueError(f"{name}: need at least {minimum} points, got {len(x)}")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: the sweep axis must rise strictly")
    return x, y


def _temperatures(name, temp_c):
    if temp_c.min() > -20 + 1e-6 or temp_c.max() < 105 - 1e-6:
        raise ValueError(f"{name}: the sweep covers {temp_c.min():g} to {temp_c.max():g} C, "
                         "not -20 to 105 C")


# Temperature laws

def vbe_terms(temp_c):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    ratio = kelvin / T_REF
    return np.column_stack([1 - ratio, ratio, -thermal_voltage(temp_c) * np.log(ratio)])


def vbe_law(temp_c, vg0, vbe_ref, xti):
    return vbe_terms(temp_c) @ np.array([vg0, vbe_ref, xti])


def ptat_terms(temp_c):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    vt = thermal_voltage(temp_c)
    return np.column_stack([vt, np.ones_like(vt), vt * np.log(kelvin / T_REF)])


def ptat_law(temp_c, gain, offset, curve):
    return ptat_terms(temp_c) @ np.array([gain, offset, curve])


def core_voltage(fitted, temp_c, vdd, code=0):
    """VCORE of the fitted laws at one temperature, supply and trim code (the model's DC value)."""
    value = {name: entry[0] for name, entry in fitted.items()}
    vbe = vbe_law([temp_c], value["vg0"], value["vbe_ref"], value["xti"])[0]
    ptat = ptat_law([temp_c], value["ptat_gain"], value["ptat_offset"], value["ptat_curve"])[0]
    vt = thermal_voltage(temp_c)
    vbe += value["dac_gain"] * vt * np.log(1 + code / value["dac_codes"])
    ladder = (value["ladder"] + code * value["ladder_step"] + value["ladder_square"] * code ** 2
              + value["ladder_bow"] * code * abs(code))
    return float(ladder * vbe + ptat + value["line"] * (vdd - value["vdd_fit"]))


def _linear(name, terms, values, tolerance):
    solution, *_ = np.linalg.lstsq(terms, values, rcond=None)
    residual = np.max(np.abs(terms @ solution - values))
    if residual > tolerance:
        raise ValueError(f"{name}: the law leaves {residual * 1e3:.3g} mV, "
                         f"more than {tolerance * 1e3:g} mV")
    return solution, residual


def fit_vbe(temp_c, vbe, tolerance=0.5e-3):
    """V_BE = vg0 (1 - T/T_r) + vbe_ref T/T_r - xti V_T ln(T/T_r)."""
    temp_c, vbe = _sweep("V_BE", temp_c, vbe)
    _temperatures("V_BE", temp_c)
    (vg0, vbe_ref, xti), residual = _linear("V_BE", vbe_terms(temp_c), vbe, tolerance)
    return {"vg0": vg0, "vbe_ref": vbe_ref, "xti": xti}, residual


def fit_ptat(temp_c, vptat, tolerance=0.5e-3):
    """VCORE - VDIV = gain V_T + offset + curve V_T ln(T/T_r)."""
    temp_c, vptat = _sweep("PTAT step", temp_c, vptat)
    _temperatures("PTAT step", temp_c)
    (gain, offset, curve), residual = _linear("PTAT step", ptat_terms(temp_c), vptat, tolerance)
    return {"ptat_gain": gain, "ptat_offset": offset, "ptat_curve": curve}, residual


def fit_ladder(vbe, vdiv, tolerance=1e-3):
    """k/N of the ladder, which must hold at every temperature."""
    vbe = real_array("V_BE", vbe)
    vdiv = real_array("VDIV", vdiv)
    same_length(("V_BE", "VDIV"), vbe, vdiv)
    if np.any(vbe <= 0):
        raise ValueError("V_BE must be positive")
    ratio = vdiv / vbe
    middle = float(np.median(ratio))
    if not 0 < middle < 1 or np.max(np.abs(ratio / middle - 1)) > tolerance:
        raise ValueError(f"ladder ratio {ratio.min():.5g} to {ratio.max():.5g} is not one constant "
                         "below 1")
    return middle


CODES = range(-32, 32)


def code_bits(code):
    """Levels of C5 to C0 (1 high) for a two's complement trim code."""
    if int(code) != code or code not in CODES:
        raise ValueError(f"trim code {code} is outside -32 to 31")
    word = int(code) % 64
    return [(word >> bit) & 1 for bit in range(5, -1, -1)]


def _codes(codes):
    if len(codes) < 3 or len(set(codes)) != len(codes):
        raise ValueError("trim: at least 3 different codes are needed")
    if 0 not in codes or np.ptp(codes) < 32:
        raise ValueError("trim: the codes must include 0 and span at least 32 steps")


def fit_trim(codes, vbe, vdiv, tolerance=0.1):
    """k/N = ladder + code * step + square * code^2 + bow * code * |code| over the trim codes.

    The last two terms are the VDIV divider's load on the ladder: its current between the tap
    and F32 shortens the steps towards both ends and shifts F32 itself, by unequal amounts above
    and below code 0 since the ladder is longer under the tap. Returns the four terms, at one
    temperature, and the largest residual in steps.
    """
    codes = real_array("trim code", codes)
    vbe = real_array("V_BE", vbe)
    vdiv = real_array("VDIV", vdiv)
    same_length(("trim code", "V_BE", "VDIV"), codes, vbe, vdiv)
    _codes(codes)
    if np.any(vbe <= 0):
        raise ValueError("V_BE must be positive")
    ratio = vdiv / vbe
    terms = np.column_stack([np.ones_like(codes), codes, codes ** 2, codes * np.abs(codes)])
    solution, *_ = np.linalg.lstsq(terms, ratio, rcond=None)
    ladder, step, square, bow = solution
    if not step > 0 or not 0 < ladder < 1:
        raise ValueError(f"trim: k/N of {ladder:.5g} and a step of {step:.3g} do not make a ladder "
                         "that rises with the code")
    residual = float(np.max(np.abs(terms @ solution - ratio)) / step)
    if residual > tolerance:
        raise ValueError(f"trim: k/N leaves its line by {residual:.3g} of a step")
    return {"ladder": float(ladder), "ladder_step": float(step), "ladder_square": float(square),
            "ladder_bow": float(bow)}, residual


def fit_dac(codes, vbe, temp_c, tolerance=2e-4):
    """V_BE = V_BE(0) + gain * V_T * ln(1 + code / dac_codes) over the trim codes.

    The DAC's binary weights miss their ratios by a few percent, which leaves about 75 uV of V_BE
    off the law at the carries of bit 3, so the tolerance is 0.2 mV. Returns the gain and
    dac_codes, and the largest residual in volts.
    """
    codes = real_array("trim code", codes)
    vbe = real_array("V_BE", vbe)
    same_length(("trim code", "V_BE"), codes, vbe)
    _codes(codes)
    vt = float(thermal_voltage(finite_scalar("temperature", temp_c)))
    base = vbe[codes == 0][0]

    def misfit(params):
        gain, dac_codes = params
        return base + gain * vt * np.log(1 + codes / dac_codes) - vbe

    fitted = least_squares(misfit, [1.0, 70.0], bounds=([0.1, 33.0], [10.0, 1e4]))
    gain, dac_codes = fitted.x
    residual = float(np.max(np.abs(misfit(fitted.x))))
    if residual > tolerance:
        raise ValueError(f"feed DAC: V_BE leaves its law by {residual * 1e6:.3g} uV")
    return {"dac_gain": float(gain), "dac_codes": float(dac_codes)}, residual


def fit_power(name, temp_c, current, tolerance=0.02):
    """current = i_ref (T/T_r)^exponent; returns (i_ref, exponent)."""
    temp_c, current = _sweep(name, temp_c, current)
    _temperatures(name, temp_c)
    if np.any(current <= 0):
        raise ValueError(f"{name}: current must be positive")
    terms = np.column_stack([np.ones_like(temp_c), np.log((temp_c + KELVIN) / T_REF)])
    (log_ref, exponent), *_ = np.linalg.lstsq(terms, np.log(current), rcond=None)
    error = np.max(np.abs(np.exp(terms @ [log_ref, exponent]) / current - 1))
    if error > tolerance:
        raise ValueError(f"{name}: the power law is off by {error * 100:.2g} %")
    return float(np.exp(log_ref)), float(exponent)


def fit_powerdown(time, current, start, minimum=5):
    """Mean supply current in power-down, over the run from `start` to its end."""
    time, current = _sweep("power-down current", time, current)
    start = finite_scalar("start", start)
    window = time >= start
    if not time[0] < start or np.count_nonzero(window) < minimum:
        raise ValueError(f"power-down current: need at least {minimum} points from {start:g} s, "
                         "after the run's start")
    mean = trapezoid(current[window], time[window]) / (time[-1] - time[window][0])
    if not mean > 0:
        raise ValueError("power-down current: the supply must deliver current")
    return float(mean)


# Supply rejection

def lead_lag(freq, line, zero_1, pole_1, zero_2, pole_2, zero_3, pole_3):
    s = 1j * np.asarray(freq, dtype=float)
    return (line * (1 + s / zero_1) / (1 + s / pole_1) * (1 + s / zero_2) / (1 + s / pole_2)
            * (1 + s / zero_3) / (1 + s / pole_3))


def fit_supply(freq, gain, tolerance_db=3.0):
    """VCORE / VDD as a DC gain with three lead-lag sections (frequencies in Hz).

    The first section carries the rise of the gain from 1 kHz to 100 kHz. The other two make the
    peak near 4 MHz that the trim tree in ctat brings, with a zero near 2 MHz and two poles near
    5 MHz. At all three corners the third section's zero lands far above the sweep, at the bound of
    100 times the top frequency. The shape leaves about 2 dB at the smaller bump near 100 kHz and
    the dip near 500 kHz.
    """
    freq = real_array("frequency", freq)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise ValueError("supply gain: complex values of the frequency's length are needed")
    if len(freq) < 10 or np.any(np.diff(freq) <= 0) or freq[0] > 1e-6 * 1.001:
        raise ValueError("supply gain: a rising sweep from 1 uHz is needed")
    if np.any(gain == 0):
        raise ValueError("supply gain: zero response")
    line = float(np.real(gain[0]))
    if abs(np.imag(gain[0])) > 0.01 * abs(line):
        raise ValueError("supply gain: the lowest frequency is not at DC")

    def residual(x):
        model = lead_lag(freq, line, *np.exp(x))
        ratio = np.log(model / gain)
        return np.concatenate([ratio.real, ratio.imag])

    # Starts for the lower sections, and the third in the trim tree's band
    top = freq[-1]
    bounds = (np.log(freq[1]), np.log(100 * top))
    best = None
    for lower in ([1e3, 1e5, 1e6, 1e7], [1e4, 1e5, top / 10, top], [1e2, 1e4, 1e5, 1e6]):
        for centre in (top / 100, top / 10, top / 2):
            start = np.clip(np.log(lower + [centre, 2 * centre]), *bounds)
            result = least_squares(residual, start, bounds=bounds)
            if best is None or result.cost < best.cost:
                best = result
    zero_1, pole_1, zero_2, pole_2, zero_3, pole_3 = np.exp(best.x)
    model = lead_lag(freq, line, zero_1, pole_1, zero_2, pole_2, zero_3, pole_3)
    error_db = np.max(np.abs(20 * np.log10(np.abs(model / gain))))
    if error_db > tolerance_db:
        raise ValueError(f"supply gain: the fit is off by {error_db:.2g} dB")
    return {"line": line, "zero_1": zero_1, "pole_1": pole_1, "zero_2": zero_2,
            "pole_2": pole_2, "zero_3": zero_3, "pole_3": pole_3}, error_db


def fit_coupling(freq, gain_vref, c_filter, band=(1e4, 1e6)):
    """Capacitance from VDD onto VREF, from the flat top of VREF's supply gain."""
    freq = real_array("frequency", freq)
    magnitude = np.abs(np.asarray(gain_vref, dtype=complex))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)):
        raise ValueError("VREF supply gain: complex values of the frequency's length are needed")
    c_filter = finite_scalar("C_F", c_filter)
    window = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(window) < 3:
        raise ValueError(f"VREF supply gain: fewer than 3 points in {band[0]:g} to {band[1]:g} Hz")
    ratio = float(np.median(magnitude[window]))
    return ratio / (1 - ratio) * c_filter


# Noise

def noise_density(freq, white, flicker, slope, pole, white_2, pole_2):
    freq = np.asarray(freq, dtype=float)
    return ((white + flicker / freq ** slope) / (1 + (freq / pole) ** 2)
            + white_2 / (1 + (freq / pole_2) ** 2))


def fit_noise(freq, density, tolerance=0.3):
    """Spectral density (V^2/Hz) of VCORE: white and flicker parts under one pole, plus a white
    part under a second, higher pole.

    With the trim tree in ctat, VCORE's density falls in two steps, near 50 kHz and near 400 kHz,
    which one pole cannot follow.
    """
    freq, density = _sweep("noise density", freq, density)
    if np.any(density <= 0):
        raise ValueError("noise density must be positive")
    power = density ** 2

    # pole_2 is searched as a multiple of pole, so that the two parts cannot swap
    def law(x):
        white, flicker, slope, pole, white_2, above = np.exp(x)
        return white, flicker, slope, pole, white_2, pole * above

    def residual(x):
        return np.log(noise_density(freq, *law(x)) / power)

    white = float(np.min(power))
    flicker = power[0] * freq[0]
    lower = np.log([white * 1e-3, flicker * 1e-3, 0.05, freq[0], white * 1e-3, 1.0])
    upper = np.log([power.max(), flicker * 1e3, 2.95, 100 * freq[-1], power.max(), 1e4])
    best = None
    for pole, above in ((freq[-1] / 30, 10), (freq[-1] / 10, 3), (freq[-1] / 3, 1.5)):
        start = np.log([white, flicker, 1.0, pole, white, above])
        result = least_squares(residual, start, bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    white, flicker, slope, pole, white_2, pole_2 = law(best.x)
    error = np.max(np.abs(np.sqrt(noise_density(freq, white, flicker, slope, pole, white_2, pole_2)
                                  / power) - 1))
    if error > tolerance:
        raise ValueError(f"noise: the fit is off by {error * 100:.2g} % (slope {slope:.3g})")
    return {"noise_white": white, "noise_flicker": flicker, "noise_slope": slope,
            "noise_pole": pole, "noise_white_2": white_2, "noise_pole_2": pole_2}, error


# Filter element

def filter_current(volts, i_off, v_off):
    return i_off * (1 - np.exp(-np.asarray(volts, dtype=float) / v_off))


def fit_filter(volts, current, temp_c, tolerance=0.5):
    """I_off and V_T of I = I_off (1 - exp(-V/V_T)) over the forward range, V = VCORE - VREF.

    The slope voltage V_T is fitted to the shape, weighted by the time that the wake-up spends at
    each voltage (1/I). I_off is then scaled so that the charge time over the sweep, the integral
    of dV/I, equals the transistors'.
    """
    volts, current = _sweep("filter current", volts, current)
    thermal = float(thermal_voltage(finite_scalar("temperature", temp_c)))
    forward = volts >= thermal / 4
    if np.count_nonzero(forward) < 5 or volts.max() < 0.5:
        raise ValueError("filter current: the sweep must run forward to 0.5 V or more")
    volts, current = volts[forward], current[forward]
    if np.any(current <= 0):
        raise ValueError("filter current: the forward current must flow from VCORE to VREF")
    weight = np.sqrt((1 / current) / np.mean(1 / current))

    def residual(x):
        return weight * np.log(filter_current(volts, np.exp(x[0]), np.exp(x[1])) / current)

    start = [np.log(np.median(current)), np.log(thermal)]
    bounds = ([-np.inf, np.log(thermal / 2)], [np.inf, np.log(5.0)])
    result = least_squares(residual, start, bounds=bounds)
    v_off = float(np.exp(result.x[1]))
    shape = filter_current(volts, 1.0, v_off)
    charge_rate = 1 / trapezoid(1 / current, volts)
    i_off = trapezoid(1 / shape, volts) * charge_rate
    error = np.log(filter_current(volts, i_off, v_off) / current)
    spread = float(np.sqrt(np.sum(weight ** 2 * error ** 2) / np.sum(weight ** 2)))
    if spread > tolerance:
        raise ValueError(f"filter current: the law is off by a factor {np.exp(spread):.3g} "
                         "where the wake-up spends its time")
    return float(i_off), v_off, spread, float(charge_rate)


def fit_activation(temps_c, rates):
    """e_off (eV) of rate(T) = rate(T_0) exp(e_off/k (1/T_0 - 1/T))."""
    temps_c, rates = _sweep("charge rate", temps_c, rates, minimum=2)
    if np.any(rates <= 0):
        raise ValueError("charge rate must be positive")
    inverse = 1 / (temps_c + KELVIN)
    slope = np.polyfit(inverse, np.log(rates), 1)[0]
    return float(-slope * BOLTZMANN / CHARGE)


def fit_capacitance(freq, admittance):
    """C_F from the imaginary part of the filter's admittance at VREF."""
    freq = real_array("frequency", freq)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != freq.shape or not np.all(np.isfinite(admittance)) or len(freq) < 3:
        raise ValueError("filter admittance: complex values of the frequency's length are needed")
    capacitance = np.abs(admittance.imag) / (2 * np.pi * freq)
    middle = float(np.median(capacitance))
    if not middle > 0 or np.max(np.abs(capacitance / middle - 1)) > 0.05:
        raise ValueError("filter admittance: not one capacitance over the sweep")
    return middle


# Bypass and read paths

def bypass_current(volts, v_core, i_slew, r_bypass):
    return i_slew * np.tanh((v_core - np.asarray(volts, dtype=float)) / (i_slew * r_bypass))


def fit_bypass(volts, current):
    """Current into VREF forced at `volts` in bypass: the core's slew limit and the switch."""
    volts, current = _sweep("bypass current", volts, current)
    if current[0] <= 0 or current[-1] >= 0:
        raise ValueError("bypass current: the sweep must cross the core's own VCORE")
    crossing = float(np.interp(0, -current, volts))
    start = [crossing, np.log(np.max(current)), np.log(0.05 / np.max(current))]

    def residual(x):
        model = bypass_current(volts, x[0], np.exp(x[1]), np.exp(x[2]))
        return (model - current) / np.max(np.abs(current))

    result = least_squares(residual, start)
    v_core, i_slew, r_bypass = result.x[0], np.exp(result.x[1]), np.exp(result.x[2])
    return {"i_slew": float(i_slew), "r_bypass": float(r_bypass)}, float(v_core), \
        float(np.max(np.abs(result.fun)))


def fit_read(volts, current):
    """Series resistance from VCORE to TEST in mode 11; current flows out of the pad."""
    volts, current = _sweep("read current", volts, current)
    slope, _ = np.polyfit(volts, current, 1)
    if not slope < 0:
        raise ValueError("read current: the pad current must fall as the pad rises")
    return float(-1 / slope)


# Wake pulse

def pulses(time, values, threshold):
    """Start and end times of each interval above a threshold, the crossings interpolated.

    An interval still high at the end has None as its end.
    """
    high = values > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    crossings = [time[k] + (threshold - values[k]) * (time[k + 1] - time[k])
                 / (values[k + 1] - values[k]) for k in edges]
    starts = [float(at) for k, at in zip(edges, crossings) if not high[k]]
    ends = [float(at) for k, at in zip(edges, crossings) if high[k]]
    if high[0]:
        starts.insert(0, float(time[0]))
    if high[-1]:
        ends.append(None)
    return list(zip(starts, ends))


def one_pulse(name, time, bypw, vdd):
    """The single BYPW pulse of a supply ramp, against half the final supply."""
    time, bypw = _sweep(name, time, bypw)
    vdd = real_array(name + " supply", vdd)
    same_length((name, name + " supply"), bypw, vdd)
    found = pulses(time, bypw, 0.5 * vdd[-1])
    if not found:
        raise ValueError(f"{name}: no pulse")
    if len(found) > 1:
        raise ValueError(f"{name}: {len(found)} pulses where one is expected")
    start, end = found[0]
    if end is None:
        raise ValueError(f"{name}: the pulse is still high at the end")
    return start, end


def fit_wake(fast_time, fast_bypw, fast_vdd, slow_time, slow_arm, slow_vdd):
    """t_wake from the pulse after a fast supply ramp, v_dip from VDD where ARM falls on a slow one.

    The pulse itself waits for the supply to stop rising, so the trip point is read on ARM.
    """
    start, end = one_pulse("BYPW on the fast ramp", fast_time, fast_bypw, fast_vdd)
    slow_time, slow_arm = _sweep("ARM on the slow ramp", slow_time, slow_arm)
    slow_vdd = real_array("ARM on the slow ramp supply", slow_vdd)
    same_length(("ARM on the slow ramp", "ARM on the slow ramp supply"), slow_arm, slow_vdd)
    found = pulses(slow_time, slow_arm - 0.5 * slow_vdd, 0.0)
    if not found:
        raise ValueError("ARM on the slow ramp: never armed")
    edge = found[-1][1]
    if edge is None:
        raise ValueError("ARM on the slow ramp: still armed at the end")
    ramp_end = slow_time[np.argmax(slow_vdd >= 0.999 * slow_vdd[-1])]
    if edge >= ramp_end:
        raise ValueError("ARM on the slow ramp: released after the ramp, so VDD gives no trip point")
    return {"t_wake": end - start, "v_dip": float(np.interp(edge, slow_time, slow_vdd))}


# Comparison

def vref_error(model_temp, model, transistor_temp, transistor):
    """Largest |model - transistors| over one temperature sweep of -20 to 105 C, in volts."""
    model_temp, model = _sweep("model VREF", model_temp, model)
    transistor_temp, transistor = _sweep("transistor VREF", transistor_temp, transistor)
    if len(model_temp) != len(transistor_temp) or \
            np.max(np.abs(model_temp - transistor_temp)) > 1e-6:
        raise ValueError("the model's and the transistors' temperature sweeps differ")
    _temperatures("VREF", model_temp)
    return float(np.max(np.abs(model - transistor)))


# Model card

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)", re.MULTILINE)


def model_parameters(source):
    names = PARAMETER.findall(source)
    if not names:
        raise ValueError("no parameters found in the model source")
    return names


def model_card(name, fitted, source):
    """The .model line: every parameter of the model must have been fitted from a bench.

    `fitted` maps each parameter to (value, bench).
    """
    needed = model_parameters(source)
    missing = [parameter for parameter in needed if parameter not in fitted]
    if missing:
        raise ValueError("no bench behind " + ", ".join(missing))
    unknown = [parameter for parameter in fitted if parameter not in needed]
    if unknown:
        raise ValueError("fitted but not in the model: " + ", ".join(unknown))
    for parameter, (value, bench) in fitted.items():
        if not bench:
            raise ValueError(f"no bench behind {parameter}")
        finite_scalar(parameter, value)
    lines = [f".model {name} rebref"]
    lines += [f"+ {parameter}={fitted[parameter][0]:.10g}" for parameter in needed]
    return "\n".join(lines) + "\n"
