"""Bilinear interpolation on a table that is linear in neither axis and whose four corners differ
in every cell: off the grid in both axes in the first, a middle and the last interval, and past each end."""
import pytest

from overtime.interp import _locate, bilinear

# 5 x 4 axes (not square, so that swapped axes cannot go unnoticed)
I1 = [0.01, 0.04, 0.15, 0.6, 1.5]
I2 = [0.0005, 0.003, 0.012, 0.05]
# Values of 4 x^2 (1 + 30 y) + sqrt(y) (1 + x) to five digits, written out: convex along index_1, concave along
# index_2, so no cell is bilinear, and the four corners of every cell differ.
V = [[0.02299, 0.055756, 0.11118, 0.22684],
     [0.029751, 0.063939, 0.12263, 0.24855],
     [0.11706, 0.16109, 0.24838, 0.48215],
     [1.4974, 1.6572, 2.1337, 3.9578],
     [9.1909, 9.9469, 12.514, 23.059]]


def test_table_is_bilinear_in_no_cell():
    # slopes along each axis change from one interval to the next, so the interval search matters
    for r in range(5):
        s = [(V[r][j + 1] - V[r][j]) / (I2[j + 1] - I2[j]) for j in range(3)]
        assert len({round(x, 9) for x in s}) == 3
    for c in range(4):
        s = [(V[i + 1][c] - V[i][c]) / (I1[i + 1] - I1[i]) for i in range(4)]
        assert len({round(x, 9) for x in s}) == 4
    for i in range(4):
        for j in range(3):
            assert len({V[i][j], V[i + 1][j], V[i][j + 1], V[i + 1][j + 1]}) == 4


def test_on_grid_points():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert bilinear(I1, I2, V, x, y) == pytest.approx(V[i][j], rel=1e-12)


# (x1, x2) and the cell's axis values and four table values, written out:
# (x1, x2, (lo_1, hi_1), (lo_2, hi_2), (v[lo_1, lo_2], v[hi_1, lo_2], v[lo_1, hi_2], v[hi_1, hi_2]))
CASES = {
    "first_first": (0.025, 0.002, (0.01, 0.04), (0.0005, 0.003), (0.02299, 0.029751, 0.055756, 0.063939)),
    "middle_middle": (0.3, 0.007, (0.15, 0.6), (0.003, 0.012), (0.16109, 1.6572, 0.24838, 2.1337)),
    "last_last": (1.2, 0.03, (0.6, 1.5), (0.012, 0.05), (2.1337, 12.514, 3.9578, 23.059)),
    "first_last": (0.02, 0.04, (0.01, 0.04), (0.012, 0.05), (0.11118, 0.12263, 0.22684, 0.24855)),
    "last_first": (1.0, 0.001, (0.6, 1.5), (0.0005, 0.003), (1.4974, 9.1909, 1.6572, 9.9469)),
    "middle_first": (0.1, 0.0009, (0.04, 0.15), (0.0005, 0.003), (0.029751, 0.11706, 0.063939, 0.16109)),
    "first_middle": (0.03, 0.005, (0.01, 0.04), (0.003, 0.012), (0.055756, 0.063939, 0.11118, 0.12263)),
    # past the ends: the end interval extrapolated linearly
    "below_below": (0.005, 0.0002, (0.01, 0.04), (0.0005, 0.003), (0.02299, 0.029751, 0.055756, 0.063939)),
    "above_above": (2.0, 0.08, (0.6, 1.5), (0.012, 0.05), (2.1337, 12.514, 3.9578, 23.059)),
    "below_above": (0.004, 0.07, (0.01, 0.04), (0.012, 0.05), (0.11118, 0.12263, 0.22684, 0.24855)),
    "above_below": (1.8, 0.0001, (0.6, 1.5), (0.0005, 0.003), (1.4974, 9.1909, 1.6572, 9.9469)),
    "below_middle": (0.002, 0.008, (0.01, 0.04), (0.003, 0.012), (0.055756, 0.063939, 0.11118, 0.12263)),
    "middle_above": (0.3, 0.06, (0.15, 0.6), (0.012, 0.05), (0.24838, 2.1337, 0.48215, 3.9578)),
}


@pytest.mark.parametrize("x1,x2,ax1,ax2,corners", CASES.values(), ids=list(CASES))
def test_off_grid_against_hand_value(x1, x2, ax1, ax2, corners):
    v00, v10, v01, v11 = corners
    t1 = (x1 - ax1[0]) / (ax1[1] - ax1[0])
    t2 = (x2 - ax2[0]) / (ax2[1] - ax2[0])
    # along index_1 at each of the two index_2 values, then along index_2
    lo = v00 + (v10 - v00) * t1
    hi = v01 + (v11 - v01) * t1
    want = lo + (hi - lo) * t2
    assert bilinear(I1, I2, V, x1, x2) == pytest.approx(want, rel=1e-12)


def test_cases_name_the_cell_of_their_point():
    # the cases' cell bounds are written by hand: check they bracket the point or, past an end, are the end cell
    for name, (x1, x2, ax1, ax2, _) in CASES.items():
        for x, ax, axis in ((x1, ax1, I1), (x2, ax2, I2)):
            k = axis.index(ax[0])
            assert axis[k + 1] == ax[1], name
            assert (ax[0] <= x <= ax[1]) or (x < axis[0] and k == 0) or (x > axis[-1] and k == len(axis) - 2), name


def test_locate_on_an_inner_grid_value_takes_the_interval_it_starts():
    # a value on the grid lies in two intervals; bilinear gives the same number either way, so the convention
    # (the interval that starts at it, fraction 0) is pinned here
    for k in (1, 2, 3):
        assert _locate(I1, I1[k]) == (k, 0.0)
    assert _locate(I1, I1[0]) == (0, 0.0)
    assert _locate(I1, I1[-1]) == (3, 1.0)


def test_a_bilinear_function_is_reproduced_exactly_also_outside():
    def f(x, y):
        return 1 + 2 * x + 30 * y + 100 * x * y
    v = [[f(x, y) for y in I2] for x in I1]
    for x, y in ((0.025, 0.002), (0.3, 0.007), (1.2, 0.03), (0.001, 0.0001), (3.0, 0.2)):
        assert bilinear(I1, I2, v, x, y) == pytest.approx(f(x, y), rel=1e-12)


def test_axes_not_swapped():
    # a table that is not symmetric in its axes: swapping them would give another value
    assert bilinear([0, 1], [0, 1], [[0.0, 1.0], [10.0, 11.0]], 0.25, 0.5) == pytest.approx(3.0)


@pytest.mark.parametrize("axes,vals", [(([0, 0], [0, 1]), [[1, 2], [3, 4]]), (([0, 1], [0, 1]), [[1, 2]]),
                                       (([1], [0, 1]), [[1, 2]]), (([1, 0], [0, 1]), [[1, 2], [3, 4]])])
def test_garbled_tables_fail(axes, vals):
    with pytest.raises(ValueError):
        bilinear(axes[0], axes[1], vals, 0.5, 0.5)
