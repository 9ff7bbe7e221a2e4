import numpy as np

from ._check import real_array, same_length


def _crossover(freq_hz, loop_gain_complex):
    """(crossover frequency in Hz, unwrapped phase in degrees there) where |T| first falls through 1."""
    f = real_array("freq_hz", freq_hz)
    try:
        g = np.asarray(loop_gain_complex, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("loop_gain_complex is not numeric") from None
    if g.ndim != 1:
        raise ValueError(f"loop_gain_complex must be 1-D, got shape {g.shape}")
    if not np.all(np.isfinite(g)):
        raise ValueError("loop_gain_complex contains NaN or inf")
    same_length(("freq_hz", "loop_gain_complex"), f, g)
    if len(f) < 2:
        raise ValueError(f"need at least 2 points, got {len(f)}")
    if np.any(np.diff(f) <= 0):
        raise ValueError("freq_hz must be strictly increasing")
    if f[0] <= 0:
        raise ValueError(f"freq_hz must be positive, got {f[0]}")
    mag = np.abs(g)
    if not mag[0] > 1:
        raise ValueError(f"|T| at the lowest frequency is {mag[0]:g}, not above 1: no unity-gain crossover")
    below = np.flatnonzero(mag <= 1)
    if len(below) == 0:
        raise ValueError(f"|T| never falls to 1 up to {f[-1]:g} Hz: no unity-gain crossover in the sweep")
    j = int(below[0])
    i = j - 1
    db = 20 * np.log10(np.maximum(mag[i:j + 1], 1e-300))
    lf = np.log10(f[i:j + 1])
    frac = db[0] / (db[0] - db[1])
    phase = np.degrees(np.unwrap(np.angle(g[:j + 1])))
    fc = 10 ** (lf[0] + frac * (lf[1] - lf[0]))
    return float(fc), float(phase[i] + frac * (phase[j] - phase[i]))


def crossover_hz(freq_hz, loop_gain_complex):
    """Frequency in Hz where |T| first falls through 1, interpolated in log f and dB."""
    return _crossover(freq_hz, loop_gain_complex)[0]


def phase_margin_deg(freq_hz, loop_gain_complex):
    """Phase margin in degrees, 180 + unwrapped angle(T) at the first |T| = 1, for T = A*beta with T(0) > 0."""
    return 180.0 + _crossover(freq_hz, loop_gain_complex)[1]
