"""Measurements from one arc table's run: delay, transition, output-current vector, input-pin charge and the
receiver capacitances.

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
    hit = (s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)
    idx = np.nonzero(hit & (t[1:] >= after))[0]
    at = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])

    # a segment that ends after `after` can cross before it
    at = at[at >= after]
    if at.size == 0:
        raise WindowShort(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V")
    return float(at[0])


def interp_at(t: np.ndarray, y: np.ndarray, tq: float) -> float:
    return float(np.interp(tq, t, y))


def thin(t: np.ndarray, y: np.ndarray, tol: float, max_points: int,
         area_tol: float = 0.0) -> tuple[np.ndarray, np.ndarray, float, float]:
    """Pick points of (t, y), keeping both ends, until (1) the running integral of the piecewise-linear curve
    through the kept points stays within area_tol x the whole integral (the charge) of the running trapezoid
    integral of all points, everywhere, and (2) the curve deviates from y by <= tol at every point; or until
    max_points are kept. (1) bounds the output-voltage error that an STA tool gets by integrating the current;
    it is served first: while it is not met, each step splits the segment inside which the running integral's
    error swings furthest (inside, not only between the segment's ends: a chord across a sharp bend leaves
    errors of both signs that cancel at its ends), at its point of largest deviation; then the segment with the
    largest deviation. Returns the kept times, values, the largest remaining deviation of the curve and the
    largest remaining error of the running integral divided by the whole integral."""
    n = len(t)
    if n <= 2:
        return t.copy(), y.copy(), 0.0, 0.0
    total = abs(float(np.trapezoid(y, t)))
    if total <= 0:
        raise ValueError("the curve to thin has no area")
    keep = {0, n - 1}
    while True:
        ks = np.array(sorted(keep))
        d = y - np.interp(t, t[ks], y[ks])
        dev = np.abs(d)
        cum = np.concatenate([[0.0], np.cumsum((d[1:] + d[:-1]) / 2 * np.diff(t))])
        q_err = float(np.max(np.abs(cum)))
        if (q_err <= area_tol * total and dev.max() <= tol) or len(keep) >= max_points:
            return t[ks].copy(), y[ks].copy(), float(dev.max()), q_err / total
        # score every segment at once over [lo, hi), adding the segment's end for the swing; the deviation is
        # exactly 0 at a kept point, so taking lo in changes no segment's largest deviation
        lo, hi = ks[:-1], ks[1:]
        if q_err > area_tol * total:
            swing = np.abs(cum[:-1] - np.repeat(cum[lo], hi - lo))
            score = np.maximum(np.maximum.reduceat(swing, lo), np.abs(cum[hi] - cum[lo]))
        else:
            score = np.maximum.reduceat(dev[:-1], lo)
        score = np.where(hi - lo >= 2, score, -np.inf)
        k = int(np.argmax(score))
        keep.add(int(lo[k] + 1 + np.argmax(dev[lo[k] + 1:hi[k]])))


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
    current from 0 V at the first point assumes, and the output has moved 0 % of the swing."""
    m = moved - interp_at(t, moved, t_start)
    idx = np.nonzero((t[:-1] >= t_start) & (t[1:] <= t_half) & (m[:-1] < 0) & (m[1:] >= 0))[0]
    if idx.size == 0:
        return float(t_start)
    k = idx[-1]
    return float(t[k] - m[k] * (t[k + 1] - t[k]) / (m[k + 1] - m[k]))


def current_vector(t, v_out, i_out, vdd, rising, t_start, cfg) -> dict:
    """The output-current vector from where the output leaves its starting level for good (vector_start) to where it has
    moved end_moved_frac of the swing, thinned (*overtime-ccs: method*, "Output-current vectors")."""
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
    tk, ik, dev, q_err = thin(tt, ii, cfg["tolerance_of_peak"] * peak, int(cfg["max_points"]),
                              cfg["area_tolerance"])
    return {"t": tk, "i": ik, "thin_error_of_peak": dev / peak, "thin_error_of_charge": q_err, "t_begin_s": t0}


def pin_charge(t: np.ndarray, i_src: np.ndarray, t_start: float, t_ramp_end: float,
               tail_frac: float) -> tuple[float, float]:
    """Charge into the input pin over its whole edge: from the ramp's start to the end of the run, by which the
    circuit has settled, so that charge the pin still draws after the ramp (the Miller charge of a stage whose
    output moves after the ramp has ended) is counted. The source's current flows out of the pin: minus.
    Returns (charge, tail): tail is the part of the charge that flowed in the last tail_frac of the time after
    the ramp's end, for the caller to judge whether the run had settled."""
    if not (t[0] <= t_start < t_ramp_end < t[-1]):
        raise SpiceError(f"pin charge window {t_start:.4g} to {t_ramp_end:.4g} s is not inside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s)")
    if not 0 < tail_frac < 1:
        raise ValueError(f"tail fraction {tail_frac} is not inside (0, 1)")
    t_tail = t[-1] - tail_frac * (t[-1] - t_ramp_end)
    tq, q = running_charge(t, i_src, t_start)
    return float(q[-1]), float(q[-1] - np.interp(t_tail, tq, q))


def running_charge(t: np.ndarray, i_src: np.ndarray, t_start: float) -> tuple[np.ndarray, np.ndarray]:
    """The charge into a pin from t_start on, at t_start and at every later sample (trapezoids). The source's
    current flows out of the pin: minus."""
    inside = t > t_start
    tq = np.concatenate([[t_start], t[inside]])
    iq = np.concatenate([[interp_at(t, i_src, t_start)], i_src[inside]])
    return tq, -np.concatenate([[0.0], np.cumsum((iq[1:] + iq[:-1]) / 2 * np.diff(tq))])


def receiver_caps(t: np.ndarray, v_in: np.ndarray, i_src: np.ndarray, t_start: float, v_threshold: float,
                  v_far: float, rising: bool) -> tuple[float, float]:
    """C1 and C2 of the receiver model from one input edge (*overtime-ccs: method*, "Receiver capacitances"): the
    charge into the pin from the edge's start to its delay-threshold crossing over that voltage step, then from
    there to the far slew threshold (the upper one on a rising edge, the lower one on a falling edge) over that
    step. C1 is the first part of the edge in time on both edges. A far threshold on the wrong side of the delay
    threshold, a garbled waveform, a missing crossing or a capacitance that is not positive is an error."""
    if (v_far <= v_threshold) if rising else (v_far >= v_threshold):
        raise ValueError(f"far threshold {v_far:g} V is not past the delay threshold {v_threshold:g} V on a "
                         f"{'rising' if rising else 'falling'} edge")
    t, v_in, i_src = (np.asarray(x, dtype=float) for x in (t, v_in, i_src))
    if not (t.size == v_in.size == i_src.size >= 2) or not all(np.all(np.isfinite(x)) for x in (t, v_in, i_src)):
        raise SpiceError("input-pin waveform missing, of unequal lengths or not finite")
    if not t[0] <= t_start < t[-1]:
        raise SpiceError(f"edge start {t_start:.4g} s is not inside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    v_start = interp_at(t, v_in, t_start)
    t_th = crossing(t, v_in, v_threshold, rising, after=t_start)
    t_far = crossing(t, v_in, v_far, rising, after=t_th)
    tq, q = running_charge(t, i_src, t_start)
    q_th, q_far = np.interp([t_th, t_far], tq, q)
    c1, c2 = q_th / (v_threshold - v_start), (q_far - q_th) / (v_far - v_threshold)
    if not (c1 > 0 and c2 > 0):
        raise SpiceError(f"receiver capacitances C1 {c1:.4g} F, C2 {c2:.4g} F are not both positive")
    return float(c1), float(c2)


def reduce_arc_table(spec: dict, meas: dict, run_dir: Path) -> dict:
    """Reduce the raw files of one arc table run: {"points": [...], "short": [...]}. A point whose window was too
    short (the output had not moved end_moved_frac of its swing, or the input pin had not settled at the
    capacitance point) is not reduced: it is listed under "short" with its grid index ("at") and the reason, for
    the caller to run again with a longer window (characterise.run_tables) or to refuse (`complete`). Raises on any
    missing measure or raw vector."""
    vdd = spec["vdd_V"]
    rising_out = spec["out_edge"] == "rise"
    rising_in = spec["in_edge"] == "rise"
    points, short = [], []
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
            short.append({"at": p["at"], "why": f"point {i}: output moved only {moved_end:.4%} of the swing by "
                                                    f"{t[-1]:.4g} s"})
            continue
        t_start = spec["tstart_s"]
        t_ramp_end = t_start + p["tramp_s"]

        # where the run ended: the capacitance point at its window's end, any other after its ramp
        at_capacitance = list(p["at"]) == list(spec["settle_at"])
        if at_capacitance and t[-1] < p["tstop_s"] * (1 - 1e-9):
            raise SpiceError(f"point {i}: the capacitance point ended at {t[-1]:.6g} s, before its window's end at "
                             f"{p['tstop_s']:.6g} s")
        if not t[-1] > t_ramp_end:
            raise SpiceError(f"point {i}: stopped at {t[-1]:.6g} s, before its ramp's end at {t_ramp_end:.6g} s")

        # the input's delay-threshold crossing: a falling ramp reaches in_th x VDD after (1 - in_th) of its length
        reached = spec["in_th_frac"] if rising_in else 1.0 - spec["in_th_frac"]
        t_ref = t_start + reached * p["tramp_s"]
        cv = current_vector(t, v_out, i_out, vdd, rising_out, t_start, spec["current"])

        # pin charge at the capacitance point only; it must have settled inside the window
        q_in = q_tail = None
        if at_capacitance:
            q_in, q_tail = pin_charge(t, i_in, t_start, t_ramp_end, spec["pin_charge_tail_frac"])
            if abs(q_tail) > spec["settled_tolerance"] * abs(q_in):
                short.append({"at": p["at"], "why": f"point {i}: the input pin still drew {q_tail:.4g} C of "
                              f"{q_in:.4g} C in the last {spec['pin_charge_tail_frac']:.0%} of the time after "
                              f"the ramp"})
                continue
        # the input ramp as simulated, checked against the intended one at its delay threshold: a point whose
        # `alter` of the ramp did not take effect would carry another point's edge
        t_in_half = crossing(t, v_in, spec["in_th_frac"] * vdd, rising_in, after=0)
        if abs(t_in_half - t_ref) > INPUT_CROSSING_TOL_S:
            raise SpiceError(f"point {i}: input crossed its threshold at {t_in_half:.6g} s, "
                             f"the ramp asks for {t_ref:.6g} s")
        c1, c2 = receiver_caps(t, v_in, i_in, t_start, spec["in_th_frac"] * vdd, spec["in_far_frac"] * vdd,
                               rising_in)
        points.append({"i": i, "at": p.get("at"), "slew_s": p["slew_s"], "load_F": p["load_F"],
                       "delay_s": meas[f"delay{i}"],
                       "trans_s": meas[f"trans{i}"], "reference_time_s": t_ref, "t_in_threshold_s": t_in_half,
                       "q_in_C": q_in, "q_in_tail_C": q_tail, "c1_F": c1, "c2_F": c2, "i_t": cv["t"],
                       "i_a": cv["i"],
                       "thin_error_of_peak": cv["thin_error_of_peak"],
                       "thin_error_of_charge": cv["thin_error_of_charge"], "t_begin_s": cv["t_begin_s"]})
    return {"points": points, "short": short}


def complete(result: dict, name: str = "table") -> dict:
    """The result of reduce_arc_table when no point was short; else WindowShort naming every short point."""
    if result.get("short"):
        raise WindowShort(f"{name}: window too short at {len(result['short'])} point(s): "
                          + "; ".join(s["why"] for s in result["short"]))
    return result
