"""Measurements from one arc table's run: delay, transition, output-current vector, input-pin charge.

Everything here is in SI units (s, F, A, C, V); the Liberty writer converts to the library's units.
Its source text is part of every cache key (overtime.spice.REDUCER_SOURCES).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .spice import SpiceError, WindowShort, read_raw


# The simulated input's delay-threshold crossing may differ from the intended ramp's by the deck's number
# printing (6 significant digits of the ramp's end) and interpolation: 0.01 ps.
INPUT_CROSSING_TOL_S = 0.01e-12


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> float:
    """First time after `after` at which v crosses `level` in the given direction (linear interpolation)."""
    s = v - level
    ok = t >= after
    idx = np.nonzero(ok[1:] & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if idx.size == 0:
        raise WindowShort(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    k = idx[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def interp_at(t: np.ndarray, y: np.ndarray, tq: float) -> float:
    return float(np.interp(tq, t, y))


def thin(t: np.ndarray, y: np.ndarray, tol: float, max_points: int,
         area_tol: float = 0.0) -> tuple[np.ndarray, np.ndarray, float]:
    """Pick points of (t, y), keeping both ends, until (1) the running integral of the piecewise-linear curve
    through the kept points stays within area_tol x the whole integral (the charge) of the running trapezoid
    integral of all points, everywhere, and (2) the curve deviates from y by <= tol at every point; or until
    max_points are kept. (1) bounds the output-voltage error that an STA tool gets by integrating the current;
    it is served first: the segment holding the largest share of charge error is split at its point of largest
    deviation. Returns the kept times, values and the largest remaining deviation."""
    n = len(t)
    if n <= 2:
        return t.copy(), y.copy(), 0.0
    total = abs(float(np.trapezoid(y, t)))
    keep = {0, n - 1}
    while True:
        ks = np.array(sorted(keep))
        yi = np.interp(t, t[ks], y[ks])
        dev = np.abs(y - yi)
        d = y - yi
        cum = np.concatenate([[0.0], np.cumsum((d[1:] + d[:-1]) / 2 * np.diff(t))])
        q_ok = np.max(np.abs(cum)) <= area_tol * total
        if (q_ok and dev.max() <= tol) or len(keep) >= max_points:
            return t[ks].copy(), y[ks].copy(), float(dev.max())
        if not q_ok:
            seg_err = np.abs(cum[ks[1:]] - cum[ks[:-1]])
            m = int(np.argmax(seg_err))
            lo, hi = ks[m], ks[m + 1]
            if hi - lo < 2:                       # nothing to split there: take the largest deviation
                keep.add(int(np.argmax(dev)))
                continue
            keep.add(int(lo + 1 + np.argmax(dev[lo + 1:hi])))
        else:
            keep.add(int(np.argmax(dev)))


def _vec(raw: dict, *names: str) -> np.ndarray:
    for n in names:
        if n in raw:
            return raw[n]
    raise SpiceError(f"raw file lacks {names[0]} (has {sorted(raw)})")


def vector_start(t: np.ndarray, moved: np.ndarray, t_start: float, t_half: float) -> float:
    """Where the output-current vector starts: the last time before the output's 50 % crossing at which the
    output comes back up through its level at the input ramp's start, i.e. where the dip that the input's
    feed-through (Miller) charge pushes it into ends; the ramp's start when there is no such dip.
    From there the charge into the load only grows towards the swing, as an STA tool that integrates the
    current from 0 V at the first point assumes, and the output has moved 0 % of the swing (design review R6)."""
    m = moved - interp_at(t, moved, t_start)
    idx = np.nonzero((t[:-1] >= t_start) & (t[1:] <= t_half) & (m[:-1] < 0) & (m[1:] >= 0))[0]
    if idx.size == 0:
        return float(t_start)
    k = idx[-1]
    return float(t[k] - m[k] * (t[k + 1] - t[k]) / (m[k + 1] - m[k]))


def current_vector(t, v_out, i_out, vdd, rising, t_start, cfg) -> dict:
    """The output-current vector from where the output leaves its starting level for good (vector_start) to
    where it has moved end_moved_frac of the swing, thinned (architecture section 6)."""
    moved = v_out / vdd if rising else (vdd - v_out) / vdd
    m0 = interp_at(t, moved, t_start)
    if abs(m0) >= cfg["start_moved_frac"]:
        raise SpiceError(f"output had moved {m0:.2%} of the swing at the input ramp's start")
    t_half = crossing(t, moved, 0.5, True, after=t_start)
    t_end = crossing(t, moved, cfg["end_moved_frac"], True, after=t_half)
    t0 = vector_start(t, moved, t_start, t_half)
    inside = (t > t0) & (t < t_end)
    tt = np.concatenate([[t0], t[inside], [t_end]])
    ii = np.concatenate([[interp_at(t, i_out, t0)], i_out[inside], [interp_at(t, i_out, t_end)]])
    peak = float(np.max(np.abs(ii)))
    if peak <= 0:
        raise SpiceError("output current vector is zero")
    tk, ik, dev = thin(tt, ii, cfg["tolerance_of_peak"] * peak, int(cfg["max_points"]), cfg["area_tolerance"])
    q_raw = float(np.trapezoid(ii, tt))
    return {"t": tk, "i": ik, "peak_A": peak, "thin_error_of_peak": dev / peak, "q_raw_C": q_raw,
            "moved_at_end": cfg["end_moved_frac"], "t_end_s": t_end, "t_begin_s": t0}


def reduce_arc_table(spec: dict, meas: dict, run_dir: Path) -> dict:
    """Reduce the raw files of one arc table run. Raises on any missing measure or raw vector."""
    vdd = spec["vdd_V"]
    rising_out = spec["out_edge"] == "rise"
    rising_in = spec["in_edge"] == "rise"
    points = []
    for p in spec["points"]:
        i = p["i"]
        for k in (f"delay{i}", f"trans{i}"):
            if k not in meas:
                raise SpiceError(f"measure {k} missing from ngspice output")
        raw = read_raw(Path(run_dir) / f"p{i}.raw")
        t = _vec(raw, "time")
        v_in = _vec(raw, f"v({spec['pin'].lower()})", spec["pin"].lower())
        v_out = _vec(raw, f"v({spec['out'].lower()})", spec["out"].lower())
        i_out = _vec(raw, "i(vout)", "vout#branch")
        i_in = _vec(raw, "i(vin)", "vin#branch")
        # window check: the output must have moved end_moved_frac of the swing before the window ends
        moved_end = (v_out[-1] / vdd) if rising_out else (vdd - v_out[-1]) / vdd
        if moved_end < spec["current"]["end_moved_frac"]:
            raise WindowShort(f"point {i}: output moved only {moved_end:.4%} of the swing by {t[-1]:.4g} s")
        t_start = spec["tstart_s"]
        t_ref = t_start + spec["in_th_frac"] * p["tramp_s"]      # the input's delay-threshold crossing
        cv = current_vector(t, v_out, i_out, vdd, rising_out, t_start, spec["current"])
        # charge into the input pin over its full swing, from the ramp's start to its end (the source's current
        # flows out of the pin: minus); charge that flows after the ramp is not the edge's
        t_ramp_end = t_start + p["tramp_s"]
        inside = (t > t_start) & (t < t_ramp_end)
        tq = np.concatenate([[t_start], t[inside], [t_ramp_end]])
        iq = np.concatenate([[interp_at(t, i_in, t_start)], i_in[inside], [interp_at(t, i_in, t_ramp_end)]])
        q_in = -float(np.trapezoid(iq, tq))
        # the input ramp as simulated, checked against the intended one at its delay threshold: a point whose
        # `alter` of the ramp did not take effect would carry another point's edge
        t_in_half = crossing(t, v_in, spec["in_th_frac"] * vdd, rising_in, after=0)
        if abs(t_in_half - t_ref) > INPUT_CROSSING_TOL_S:
            raise SpiceError(f"point {i}: input crossed its threshold at {t_in_half:.6g} s, "
                             f"the ramp asks for {t_ref:.6g} s")
        points.append({"i": i, "at": p.get("at"), "slew_s": p["slew_s"], "load_F": p["load_F"],
                       "delay_s": meas[f"delay{i}"],
                       "trans_s": meas[f"trans{i}"], "reference_time_s": t_ref, "t_in_threshold_s": t_in_half,
                       "q_in_C": q_in, "i_t": cv["t"], "i_a": cv["i"], "peak_A": cv["peak_A"],
                       "thin_error_of_peak": cv["thin_error_of_peak"], "q_raw_C": cv["q_raw_C"],
                       "t_end_s": cv["t_end_s"], "t_begin_s": cv["t_begin_s"]})
    return {"points": points}
