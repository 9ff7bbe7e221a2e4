"""Common-centroid placement of two matched devices, one letter a unit (D for a dummy)."""

from itertools import combinations


def unit_positions(n_a, n_b):
    """Slots of a one-row common centroid of n_a units A and n_b units B.

    Both centroids fall on the middle of the row. Where one count is odd that device takes the
    middle slot and the rest go in mirror pairs, with A spread evenly through B; two odd counts
    go to odd_centroid.
    """
    n = n_a + n_b
    if n_a % 2 and n_b % 2:
        return odd_centroid(n_a, n_b)
    slots = [None] * n
    mid = n // 2
    if n % 2:
        slots[mid] = "A" if n_a % 2 else "B"
        pairs = [(mid - 1 - k, mid + 1 + k) for k in range(n // 2)]
    else:
        pairs = [(mid - 1 - k, mid + k) for k in range(n // 2)]
    a_pairs = n_a // 2
    chosen = set()
    if a_pairs:                      # A pairs spread evenly from the middle out
        step = len(pairs) / a_pairs
        chosen = {int(step * (k + 0.5)) for k in range(a_pairs)}
    for k, (i, j) in enumerate(pairs):
        slots[i] = slots[j] = "A" if k in chosen else "B"
    assert slots.count("A") == n_a and slots.count("B") == n_b
    return "".join(slots)


def odd_centroid(n_a, n_b):
    """Two odd counts: an inner dummy takes the middle slot, and the A slots are the most
    alternating choice among those whose centroid is exactly the middle (a small search)."""
    n = n_a + n_b
    pos = [p for p in range(-(n // 2), n // 2 + 1) if p != 0]
    best = None
    for a in combinations(pos, n_a):
        if sum(a) != 0:
            continue
        row = ["A" if p in a else "B" for p in pos]
        changes = sum(row[k] != row[k + 1] for k in range(len(row) - 1))
        if best is None or changes > best[0]:
            best = (changes, row)
    row = best[1]
    return "".join(row[:n // 2] + ["D"] + row[n // 2:])


def grid_positions(columns, a_slots):
    """Rows of a 2-D centroid: A at the (row, column) offsets given, B everywhere else."""
    rows = sorted({r for r, _ in a_slots})
    half = columns // 2
    return ["".join("A" if (r, c) in a_slots else "B" for c in range(-half, half + 1))
            for r in range(rows[0], rows[-1] + 1)]
