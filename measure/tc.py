import numpy as np

from ._check import real_array, same_length


def box_tc_ppm(temp_c, v):
    """Box-method TC in ppm/C, using the mean of v over the sweep as the nominal value."""
    t = real_array("temp_c", temp_c)
    y = real_array("v", v)
    same_length(("temp_c", "v"), t, y)
    if len(t) < 3:
        raise ValueError(f"need at least 3 points, got {len(t)}")
    step = np.diff(t)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise ValueError("temp_c must be strictly monotonic (and so have a non-zero span)")
    span = float(t.max() - t.min())
    nominal = float(np.mean(y))
    if not nominal > 0:
        raise ValueError(f"mean of v must be positive, got {nominal}")
    return float((y.max() - y.min()) / (nominal * span) * 1e6)
