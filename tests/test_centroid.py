import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from centroid import grid_positions, unit_positions  # noqa: E402


def centroid(rows, letter):
    """Mean (row, column) of a letter's units, about the middle of the array."""
    slots = [(r - (len(rows) - 1) / 2, c - (len(row) - 1) / 2)
             for r, row in enumerate(rows) for c, unit in enumerate(row) if unit == letter]
    return (sum(r for r, _ in slots) / len(slots), sum(c for _, c in slots) / len(slots))


# Every group that the core draws

@pytest.mark.parametrize("n_a, n_b", [(4, 13), (2, 1), (7, 7), (2, 0), (7, 0)])
def test_one_row_counts_and_centroid(n_a, n_b):
    row = unit_positions(n_a, n_b)
    assert row.count("A") == n_a and row.count("B") == n_b
    for letter in "AB"[:1 + (n_b > 0)]:
        assert centroid([row], letter) == pytest.approx((0, 0))


def test_odd_counts_take_an_inner_dummy():
    row = unit_positions(7, 7)
    assert len(row) == 15 and row[7] == "D" and row.count("D") == 1


def test_cell3_pair_grid():
    rows = grid_positions(19, [(-1, -6), (-1, 6), (0, -3), (0, 0), (0, 3), (1, -6), (1, 6)])
    assert len(rows) == 3 and all(len(row) == 19 for row in rows)
    assert sum(row.count("A") for row in rows) == 7
    assert sum(row.count("B") for row in rows) == 50
    assert centroid(rows, "A") == pytest.approx((0, 0))
    assert centroid(rows, "B") == pytest.approx((0, 0))


def test_side_by_side_is_not_a_centroid():
    assert centroid(["AAAABBBBBBBBBBBBB"], "A") != pytest.approx((0, 0))
