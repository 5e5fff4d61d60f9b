"""Bilinear interpolation, off the grid in both axes and in the last interval, on a table whose corners differ."""
import numpy as np
import pytest

from overtime.interp import bilinear

I1 = [0.01, 0.1, 1.5]
I2 = [0.0005, 0.01, 0.07]
# f(x, y) = 1 + 2x + 30y + 100xy is bilinear, so interpolation is exact; the four corners of every cell differ
V = [[1 + 2 * x + 30 * y + 100 * x * y for y in I2] for x in I1]


def f(x, y):
    return 1 + 2 * x + 30 * y + 100 * x * y


def test_on_grid_points():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert bilinear(I1, I2, V, x, y) == pytest.approx(V[i][j], rel=1e-12)


def test_off_grid_both_axes_first_interval():
    assert bilinear(I1, I2, V, 0.04, 0.003) == pytest.approx(f(0.04, 0.003), rel=1e-12)


def test_last_interval_both_axes():
    # hand value: x = 1.2, y = 0.05 -> 1 + 2.4 + 1.5 + 6.0 = 10.9
    assert bilinear(I1, I2, V, 1.2, 0.05) == pytest.approx(10.9, rel=1e-12)


def test_axes_not_swapped():
    # a table that is not symmetric in its axes: swapping them would give another value
    v = np.array([[0.0, 1.0], [10.0, 11.0]])
    assert bilinear([0, 1], [0, 1], v, 0.25, 0.5) == pytest.approx(3.0)


def test_corners_all_differ_general_table():
    # a non-bilinear table: hand interpolation in the cell (1.5 > x > 0.1, 0.07 > y > 0.01)
    v = [[1, 2, 4], [3, 5, 9], [7, 11, 20]]
    fx = (1.0 - 0.1) / 1.4
    fy = (0.04 - 0.01) / 0.06
    want = (1 - fx) * (1 - fy) * 5 + fx * (1 - fy) * 11 + (1 - fx) * fy * 9 + fx * fy * 20
    assert bilinear(I1, I2, v, 1.0, 0.04) == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("axes,vals", [(([0, 0], [0, 1]), [[1, 2], [3, 4]]), (([0, 1], [0, 1]), [[1, 2]]),
                                       (([1], [0, 1]), [[1, 2]])])
def test_garbled_tables_fail(axes, vals):
    with pytest.raises(ValueError):
        bilinear(axes[0], axes[1], vals, 0.5, 0.5)
