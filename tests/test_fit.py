from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import trapezoid

from model import fit

SOURCE = (Path(__file__).parent.parent / "model" / "rebref.va").read_text()
TEMPS = np.arange(-20.0, 106.0, 5.0)


# Temperature laws

def test_vbe_law_recovered():
    vbe = fit.vbe_law(TEMPS, 1.17, 0.66, 3.2)
    law, residual = fit.fit_vbe(TEMPS, vbe)
    assert law["vg0"] == pytest.approx(1.17, abs=1e-9)
    assert law["vbe_ref"] == pytest.approx(0.66, abs=1e-9)
    assert law["xti"] == pytest.approx(3.2, abs=1e-7)
    assert residual < 1e-12


def test_parabola_in_temperature_recovered():
    # 2 mV of bow over the range, as a first-order compensated reference shows
    vref = 0.7 + 1e-5 * (TEMPS - 27) - 2e-3 * ((TEMPS - 42.5) / 62.5) ** 2
    law, residual = fit.fit_ptat(TEMPS, vref)
    assert residual < 60e-6
    assert np.max(np.abs(fit.ptat_law(TEMPS, **{k[5:]: v for k, v in law.items()}) - vref)) < 60e-6


def test_ptat_law_recovered():
    step = fit.ptat_law(TEMPS, 6.7, 0.07, 3.8)
    law, _ = fit.fit_ptat(TEMPS, step)
    assert law == pytest.approx({"ptat_gain": 6.7, "ptat_offset": 0.07, "ptat_curve": 3.8}, rel=1e-7)


def test_law_that_does_not_follow_fails():
    steps = 0.25 + 0.01 * (np.arange(len(TEMPS)) % 2)
    with pytest.raises(ValueError, match="law leaves"):
        fit.fit_ptat(TEMPS, steps)


def test_ladder_ratio():
    vbe = fit.vbe_law(TEMPS, 1.17, 0.66, 3.2)
    assert fit.fit_ladder(vbe, 24 / 35 * vbe) == pytest.approx(24 / 35, rel=1e-12)
    with pytest.raises(ValueError, match="not one constant"):
        fit.fit_ladder(vbe, 24 / 35 * vbe + 0.01 * (TEMPS > 50))


# Trim code

@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [0, 0, 0, 0, 0, 1]),
    (5, [0, 0, 0, 1, 0, 1]),
    (31, [0, 1, 1, 1, 1, 1]),
    (-1, [1, 1, 1, 1, 1, 1]),
    (-32, [1, 0, 0, 0, 0, 0]),
    (-6, [1, 1, 1, 0, 1, 0]),
])
def test_code_bits_twos_complement(code, bits):
    assert fit.code_bits(code) == bits


@pytest.mark.parametrize("code", [32, -33, 1.5])
def test_code_outside_the_range_fails(code):
    with pytest.raises(ValueError, match="outside"):
        fit.code_bits(code)


CODES = np.arange(-32, 32)


def base_emitter(codes):
    # V_BE moves a little with the code, so that the fit must divide by it
    return 0.66 - 1e-5 * np.asarray(codes)


def ladder_tap(codes, bits=range(6)):
    """VDIV of a ladder whose trim tree obeys only the given bits of the code."""
    words = np.asarray(codes) % 64
    kept = sum(((words >> bit) & 1) << bit for bit in bits)
    signed = np.where(kept >= 32, kept - 64, kept)
    return (24 / 35 + signed / (32 * 35)) * base_emitter(codes)


VBE = base_emitter(CODES)


def test_trim_law_recovered():
    law, residual = fit.fit_trim(CODES, VBE, ladder_tap(CODES))
    assert law["ladder"] == pytest.approx(24 / 35, rel=1e-12)
    assert law["ladder_step"] == pytest.approx(1 / (32 * 35), rel=1e-9)
    assert residual < 1e-6


def test_trim_from_a_few_codes_in_any_order():
    codes = np.array([31, -32, 0, 16, -1, 1, -16])
    law, _ = fit.fit_trim(codes, base_emitter(codes), ladder_tap(codes))
    assert law["ladder_step"] == pytest.approx(1 / (32 * 35), rel=1e-9)


def test_trim_with_a_stuck_bit_fails():
    tap = ladder_tap(CODES, bits=[0, 1, 3, 4, 5])
    with pytest.raises(ValueError, match="leaves its line"):
        fit.fit_trim(CODES, VBE, tap)


def test_trim_falling_with_the_code_fails():
    # Tree wired with the sign bit's selector swapped
    tap = ladder_tap(np.where(CODES < 0, CODES + 32, CODES - 32))
    with pytest.raises(ValueError, match="rises"):
        fit.fit_trim(CODES, VBE, tap)
    with pytest.raises(ValueError, match="rises"):
        fit.fit_trim(CODES, VBE, ladder_tap(-CODES - 1))


@pytest.mark.parametrize("codes", [np.arange(1, 40), np.arange(-4, 5), np.array([0, 0, 31, -32])])
def test_trim_codes_that_cannot_fix_the_line_fail(codes):
    vbe = np.full(len(codes), 0.66)
    with pytest.raises(ValueError, match="codes"):
        fit.fit_trim(codes, vbe, (24 / 35 + codes / 1120) * vbe)


def test_trim_garbled_fails():
    tap = ladder_tap(CODES)
    tap[40] = np.nan
    with pytest.raises(ValueError):
        fit.fit_trim(CODES, VBE, tap)
    with pytest.raises(ValueError):
        fit.fit_trim(CODES, VBE[:-1], ladder_tap(CODES))


def test_core_voltage_follows_the_code():
    fitted = {name: (value, "core") for name, value in {
        "vg0": 1.17, "vbe_ref": 0.66, "xti": 3.2, "ladder": 24 / 35, "ladder_step": 1 / 1120,
        "ladder_square": 2e-7, "ladder_bow": -1e-7, "dac_gain": 1.0, "dac_codes": 70.0, "ptat_gain": 7.0,
        "ptat_offset": 0.02, "ptat_curve": 0.0, "line": 1e-3, "vdd_fit": 1.8}.items()}
    vbe = fit.vbe_law([27.0], 1.17, 0.66, 3.2)[0]
    vt = fit.thermal_voltage(27.0)
    zero = fit.core_voltage(fitted, 27.0, 1.8)
    for code in (31, -32):
        ratio = 24 / 35 + code / 1120 + 2e-7 * code ** 2 - 1e-7 * code * abs(code)
        trimmed = ratio * (vbe + vt * np.log(1 + code / 70)) - 24 / 35 * vbe
        assert fit.core_voltage(fitted, 27.0, 1.8, code) - zero == pytest.approx(trimmed, rel=1e-9)


def test_power_law_recovered():
    current = 5e-7 * ((TEMPS + 273.15) / 300.15) ** 1.3
    i_ref, exponent = fit.fit_power("tap", TEMPS, current)
    assert i_ref == pytest.approx(5e-7, rel=1e-9)
    assert exponent == pytest.approx(1.3, rel=1e-9)


@pytest.mark.parametrize("temps, values", [
    (TEMPS, np.where(TEMPS == 50, np.nan, 0.66)),
    (TEMPS[::-1], np.full(len(TEMPS), 0.66)),
    (TEMPS[:-3], np.full(len(TEMPS) - 3, 0.66)),
    (TEMPS, np.full(len(TEMPS) - 1, 0.66)),
    (TEMPS[:3], np.full(3, 0.66)),
    (["cold", "warm"], [0.66, 0.65]),
])
def test_garbled_sweep_fails(temps, values):
    with pytest.raises(ValueError):
        fit.fit_vbe(temps, values)


def test_negative_current_fails():
    with pytest.raises(ValueError, match="positive"):
        fit.fit_power("tap", TEMPS, np.full(len(TEMPS), -5e-7))


# Supply gain and noise

SUPPLY_FREQ = np.logspace(-6, 7, 131)
# A bump near 100 kHz, a dip near 500 kHz and a peak near 3 MHz, as the trim tree makes
SUPPLY_LAW = {"line": 1.5e-3, "zero_1": 1e3, "pole_1": 3e4, "zero_2": 6e5, "pole_2": 1.5e5,
              "zero_3": 2e6, "pole_3": 5e6}


def resonance(freq, centre, quality):
    s = 1j * np.asarray(freq) / centre
    return 1 / (1 + s / quality + s ** 2)


def test_supply_poles_recovered():
    gain = fit.lead_lag(SUPPLY_FREQ, **SUPPLY_LAW)
    law, error_db = fit.fit_supply(SUPPLY_FREQ, gain)
    assert law["line"] == pytest.approx(1.5e-3, rel=1e-9)
    zeros = sorted(law[name] for name in ("zero_1", "zero_2", "zero_3"))
    poles = sorted(law[name] for name in ("pole_1", "pole_2", "pole_3"))
    assert zeros == pytest.approx([1e3, 6e5, 2e6], rel=1e-3)
    assert poles == pytest.approx([3e4, 1.5e5, 5e6], rel=1e-3)
    assert error_db < 0.01


def test_supply_with_a_resonance_fails():
    # A pole pair with Q of 2 peaks by 6 dB, which no real section follows
    gain = fit.lead_lag(SUPPLY_FREQ, 1.5e-3, 1e3, 3e4, 1e9, 1e9, 1e9, 1e9) \
        * resonance(SUPPLY_FREQ, 1e6, 2)
    with pytest.raises(ValueError, match="off by"):
        fit.fit_supply(SUPPLY_FREQ, gain)


def test_supply_sweep_must_start_at_one_microhertz():
    freq = np.logspace(-3, 7, 101)
    with pytest.raises(ValueError, match="1 uHz"):
        fit.fit_supply(freq, fit.lead_lag(freq, **SUPPLY_LAW))


def test_coupling_from_the_flat_top():
    freq = np.logspace(2, 7, 51)
    # c / (c + C_F) for 10 fF against 40 pF
    ratio = 10e-15 / (10e-15 + 40e-12)
    assert fit.fit_coupling(freq, np.full(51, ratio + 0j), 40e-12) == pytest.approx(10e-15, rel=1e-9)


NOISE_FREQ = np.logspace(-1, 6, 71)
NOISE_LAW = {"white": 6e-14, "flicker": 4e-11, "slope": 1.07, "pole": 5e4, "white_2": 2e-14,
             "pole_2": 4e5}


def test_noise_density_recovered():
    density = np.sqrt(fit.noise_density(NOISE_FREQ, **NOISE_LAW))
    law, error = fit.fit_noise(NOISE_FREQ, density)
    assert law == pytest.approx({"noise_" + name: value for name, value in NOISE_LAW.items()},
                                rel=1e-4)
    assert error < 1e-6


def test_noise_under_one_pole_recovered():
    # Without the second part the fit must still come back
    density = np.sqrt(fit.noise_density(NOISE_FREQ, 8e-14, 4e-11, 1.07, 2e5, 0, 1e6))
    law, error = fit.fit_noise(NOISE_FREQ, density)
    assert law["noise_pole"] == pytest.approx(2e5, rel=1e-2)
    assert error < 0.01


def test_noise_with_a_resonance_fails():
    density = np.sqrt(fit.noise_density(NOISE_FREQ, **NOISE_LAW)) \
        * np.abs(resonance(NOISE_FREQ, 2e5, 2))
    with pytest.raises(ValueError, match="off by"):
        fit.fit_noise(NOISE_FREQ, density)


def test_noise_with_a_hole_fails():
    density = np.sqrt(fit.noise_density(NOISE_FREQ, **NOISE_LAW))
    density[30] = 0
    with pytest.raises(ValueError, match="positive"):
        fit.fit_noise(NOISE_FREQ, density)


# Filter element

def test_filter_law_recovered():
    volts = np.linspace(-0.1, 0.7, 161)
    current = fit.filter_current(volts, 2.6e-15, 0.03)
    off, slope, spread, _ = fit.fit_filter(volts, current, 27.0)
    assert off == pytest.approx(2.6e-15, rel=1e-4)
    assert slope == pytest.approx(0.03, rel=1e-4)
    assert spread < 1e-3


def test_filter_charge_time_kept():
    # An ohmic element does not follow the law, but the fit keeps the time to charge C_F
    volts = np.linspace(-0.1, 0.7, 161)
    current = 3e-15 * volts
    off, slope, _, rate = fit.fit_filter(volts, current, -20.0)
    forward = volts >= fit.thermal_voltage(-20.0) / 4
    model = fit.filter_current(volts[forward], off, slope)
    charge_time = trapezoid(1 / current[forward], volts[forward])
    assert trapezoid(1 / model, volts[forward]) == pytest.approx(charge_time, rel=1e-9)
    assert slope > 0.1
    assert rate == pytest.approx(1 / charge_time, rel=1e-12)


def test_filter_current_with_reversed_sign_fails():
    volts = np.linspace(-0.1, 0.7, 161)
    with pytest.raises(ValueError, match="from VCORE to VREF"):
        fit.fit_filter(volts, -fit.filter_current(volts, 2.6e-15, 0.026), 27.0)


def test_filter_needs_the_forward_range():
    volts = np.linspace(-0.1, 0.3, 81)
    with pytest.raises(ValueError, match="0.5 V"):
        fit.fit_filter(volts, fit.filter_current(volts, 2.6e-15, 0.026), 27.0)


def test_activation_energy_recovered():
    temps = np.array([17.0, 27.0, 37.0])
    kelvin = temps + 273.15
    current = 1e-15 * np.exp(0.6 / (fit.BOLTZMANN / fit.CHARGE) * (1 / 300.15 - 1 / kelvin))
    assert fit.fit_activation(temps, current) == pytest.approx(0.6, rel=1e-9)


def test_capacitance_recovered():
    freq = np.logspace(2, 5, 16)
    assert fit.fit_capacitance(freq, 1e-13 + 2j * np.pi * freq * 40e-12) == \
        pytest.approx(40e-12, rel=1e-12)


# Bypass and read paths

def test_bypass_recovered():
    volts = np.linspace(0, 0.8, 161)
    current = fit.bypass_current(volts, 0.702, 3.5e-6, 2.8e4)
    law, v_core, error = fit.fit_bypass(volts, current)
    assert law == pytest.approx({"i_slew": 3.5e-6, "r_bypass": 2.8e4}, rel=1e-5)
    assert v_core == pytest.approx(0.702, abs=1e-7)
    assert error < 1e-6


def test_bypass_sweep_that_never_crosses_fails():
    volts = np.linspace(0, 0.6, 121)
    with pytest.raises(ValueError, match="cross"):
        fit.fit_bypass(volts, fit.bypass_current(volts, 0.702, 3.5e-6, 2.8e4))


def test_read_resistance_and_its_sign():
    volts = np.linspace(0.68, 0.72, 21)
    assert fit.fit_read(volts, (0.7 - volts) / 8e4) == pytest.approx(8e4, rel=1e-9)
    with pytest.raises(ValueError, match="fall"):
        fit.fit_read(volts, (volts - 0.7) / 8e4)


# Power-down current

def test_powerdown_current_after_the_entry():
    time = np.linspace(0, 300e-6, 3001)
    current = 5e-9 + 2e-6 * np.exp(-time / 5e-6)
    assert fit.fit_powerdown(time, current, 200e-6) == pytest.approx(5e-9, rel=1e-3)
    assert fit.fit_powerdown(time, current + np.where(time > 250e-6, 4e-9, 0), 200e-6) == \
        pytest.approx(7e-9, rel=1e-2)


def test_powerdown_current_drawn_backwards_fails():
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(ValueError, match="deliver"):
        fit.fit_powerdown(time, np.full_like(time, -5e-9), 200e-6)


@pytest.mark.parametrize("start", [299.5e-6, 0.0, 400e-6])
def test_powerdown_window_outside_the_run_fails(start):
    time = np.linspace(0, 300e-6, 301)
    with pytest.raises(ValueError, match="points"):
        fit.fit_powerdown(time, np.full_like(time, 5e-9), start)


def test_powerdown_garbled_fails():
    time = np.linspace(0, 300e-6, 301)
    current = np.full_like(time, 5e-9)
    current[250] = np.nan
    with pytest.raises(ValueError):
        fit.fit_powerdown(time, current, 200e-6)


# Wake pulse

def ramp(stop, ramp_time, high, low=np.inf, vdd=1.8, step=1e-7):
    """A supply ramp from zero, and BYPW at the supply from `high` to `low`."""
    time = np.arange(0, stop + step / 2, step)
    supply = vdd * np.minimum(time / ramp_time, 1)
    bypw = np.where((time >= high) & (time < low), supply, 0.0)
    return time, bypw, supply


def test_wake_pulse_recovered():
    fast = ramp(400e-6, 10e-6, 15.3e-6, 225.3e-6)
    slow = ramp(2.5e-3, 2e-3, 0.2e-3, 1.6e-3)
    law = fit.fit_wake(*fast, *slow)
    assert law["t_wake"] == pytest.approx(210e-6, abs=2e-7)
    assert law["v_dip"] == pytest.approx(1.8 * 0.8, abs=1e-3)


def test_wake_never_armed_fails():
    fast = ramp(400e-6, 10e-6, 15.3e-6, 225.3e-6)
    time, _, supply = ramp(2.5e-3, 2e-3, 0.2e-3, 1.6e-3)
    with pytest.raises(ValueError, match="never armed"):
        fit.fit_wake(*fast, time, np.zeros_like(time), supply)


def test_wake_pulse_still_high_fails():
    slow = ramp(2.5e-3, 2e-3, 0.2e-3, 1.6e-3)
    with pytest.raises(ValueError, match="still high at the end"):
        fit.fit_wake(*ramp(400e-6, 10e-6, 15.3e-6), *slow)


def test_wake_pulse_twice_fails():
    time, bypw, supply = ramp(400e-6, 10e-6, 15.3e-6, 225.3e-6)
    bypw[(time > 100e-6) & (time < 101e-6)] = 0
    with pytest.raises(ValueError, match="2 pulses"):
        fit.fit_wake(time, bypw, supply, *ramp(2.5e-3, 2e-3, 0.2e-3, 1.6e-3))


def test_wake_still_armed_fails():
    fast = ramp(400e-6, 10e-6, 15.3e-6, 225.3e-6)
    with pytest.raises(ValueError, match="still armed"):
        fit.fit_wake(*fast, *ramp(2.5e-3, 2e-3, 0.2e-3))


def test_wake_released_after_the_slow_ramp_fails():
    fast = ramp(400e-6, 10e-6, 15.3e-6, 225.3e-6)
    with pytest.raises(ValueError, match="after the ramp"):
        fit.fit_wake(*fast, *ramp(2.5e-3, 2e-3, 0.2e-3, 2.1e-3))


# Comparison and model card

def test_vref_error_either_way():
    transistors = np.full(len(TEMPS), 0.702)
    high = transistors + np.where(TEMPS == 105, 1.5e-3, 0.2e-3)
    low = transistors - np.where(TEMPS == -20, 1.5e-3, 0.2e-3)
    assert fit.vref_error(TEMPS, high, TEMPS, transistors) == pytest.approx(1.5e-3, rel=1e-9)
    assert fit.vref_error(TEMPS, low, TEMPS, transistors) == pytest.approx(1.5e-3, rel=1e-9)
    assert fit.vref_error(TEMPS, transistors, TEMPS, high) == pytest.approx(1.5e-3, rel=1e-9)


def test_vref_error_on_different_sweeps_fails():
    with pytest.raises(ValueError, match="differ"):
        fit.vref_error(TEMPS, np.full(len(TEMPS), 0.7), TEMPS + 1, np.full(len(TEMPS), 0.7))


def full_set():
    return {name: (1.0, "core") for name in fit.model_parameters(SOURCE)}


def test_model_card_lists_every_parameter():
    card = fit.model_card("rebref_fit", full_set(), SOURCE)
    assert card.startswith(".model rebref_fit rebref\n")
    assert card.count("\n+ ") == len(fit.model_parameters(SOURCE))
    assert "+ i_off=1\n" in card


def test_parameter_without_a_bench_fails():
    fitted = full_set()
    del fitted["i_off"]
    with pytest.raises(ValueError, match="no bench behind i_off"):
        fit.model_card("rebref_fit", fitted, SOURCE)
    fitted = full_set()
    fitted["e_off"] = (0.5, "")
    with pytest.raises(ValueError, match="no bench behind e_off"):
        fit.model_card("rebref_fit", fitted, SOURCE)


def test_parameter_not_in_the_model_fails():
    fitted = full_set()
    fitted["r_filter"] = (1e11, "filter")
    with pytest.raises(ValueError, match="not in the model"):
        fit.model_card("rebref_fit", fitted, SOURCE)


def test_trim_bow_recovered():
    ratio = 24 / 35 + CODES / 1120 + 2.4e-7 * CODES ** 2 - 1e-7 * CODES * np.abs(CODES)
    law, residual = fit.fit_trim(CODES, VBE, ratio * VBE)
    assert law["ladder_step"] == pytest.approx(1 / 1120, rel=1e-9)
    assert law["ladder_square"] == pytest.approx(2.4e-7, rel=1e-6)
    assert law["ladder_bow"] == pytest.approx(-1e-7, rel=1e-6)
    assert residual < 1e-6


def feed_vbe(codes, gain=1.02, dac_codes=68.0, temp_c=27.0):
    return 0.66 + gain * fit.thermal_voltage(temp_c) * np.log(1 + np.asarray(codes) / dac_codes)


def test_dac_law_recovered():
    law, residual = fit.fit_dac(CODES, feed_vbe(CODES), 27.0)
    assert law["dac_gain"] == pytest.approx(1.02, rel=1e-4)
    assert law["dac_codes"] == pytest.approx(68.0, rel=1e-4)
    assert residual < 1e-7


def test_dac_with_a_stuck_bit_fails():
    # Bit 3's branch never switched: its 8 LSB missing above every set bit 3
    words = (CODES + 32) % 64
    stuck = CODES - 8 * ((words >> 3) & 1)
    with pytest.raises(ValueError, match="feed DAC"):
        fit.fit_dac(CODES, feed_vbe(stuck), 27.0)
