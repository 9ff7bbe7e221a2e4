import numpy as np

from ._check import finite_scalar, real_array, same_length

_EDGE_RTOL = 1e-9


def _segment_power(f1, f2, s1, s2):
    """Integral of the PSD over each segment: power law between positive ends, else trapezoid."""
    trap = 0.5 * (s1 + s2) * (f2 - f1)
    pos = (s1 > 0) & (s2 > 0)
    s1p = np.where(pos, s1, 1.0)
    s2p = np.where(pos, s2, 1.0)
    span = np.log(f2 / f1)
    b = np.log(s2p / s1p) / span + 1.0  # exponent of f in the integral
    x = b * span
    small = np.abs(x) < 1e-8
    ratio = np.where(small, 1.0 + 0.5 * x, np.expm1(x) / np.where(small, 1.0, x))
    law = s1p * f1 * span * ratio
    return np.where(pos, law, trap)


def _psd_at(f, s, x):
    """PSD at frequency x inside [f[0], f[-1]], interpolated as in _segment_power."""
    i = int(np.clip(np.searchsorted(f, x, side="right") - 1, 0, len(f) - 2))
    f1, f2, s1, s2 = f[i], f[i + 1], s[i], s[i + 1]
    if s1 > 0 and s2 > 0:
        return float(s1 * np.exp(np.log(s2 / s1) * np.log(x / f1) / np.log(f2 / f1)))
    return float(s1 + (s2 - s1) * (x - f1) / (f2 - f1))


def integrated_noise(freq_hz, density_v_per_rthz, f_low, f_high):
    """RMS noise in V: sqrt of the density^2 integral over f_low..f_high, power law between points."""
    f = real_array("freq_hz", freq_hz)
    d = real_array("density_v_per_rthz", density_v_per_rthz)
    same_length(("freq_hz", "density_v_per_rthz"), f, d)
    if len(f) < 2:
        raise ValueError(f"need at least 2 points, got {len(f)}")
    if np.any(np.diff(f) <= 0):
        raise ValueError("freq_hz must be strictly increasing")
    if f[0] <= 0:
        raise ValueError(f"freq_hz must be positive, got {f[0]}")
    if np.any(d < 0):
        raise ValueError("density_v_per_rthz has negative values")
    lo = finite_scalar("f_low", f_low)
    hi = finite_scalar("f_high", f_high)
    if not 0 < lo < hi:
        raise ValueError(f"need 0 < f_low < f_high, got {lo}, {hi}")
    if lo < f[0] * (1 - _EDGE_RTOL) or hi > f[-1] * (1 + _EDGE_RTOL):
        raise ValueError(f"sweep {f[0]:g}..{f[-1]:g} Hz does not cover band {lo:g}..{hi:g} Hz")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    if not lo < hi:
        raise ValueError(f"band {lo:g}..{hi:g} Hz is empty after clipping to the sweep")
    s = d * d
    inner = (f > lo) & (f < hi)
    ff = np.concatenate(([lo], f[inner], [hi]))
    ss = np.concatenate(([_psd_at(f, s, lo)], s[inner], [_psd_at(f, s, hi)]))
    power = np.sum(_segment_power(ff[:-1], ff[1:], ss[:-1], ss[1:]))
    return float(np.sqrt(power))
