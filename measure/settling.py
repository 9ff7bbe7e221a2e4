import numpy as np

from ._check import finite_scalar, real_array, same_length

_TAIL_FRACTION = 0.05
_TAIL_MIN_SAMPLES = 3


def settling_time(t, v, final, tolerance, t_start):
    """Time after t_start at which v last goes from outside to inside final*(1 +/- tolerance)."""
    t = real_array("t", t)
    v = real_array("v", v)
    same_length(("t", "v"), t, v)
    if len(t) < _TAIL_MIN_SAMPLES:
        raise ValueError(f"need at least {_TAIL_MIN_SAMPLES} samples, got {len(t)}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    final = finite_scalar("final", final)
    if final == 0:
        raise ValueError("final must be non-zero (the band is relative to it)")
    tolerance = finite_scalar("tolerance", tolerance)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    t_start = finite_scalar("t_start", t_start)
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start={t_start:g} outside the record {t[0]:g}..{t[-1]:g} s")

    low, high = sorted((final * (1 - tolerance), final * (1 + tolerance)))
    inside = (v >= low) & (v <= high)
    tail = max(_TAIL_MIN_SAMPLES, int(np.count_nonzero(t >= t[-1] - _TAIL_FRACTION * (t[-1] - t[0]))))
    if not np.all(inside[-tail:]):
        raise ValueError(f"waveform not settled: last {tail} samples are not all inside {low:g}..{high:g}")

    # Waveform from t_start on, with the value at t_start interpolated.
    k = int(np.searchsorted(t, t_start, side="right"))
    ts = np.concatenate(([t_start], t[k:]))
    vs = np.concatenate(([np.interp(t_start, t, v)], v[k:]))
    outside = np.flatnonzero((vs < low) | (vs > high))
    if len(outside) == 0:
        return 0.0
    i = int(outside[-1])
    edge = high if vs[i] > high else low
    crossing = ts[i] + (edge - vs[i]) * (ts[i + 1] - ts[i]) / (vs[i + 1] - vs[i])
    return float(crossing - t_start)
