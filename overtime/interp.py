"""Bilinear interpolation on Liberty axes: the project's own, used by its checks."""
from __future__ import annotations

import numpy as np


def _locate(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Interval k (axis[k] <= x <= axis[k+1]) and the fraction within it; outside the axis the end interval is
    extrapolated linearly, as STA tools do."""
    a = np.asarray(axis, dtype=float)
    if a.ndim != 1 or a.size < 2 or np.any(np.diff(a) <= 0):
        raise ValueError("axis must have at least two strictly increasing values")
    k = int(np.clip(np.searchsorted(a, x, side="right") - 1, 0, a.size - 2))
    return k, (x - a[k]) / (a[k + 1] - a[k])


def bilinear(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of a table (rows along index_1, columns along index_2) at (x1, x2)."""
    v = np.asarray(values, dtype=float)
    if v.shape != (len(index_1), len(index_2)):
        raise ValueError(f"values shape {v.shape} does not match axes ({len(index_1)}, {len(index_2)})")
    i, fx = _locate(index_1, x1)
    j, fy = _locate(index_2, x2)
    return float((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                 + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])
