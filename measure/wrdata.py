import os

import numpy as np

SCALE = "scale"

# Layout read here: ngspice `wrdata file vec1 vec2 ...` without wr_singlescale writes, per row,
# for each vector in the order given, its scale then its value: `scale v1 scale v2 ...`.
# A complex vector (ac, noise with complex data) takes three columns: `scale real imag`.
# All vectors in one file are taken as all real or all complex (complex_vectors).
# With `set wr_vecnames` the first line holds names; pass skip_header=True to drop it.
# Blank lines are ignored. The scale columns of all vectors must be equal.


def _parse_row(line, lineno, path):
    """Floats of one whitespace-separated line, or ValueError naming the line."""
    try:
        return [float(x) for x in line.split()]
    except ValueError:
        raise ValueError(f"{path}:{lineno}: non-numeric line: {line.strip()[:60]!r}") from None


def read_wrdata(path, columns, complex_vectors=False, skip_header=False):
    """Read an ngspice wrdata file into {"scale": array, name: array per vector in `columns`}."""
    names = [columns] if isinstance(columns, str) else list(columns)
    if not names:
        raise ValueError("columns must name at least one vector")
    if len(set(names)) != len(names) or SCALE in names:
        raise ValueError(f"column names must be unique and not {SCALE!r}: {names}")
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file not found: {path}")
    with open(path, encoding="utf-8", errors="replace") as fh:
        lines = [(n, line) for n, line in enumerate(fh, start=1) if line.strip()]
    if skip_header:
        if not lines:
            raise ValueError(f"{path}: empty file, expected a header line")
        n, first = lines.pop(0)
        try:
            _parse_row(first, n, path)
        except ValueError:
            pass
        else:
            raise ValueError(f"{path}:{n}: skip_header=True but the first line is numeric")
    if not lines:
        raise ValueError(f"{path}: no data rows")

    per = 3 if complex_vectors else 2
    width = per * len(names)
    rows = []
    for n, line in lines:
        row = _parse_row(line, n, path)
        if len(row) != width:
            raise ValueError(f"{path}:{n}: {len(row)} columns, expected {width} "
                             f"({len(names)} vectors x {per})")
        rows.append(row)
    data = np.array(rows, dtype=float)

    scale = data[:, 0]
    out = {SCALE: scale}
    for k, name in enumerate(names):
        block = data[:, per * k:per * (k + 1)]
        if not np.array_equal(block[:, 0], scale, equal_nan=True):
            raise ValueError(f"{path}: scale column of {name!r} differs from the first vector's")
        out[name] = block[:, 1] + 1j * block[:, 2] if complex_vectors else block[:, 1]
    return out
