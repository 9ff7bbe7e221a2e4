import numpy as np


def real_array(name, x):
    """Return x as a 1-D finite float array, or raise ValueError naming it."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} contains NaN or inf")
    return a


def same_length(names, *arrays):
    """Raise ValueError unless all arrays have the same length."""
    lengths = [len(a) for a in arrays]
    if len(set(lengths)) != 1:
        pairs = ", ".join(f"{n}={k}" for n, k in zip(names, lengths))
        raise ValueError(f"length mismatch: {pairs}")


def finite_scalar(name, x):
    """Return x as a finite float, or raise ValueError naming it."""
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(f):
        raise ValueError(f"{name} must be finite, got {f}")
    return f
