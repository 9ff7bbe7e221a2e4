from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import (box_tc_ppm, crossover_hz, integrated_noise, phase_margin_deg,
                     read_wrdata, settling_time)

CASES = Path(__file__).parent / "cases"
TWO_PI = 2 * np.pi


# box_tc_ppm

def test_box_tc_linear_ramp():
    t = np.linspace(-20, 105, 126)
    v = 0.7 * (1 + 50e-6 * (t - 27))
    # max-min = 0.7*50e-6*125, mean = 0.7*(1 + 50e-6*(42.5 - 27)), span 125 C
    assert box_tc_ppm(t, v) == pytest.approx(50 / (1 + 50e-6 * 15.5), rel=1e-6)


def test_box_tc_parabola_vertex_inside():
    t = np.linspace(-20, 105, 126)
    v = 0.7 * (1 - 5e-6 * (t - 40) ** 2)  # max 0.7 at 40 C, min at 105 C (65^2 > 60^2)
    expected = 0.7 * 5e-6 * 65 ** 2 / (np.mean(v) * 125) * 1e6
    assert box_tc_ppm(t, v) == pytest.approx(expected, rel=1e-9)


def test_box_tc_reversed_sweep_same_answer():
    t = np.array([-20.0, 10.0, 40.0, 75.0, 105.0])
    v = np.array([0.6990, 0.7004, 0.7010, 0.7001, 0.6985])
    assert box_tc_ppm(t[::-1], v[::-1]) == pytest.approx(box_tc_ppm(t, v), rel=1e-12)
    assert box_tc_ppm(t, v) == pytest.approx(0.0025 / (np.mean(v) * 125) * 1e6, rel=1e-12)


@pytest.mark.parametrize("t, v", [
    ([-20, 40, np.nan], [0.7, 0.7, 0.7]),
    ([-20, 40, 105], [0.7, np.inf, 0.7]),
    ([-20, 40, 105], [0.7, 0.7]),
    ([-20, 105], [0.7, 0.7]),
    ([-20, 105, 40], [0.7, 0.7, 0.7]),
    ([27, 27, 27], [0.7, 0.71, 0.72]),
    ([-20, 40, 105], [-0.7, -0.7, -0.71]),
])
def test_box_tc_rejects_bad_input(t, v):
    with pytest.raises(ValueError):
        box_tc_ppm(np.array(t, float), np.array(v, float))


# integrated_noise

def log_sweep(f1, f2, per_decade=10):
    return np.logspace(np.log10(f1), np.log10(f2), int(round(np.log10(f2 / f1) * per_decade)) + 1)


def test_noise_flat_density_log_spaced():
    f = log_sweep(0.1, 1e5)
    d = np.full_like(f, 100e-9)
    assert integrated_noise(f, d, 0.1, 1e5) == pytest.approx(100e-9 * np.sqrt(1e5 - 0.1), rel=1e-3)


def test_noise_one_over_f_closed_form():
    f = log_sweep(0.1, 1e5)
    d = 1e-6 / np.sqrt(f)  # density^2 = 1e-12 / f
    assert integrated_noise(f, d, 0.1, 1e5) == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-3)


def test_noise_band_edges_between_points():
    f = log_sweep(0.1, 1e5)
    lo, hi = 0.37, 23456.0
    flat = integrated_noise(f, np.full_like(f, 100e-9), lo, hi)
    assert flat == pytest.approx(100e-9 * np.sqrt(hi - lo), rel=1e-3)
    pink = integrated_noise(f, 1e-6 / np.sqrt(f), lo, hi)
    assert pink == pytest.approx(np.sqrt(1e-12 * np.log(hi / lo)), rel=1e-3)


def test_noise_single_pole_density():
    f = log_sweep(1, 1e7, 50)
    fc, s0 = 1e3, (50e-9) ** 2
    d = np.sqrt(s0 / (1 + (f / fc) ** 2))
    exact = np.sqrt(s0 * fc * (np.arctan(1e6 / fc) - np.arctan(10 / fc)))
    assert integrated_noise(f, d, 10, 1e6) == pytest.approx(exact, rel=1e-3)


def test_noise_zero_density_segment_uses_trapezoid():
    f = np.array([1.0, 2.0, 3.0])
    d = np.sqrt(np.array([0.0, 2.0, 2.0]))
    assert integrated_noise(f, d, 1.0, 3.0) == pytest.approx(np.sqrt(1.0 + 2.0), rel=1e-12)


@pytest.mark.parametrize("lo, hi", [(0.05, 1e5), (0.1, 2e5), (1e3, 10.0)])
def test_noise_band_not_covered_raises(lo, hi):
    f = log_sweep(0.1, 1e5)
    with pytest.raises(ValueError):
        integrated_noise(f, np.full_like(f, 1e-7), lo, hi)


@pytest.mark.parametrize("bad", ["negative", "nan", "order", "length"])
def test_noise_rejects_bad_input(bad):
    f = log_sweep(1, 1e3)
    d = np.full_like(f, 1e-7)
    if bad == "negative":
        d[5] = -1e-9
    elif bad == "nan":
        d[5] = np.nan
    elif bad == "order":
        f[[3, 4]] = f[[4, 3]]
    else:
        d = d[:-1]
    with pytest.raises(ValueError):
        integrated_noise(f, d, 1, 1e3)


# settling_time

T_US = np.linspace(0, 20e-6, 4001)
T0, TAU = 1e-6, 1e-6


def test_settling_exponential_from_below():
    v = 0.7 * (1 - np.exp(-np.clip(T_US - T0, 0, None) / TAU))
    assert settling_time(T_US, v, 0.7, 0.005, T0) == pytest.approx(TAU * np.log(200), rel=1e-2)
    assert settling_time(T_US, v, 0.7, 0.005, 0.0) == pytest.approx(T0 + TAU * np.log(200), rel=1e-2)


def test_settling_exponential_from_above():
    v = 0.7 * (1 + 0.5 * np.exp(-np.clip(T_US - T0, 0, None) / TAU))  # crosses the upper edge
    assert settling_time(T_US, v, 0.7, 0.005, T0) == pytest.approx(TAU * np.log(100), rel=1e-2)


def test_settling_ringing_uses_last_entry():
    t = np.arange(0.0, 101.0)
    v = np.ones_like(t)
    v[0], v[3] = 0.0, 1.03  # enters at 0.99, leaves, comes back through 1.01 at t = 3 + 2/3
    assert settling_time(t, v, 1.0, 0.01, 0.0) == pytest.approx(3 + 2 / 3, rel=1e-12)
    assert settling_time(t, v, 1.0, 0.01, 5.0) == 0.0


def test_settling_negative_final():
    v = -0.7 * (1 - np.exp(-np.clip(T_US - T0, 0, None) / TAU))
    assert settling_time(T_US, v, -0.7, 0.005, T0) == pytest.approx(TAU * np.log(200), rel=1e-2)


def test_settling_never_settles_raises():
    v = 0.7 + 0.01 * np.random.default_rng(1).standard_normal(T_US.size)
    with pytest.raises(ValueError, match="not settled"):
        settling_time(T_US, v, 0.7, 0.005, 0.0)


def test_settling_record_ends_outside_band_raises():
    t = T_US[T_US <= 4e-6]  # only 3 tau after T0: 5 % off
    v = 0.7 * (1 - np.exp(-np.clip(t - T0, 0, None) / TAU))
    with pytest.raises(ValueError, match="not settled"):
        settling_time(t, v, 0.7, 0.005, T0)


@pytest.mark.parametrize("bad", ["nan", "order", "length", "final0", "finalnan", "before", "after"])
def test_settling_rejects_bad_input(bad):
    t, v = T_US.copy(), np.full(T_US.size, 0.7)
    args = dict(final=0.7, tolerance=0.005, t_start=0.0)
    if bad == "nan":
        v[100] = np.nan
    elif bad == "order":
        t[[10, 11]] = t[[11, 10]]
    elif bad == "length":
        v = v[:-1]
    elif bad == "final0":
        args["final"] = 0.0
    elif bad == "finalnan":
        args["final"] = np.nan
    elif bad == "before":
        args["t_start"] = -1e-6
    else:
        args["t_start"] = 21e-6
    with pytest.raises(ValueError):
        settling_time(t, v, **args)


# phase_margin_deg, crossover_hz

F = log_sweep(1, 1e9, 20)


def loop(poles_hz, a0=1000.0, f=F):
    s = 1j * TWO_PI * f
    return a0 / np.prod([1 + s / (TWO_PI * p) for p in poles_hz], axis=0)


def exact_margin(poles_hz, a0=1000.0):
    mag2 = lambda w: np.prod([1 + (w / (TWO_PI * p)) ** 2 for p in poles_hz]) - a0 ** 2
    wc = brentq(mag2, TWO_PI * 1e-3, TWO_PI * 1e12)
    return wc / TWO_PI, 180 - np.degrees(sum(np.arctan(wc / (TWO_PI * p)) for p in poles_hz))


@pytest.mark.parametrize("poles", [
    (1e3, 1e6),          # second order, about 52 deg
    (1e3, 1e6, 3e6),     # third pole: below 45 deg
    (1e3, 2e5, 2e5),     # phase past -180 at crossover: negative margin
])
def test_phase_margin_matches_closed_form(poles):
    fc, pm = exact_margin(poles)
    assert phase_margin_deg(F, loop(poles)) == pytest.approx(pm, abs=0.5)
    assert crossover_hz(F, loop(poles)) == pytest.approx(fc, rel=1e-2)


def test_phase_margin_signs():
    assert 45 < exact_margin((1e3, 1e6))[1] < 60
    assert 0 < phase_margin_deg(F, loop((1e3, 1e6, 3e6))) < 45
    assert phase_margin_deg(F, loop((1e3, 2e5, 2e5))) < 0


def test_phase_margin_no_crossover_raises():
    with pytest.raises(ValueError, match="crossover"):
        phase_margin_deg(F, np.full(F.size, 0.3 + 0j))
    short = F[F < 1e4]  # |T| still above 1 at the end of the sweep
    with pytest.raises(ValueError, match="crossover"):
        crossover_hz(short, loop((1e3, 1e6), f=short))


@pytest.mark.parametrize("bad", ["nan", "order", "length"])
def test_phase_margin_rejects_bad_input(bad):
    f, g = F.copy(), loop((1e3, 1e6))
    if bad == "nan":
        g[3] = np.nan
    elif bad == "order":
        f[[3, 4]] = f[[4, 3]]
    else:
        g = g[:-1]
    with pytest.raises(ValueError):
        phase_margin_deg(f, g)


# read_wrdata

def test_wrdata_real_with_header():
    d = read_wrdata(CASES / "wrdata_tran_two_vectors.txt", ["v(vref)", "v(vbg)"], skip_header=True)
    np.testing.assert_array_equal(d["scale"], [0, 1e-6, 2e-6, 3e-6])
    np.testing.assert_array_equal(d["v(vref)"], [0, 0.35, 0.69, 0.7])
    np.testing.assert_array_equal(d["v(vbg)"], [1e-3, 0.5, 0.71, 0.7005])


def test_wrdata_complex(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" 1.0e+00  9.9e+02 -1.0e+00\n 1.0e+01  9.0e+02 -5.0e+01\n")
    d = read_wrdata(p, ["v(out)"], complex_vectors=True)
    np.testing.assert_array_equal(d["scale"], [1.0, 10.0])
    np.testing.assert_array_equal(d["v(out)"], [990 - 1j, 900 - 50j])


@pytest.mark.parametrize("text, kwargs", [
    ("", {}),
    ("\n\n", {}),
    ("time v(a)\n", {"skip_header": True}),
    ("time v(a)\n0 1\n", {}),
    ("0 1\n1 oops\n", {}),
    ("0 1\n1 2 3\n", {}),
    ("0 1\n1 2\n", {"complex_vectors": True}),
    ("0 1\n1 2\n", {"skip_header": True}),
])
def test_wrdata_rejects_bad_files(tmp_path, text, kwargs):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(p, ["v(a)"], **kwargs)


def test_wrdata_missing_file_and_scale_mismatch(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "nope.txt", ["v(a)"])
    p = tmp_path / "two.txt"
    p.write_text("0 1 0 2\n1 1 2 2\n")
    with pytest.raises(ValueError, match="scale"):
        read_wrdata(p, ["v(a)", "v(b)"])
