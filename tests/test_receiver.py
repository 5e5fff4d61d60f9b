"""Receiver capacitances: extraction (C1, C2), the playback check's comparison, lookup and runs."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from overtime import measure
from overtime.checks import receiver
from overtime.spice import SpiceError

VDD = 1.8
FF = 1e-15


# --------------------------------------------------------------------------------------------------
# C1 and C2 from one input edge
# --------------------------------------------------------------------------------------------------

def stepped_pin(rising: bool, n: int = 20001):
    """A straight 100 ps ramp from 20 ps into a pin of 1 fF below 0.9 V and 3 fF above: the source's current
    (out of the pin, minus) is C(v) dv/dt."""
    t = np.linspace(0, 200e-12, n)
    v = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD] if rising else [VDD, VDD, 0])
    c = np.where(v < 0.9, 1 * FF, 3 * FF)
    return t, v, -c * np.gradient(v, t)


@pytest.mark.parametrize("rising, want", [(True, (1.0, 3.0)), (False, (3.0, 1.0))])
def test_c1_c2_of_a_stepped_capacitor_by_hand(rising, want):
    """A rise charges 1 fF up to 0.9 V (C1) and 3 fF from there to 1.44 V (C2); a fall discharges the 3 fF first,
    so C1 is 3 fF and C2 (0.9 V down to 0.36 V) 1 fF. C1 is the first part of the edge in time on both edges."""
    t, v, i = stepped_pin(rising)
    far = 0.8 * VDD if rising else 0.2 * VDD
    c1, c2 = measure.receiver_caps(t, v, i, 20e-12, 0.9, far, rising)
    assert (c1 / FF, c2 / FF) == pytest.approx(want, rel=2e-3)


def test_swapped_edge_or_far_threshold_is_refused_or_differs():
    t, v, i = stepped_pin(True)
    # the lower slew threshold as the far one of a rising edge
    with pytest.raises(ValueError, match="not past the delay threshold"):
        measure.receiver_caps(t, v, i, 20e-12, 0.9, 0.2 * VDD, True)
    # a rising edge read as a falling one finds no falling crossing
    with pytest.raises(SpiceError):
        measure.receiver_caps(t, v, i, 20e-12, 0.9, 0.2 * VDD, False)
    # the full swing instead of the slew threshold: the edge never reaches it inside the run's samples' crossing rule
    with pytest.raises(SpiceError):
        measure.receiver_caps(t, v, i, 20e-12, 0.9, VDD * 1.01, True)


def test_c1_c2_of_a_three_step_capacitor_tell_the_far_threshold_apart():
    """1 fF below 0.9 V, 3 fF to 1.44 V, 5 fF above: the far threshold at 1.44 V gives C2 = 3 fF; at 90 % (1.62 V)
    it would take in 0.18 V of the 5 fF, (3 x 0.54 + 5 x 0.18) / 0.72 = 3.5 fF."""
    t = np.linspace(0, 200e-12, 20001)
    v = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])
    c = np.select([v < 0.9, v < 1.44], [1 * FF, 3 * FF], 5 * FF)
    i = -c * np.gradient(v, t)
    assert measure.receiver_caps(t, v, i, 20e-12, 0.9, 1.44, True)[1] / FF == pytest.approx(3.0, rel=2e-3)
    assert measure.receiver_caps(t, v, i, 20e-12, 0.9, 1.62, True)[1] / FF == pytest.approx(3.5, rel=2e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "start"])
def test_missing_or_garbled_pin_current_is_an_error(garble):
    t, v, i = stepped_pin(True)
    start = 20e-12
    if garble == "nan":
        i = i.copy()
        i[500] = np.nan
    elif garble == "short":
        i = i[:-1]
    elif garble == "zero":
        i = np.zeros_like(i)
    else:
        start = 300e-12
    with pytest.raises(SpiceError):
        measure.receiver_caps(t, v, i, start, 0.9, 1.44, True)


def test_a_point_without_its_pin_current_is_an_error(tmp_path, monkeypatch):
    t, v_in, _ = stepped_pin(True, 2001)
    raw = {"time": t, "v(a)": v_in, "v(y)": VDD - v_in}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    spec = {"vdd_V": VDD, "out_edge": "fall", "in_edge": "rise", "pin": "A", "out": "Y", "tstart_s": 20e-12,
            "in_th_frac": 0.5, "in_far_frac": 0.8, "current": {}, "pin_charge_tail_frac": 0.1,
            "settle_at": [-1, -1], "settled_tolerance": 0.001,
            "points": [{"i": 0, "slew_s": 60e-12, "load_F": 1e-15, "tramp_s": 100e-12, "at": [0, 0],
                        "tstop_s": 200e-12}]}
    with pytest.raises(SpiceError, match="lacks"):
        measure.reduce_arc_table(spec, {"delay0": 1e-11, "trans0": 1e-11}, tmp_path)


# --------------------------------------------------------------------------------------------------
# The comparison
# --------------------------------------------------------------------------------------------------

def playback(pid="c/x/A/rise/pin/0", model=("c", "x", "A", "rise")):
    corner, cell, pin, edge = model
    return receiver.Playback(pid, corner, cell, pin, edge, "pin", "A_Y_negative_unate", 1e-10, 5e-16, "none", 2e4)


def result(e_th: float, e_far: float, lag_th=30e-12, lag_far=40e-12, pid="c/x/A/rise/pin/0",
           model=("c", "x", "A", "rise")) -> receiver.Result:
    pin = receiver.Lags(lag_th, lag_far, 1e-10)
    mod = receiver.Lags(lag_th * (1 + e_th), lag_far * (1 + e_far), 1e-10)
    return receiver.Result(playback(pid, model), pin, mod, 2 * FF, 2 * FF)


@pytest.mark.parametrize("err, ok", [(0.0199, True), (-0.0199, True), (0.0201, False), (-0.0201, False)])
@pytest.mark.parametrize("where", ["delay", "far"])
def test_bound_just_past_two_percent_of_the_lag_both_ways(err, ok, where):
    r = result(err, 0.0) if where == "delay" else result(0.0, err)
    rep = receiver.judge([r], [], ["c"])
    assert rep.ok is ok
    assert r.worst == (pytest.approx(err), where)


@pytest.mark.parametrize("lag_ps, ok", [(20.0, True), (19.99, False)])
def test_a_resistance_that_gives_a_lag_under_20_ps_is_an_error(lag_ps, ok):
    rep = receiver.judge([result(0.0, 0.0, lag_th=lag_ps * 1e-12)], [], ["c"])
    assert rep.ok is ok
    assert bool(rep.errors) is not ok


def test_worst_point_in_both_orders():
    a, b = result(0.01, 0.0, pid="p/a"), result(0.0, -0.03, pid="p/b")
    assert receiver.worst([a, b]) is b and receiver.worst([b, a]) is b
    assert receiver.worst([a, result(-0.01, 0.0, pid="p/c")]) is a          # the first of equal ones
    with pytest.raises(ValueError):
        receiver.worst([])


def listed(err_pct, model=("c", "x", "A", "rise")):
    return {"corner": model[0], "cell": model[1], "pin": model[2], "edge": model[3], "error_pct": err_pct,
            "point": "c/x/A/rise/pin/0"}


@pytest.mark.parametrize("got, ok", [(-0.30, True), (-0.3002, True), (-0.3004, False), (-0.01, False)])
def test_a_listed_model_must_still_miss_by_what_is_listed(got, ok):
    """Listed at -30 %: a move of 0.02 points of per cent (0.0667 ‰ of the value) is allowed, 0.04 is not (the
    larger of 0.02 points and 0.1 % of the listed value, 0.03 points here); a model now within the bound fails too."""
    rep = receiver.judge([result(got, 0.0)], [listed(-30.0)], ["c"])
    assert rep.ok is ok


def test_a_listed_model_without_points_and_rows_of_other_corners():
    rep = receiver.judge([result(0.0, 0.0)], [listed(-30.0, ("c", "x", "B", "rise"))], ["c"])
    assert any("has no playback point" in e for e in rep.errors)
    rep = receiver.judge([result(0.0, 0.0)], [listed(-30.0, ("d", "x", "B", "rise"))], ["c"])
    assert rep.ok


def test_pending_rows_match_the_list():
    rows = [listed(-30.0)]
    ok = "overtime:receiver_capacitance:c/x/A/rise   reason\n"
    assert receiver.pending_problems(rows, ok) == []
    assert receiver.pending_problems(rows, "# nothing\n")
    assert receiver.pending_problems([], ok)


# --------------------------------------------------------------------------------------------------
# Lookup, resistance, points
# --------------------------------------------------------------------------------------------------

def timing_table():
    """C1 on slews (10, 100, 1000 ps) x loads (1, 10, 100 fF), every value different; C2 = 2 x C1."""
    i1 = np.array([10e-12, 100e-12, 1000e-12])
    i2 = np.array([1 * FF, 10 * FF, 100 * FF])
    c1 = np.array([[1.0, 1.1, 1.3], [1.5, 1.7, 2.0], [2.4, 2.9, 3.5]]) * FF
    return receiver.Table(i1, i2, c1, 2 * c1)


def test_lookup_off_grid_in_both_axes_and_in_the_last_interval():
    t = timing_table()
    # slew 550 ps: half way along (100, 1000); load 55 fF: half way along (10, 100); by hand
    want = 0.25 * (1.7 + 2.0 + 2.9 + 3.5)
    assert t.at(550e-12, 55 * FF)[0] / FF == pytest.approx(want, rel=1e-12)
    assert t.at(550e-12, 55 * FF)[1] / FF == pytest.approx(2 * want, rel=1e-12)
    # first intervals, a quarter along each: (1 - .25)(1 - .25) 1.0 + .25 x .75 (1.5 + 1.1) + .0625 x 1.7
    assert t.at(32.5e-12, 3.25 * FF)[0] / FF == pytest.approx(0.5625 + 0.1875 * 2.6 + 0.0625 * 1.7, rel=1e-12)
    with pytest.raises(ValueError, match="outside"):
        t.at(1001e-12, 55 * FF)
    with pytest.raises(ValueError, match="outside"):
        t.at(550e-12, 0.5 * FF)


def test_a_transposed_timing_table_fails_the_lookup():
    """The same Liberty numbers with index_1 and index_2 swapped: slews of 0.01 to 1 ns and loads of 0.001 to 0.1 pF
    read as slews of 1 to 100 ps and loads of 10 to 1000 fF. A playback at 550 ps is outside the slew axis; at 30 ps
    into 70 fF and at 80 ps into 15 fF the table reads other values (+12.9 % and -18.3 %)."""
    t = timing_table()
    tr = receiver.Table(t.index_2 / 1e-12 * 1e-9, t.index_1 / 1e-9 * 1e-12, t.c1.T, t.c2.T)
    with pytest.raises(ValueError, match="outside"):
        tr.at(550e-12, 55 * FF)
    for slew, load in ((30e-12, 70 * FF), (80e-12, 15 * FF)):
        assert abs(tr.at(slew, load)[0] / t.at(slew, load)[0] - 1) > 2 * receiver.BOUND_FRAC


def test_pin_table_lookup_is_linear_in_slew_and_refuses_extrapolation():
    t = receiver.Table(np.array([10e-12, 100e-12, 1000e-12]), None, np.array([1.0, 2.0, 4.0]) * FF,
                       np.array([3.0, 2.0, 1.5]) * FF)
    c1, c2 = t.at(775e-12)
    assert (c1 / FF, c2 / FF) == pytest.approx((3.5, 1.625), rel=1e-12)
    with pytest.raises(ValueError):
        t.at(5e-12)


@pytest.mark.parametrize("caps, want", [((2e-15, 2.5e-15), 20000.0), ((2.05639e-15, 2.0e-15), 20000.0),
                                        ((2.05639e-15, 2.1e-15), 19500.0), ((1.7e-15, 1.9e-15), 23600.0)])
def test_resistance_is_the_target_over_the_smaller_cap_rounded_up(caps, want):
    assert receiver.resistance(caps, 40e-12) == pytest.approx(want, rel=1e-12)


def test_playback_points_sit_off_the_grid_and_off_the_midpoints():
    axis = np.array([0.01, 0.023, 0.0508, 0.1, 0.5, 1.5])
    ks = receiver.intervals(axis.size)
    assert ks == [0, 2, 4]
    for k in ks:
        x = receiver.inside(axis, k, 0.37)
        assert axis[k] < x < axis[k + 1]
        assert not math.isclose(x, math.sqrt(axis[k] * axis[k + 1]), rel_tol=1e-3)
        assert not math.isclose(x, 0.5 * (axis[k] + axis[k + 1]), rel_tol=1e-3)


# --------------------------------------------------------------------------------------------------
# The model deck against the closed form of a ramp through RC
# --------------------------------------------------------------------------------------------------

def rc_ramp_crossing(level: float, vdd: float, ramp_s: float, tau_s: float) -> float:
    """When a ramp from 0 to vdd over ramp_s, through R into C (tau = RC), brings the node to level: v(u) =
    vdd/T (u - tau (1 - exp(-u/tau))) during the ramp, vdd - vdd/T tau (exp(T/tau) - 1) exp(-u/tau) after it."""
    def v(u):
        if u <= ramp_s:
            return vdd / ramp_s * (u - tau_s * (1 - math.exp(-u / tau_s)))
        return vdd - vdd / ramp_s * tau_s * (math.exp(ramp_s / tau_s) - 1) * math.exp(-u / tau_s)
    lo, hi = 0.0, ramp_s + 50 * tau_s
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if v(mid) < level else (lo, mid)
    return 0.5 * (lo + hi)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_model_deck_with_equal_c1_c2_gives_the_rc_lag_by_hand(tmp_path, edge):
    """C1 = C2 = 2 fF behind 20 kohm (tau 40 ps), source slew 100 ps (ramp 166.7 ps): the lags at the delay and far
    thresholds match the closed form within 0.2 % (a factor of 2, a swapped edge or threshold is far outside)."""
    from overtime.characterise import load_cells
    from overtime.corners import load_params

    hdr, _ = load_cells(["sky130_fd_sc_hd__inv_1"])
    params = load_params()
    settings = receiver.load_settings()
    p = receiver.Playback(f"tt_025C_1v80/x/A/{edge}/pin/0", "tt_025C_1v80", "x", "A", edge, "pin", "a", 100e-12,
                          0.0, "none", 20000.0)
    jobs = receiver.model_jobs([p], {p.id: (2 * FF, 2 * FF)}, hdr, params, settings,
                               {("tt_025C_1v80", "x", "A"): (2 * FF, 2 * FF)}, {"tt_025C_1v80": Path("lib")})
    from overtime.spice import run_jobs
    lags = receiver.job_lags(jobs, run_jobs(jobs, tmp_path, 1, progress=False), {p.id: p}, hdr, params)[p.id]
    lv = receiver.levels(hdr, VDD, edge, params["sim"]["tstart_ps"] * 1e-12)
    tramp = receiver.ramp(100e-12, lv)
    for level_rise, got in ((0.9, lags.threshold_s), (1.44, lags.far_s)):
        want = rc_ramp_crossing(level_rise, VDD, tramp, 40e-12) - level_rise / VDD * tramp
        assert got == pytest.approx(want, rel=2e-3)
    assert lags.slew_s > 100e-12


def _levels():
    from overtime import kit
    hdr = kit.Header("1ns", "1V", "1uA", "1nW", "1kohm", (1.0, "pf"),
                     {**{f"input_threshold_pct_{e}": 50.0 for e in ("rise", "fall")},
                      **{f"slew_lower_threshold_pct_{e}": 20.0 for e in ("rise", "fall")},
                      **{f"slew_upper_threshold_pct_{e}": 80.0 for e in ("rise", "fall")}}, 1.0, 1.8, 1.5)
    return hdr


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_lags_from_measures_by_hand(edge):
    """Slew 60 ps: a 100 ps ramp from 20 ps. The source crosses 0.9 V at 70 ps on both edges, and the far threshold
    (1.44 V rising, 0.36 V falling) at 100 ps. A node crossing at 95 and 140 ps lags by 25 and 40 ps; its slew
    thresholds at 80 and 150 ps give a 70 ps slew."""
    lv = receiver.levels(_levels(), VDD, edge, 20e-12)
    assert lv.v_far == pytest.approx(1.44 if edge == "rise" else 0.36)
    meas = {"tsrc0": 70e-12, "tth0": 95e-12, "tfar0": 140e-12}
    meas.update({"tlo0": 80e-12, "thi0": 150e-12} if edge == "rise" else {"thi0": 80e-12, "tlo0": 150e-12})
    got = receiver.lags(meas, 0, 60e-12, lv, edge, "t")
    assert (got.threshold_s, got.far_s, got.slew_s) == pytest.approx((25e-12, 40e-12, 70e-12), rel=1e-9)
    with pytest.raises(SpiceError, match="source crossed"):
        receiver.lags(dict(meas, tsrc0=70.02e-12), 0, 60e-12, lv, edge, "t")
    for k in meas:
        with pytest.raises(SpiceError, match="missing"):
            receiver.lags({kk: v for kk, v in meas.items() if kk != k}, 0, 60e-12, lv, edge, "t")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_model_deck_holds_c1_first_in_time_on_both_edges(tmp_path, edge):
    """C1 = 1 fF and C2 = 3 fF behind 20 kohm on a slow edge (source slew 1 ns, ramp 1.667 ns): a node that follows
    a ramp through RC lags by RC once settled, so the lag is R C1 = 20 ps at the delay threshold, reached with C1,
    and R C2 = 60 ps at the far threshold, 500 ps (8 R C2) after the switch. A model that held C2 first would give
    60 and 20 ps."""
    from overtime.characterise import load_cells
    from overtime.corners import load_params
    from overtime.spice import run_jobs

    hdr, _ = load_cells(["sky130_fd_sc_hd__inv_1"])
    params = load_params()
    p = receiver.Playback(f"tt_025C_1v80/x/A/{edge}/pin/0", "tt_025C_1v80", "x", "A", edge, "pin", "a", 1e-9, 0.0,
                          "none", 20000.0)
    jobs = receiver.model_jobs([p], {p.id: (1 * FF, 3 * FF)}, hdr, params, receiver.load_settings(),
                               {("tt_025C_1v80", "x", "A"): (1 * FF, 3 * FF)}, {"tt_025C_1v80": Path("lib")})
    lags = receiver.job_lags(jobs, run_jobs(jobs, tmp_path, 1, progress=False), {p.id: p}, hdr, params)[p.id]
    assert lags.threshold_s == pytest.approx(20e-12, rel=0.01)
    assert lags.far_s == pytest.approx(60e-12, rel=0.01)


def test_the_check_judges_the_listed_models_of_its_corners_and_cells_only(tmp_path, monkeypatch):
    """Three listed models: one of the run's corner and set, one at a corner not run, one of a cell outside the set.
    With no playback point (the libraries and ngspice are replaced by stand-ins), only the first is judged, as a
    listed model without points, and only it is kept out of the published library. Of three arc edges left out
    likewise, only the first's timing-level table is kept out, under its input edge."""
    from overtime import corners, liberty, spice

    corner, cell, other = "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a221oi_1"
    cells = corners.cell_set("sample")
    libdir = f"lib/sample/{corner}"
    for name in ("models/tt.spice", f"lib/sample/merged/{corner}.lib", f"lib/sample/merged_full/{corner}.lib",
                 f"{libdir}/{liberty.RECEIVER_FILE}", f"{libdir}/{liberty.POINTS_FILE}",
                 *(f"netlists/{corner}/{c}.sp" for c in cells)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* stand-in\n")
    keys = [(corner, cell, "A", "rise"), ("tt_125C_1v80", cell, "A", "fall"), (corner, other, "C1", "rise")]
    (tmp_path / "left_out.toml").write_text("".join(
        f'[[model]]\ncorner = "{c}"\ncell = "{x}"\npin = "{p}"\nedge = "{e}"\nerror_pct = 3.0\npoint = "{c}/{x}/p"\n\n'
        for c, x, p, e in keys))
    (tmp_path / "pending").write_text("".join(f"{receiver.pending_key(k)}   receiver model left out\n" for k in keys))

    edge_rows = [{"corner": c, "cell": x, "arc": a, "edge": "rise", "calculator": "prima"}
                 for c, x, a in ((corner, cell, "A_Y_negative_unate"), ("tt_125C_1v80", cell, "A_Y_negative_unate"),
                                 (corner, other, "C1_Y_negative_unate"))]
    published, gone = {}, {}

    def published_problems(full, pub, left_out, c, edges_gone):
        published[c], gone[c] = left_out, edges_gone
        return []

    monkeypatch.setattr(liberty, "load_edges_left_out", lambda: edge_rows)
    monkeypatch.setattr(receiver, "library_receivers", lambda path: {"caps": {}, "pin": {}, "timing": {}})
    monkeypatch.setattr(receiver, "coverage_problems", lambda *args: [])
    monkeypatch.setattr(receiver, "published_problems", published_problems)
    monkeypatch.setattr(receiver, "plan", lambda *args: [])
    monkeypatch.setattr(receiver, "read_pin_rows", lambda *args: {})
    monkeypatch.setattr(receiver, "read_states", lambda *args: {})
    monkeypatch.setattr(receiver, "pin_jobs", lambda *args: [])
    monkeypatch.setattr(receiver, "model_jobs", lambda *args: [])
    monkeypatch.setattr(receiver, "job_lags", lambda *args: {})
    monkeypatch.setattr(spice, "run_jobs", lambda jobs, *args, **kw: [])
    rep = receiver.run("sample", [corner], tmp_path, tmp_path / "pending", left_out_path=tmp_path / "left_out.toml")
    assert published == {corner: {(cell, "A", "rise")}}
    assert gone == {corner: {(cell, "A_Y_negative_unate", "fall")}}
    assert rep.errors == [f"left-out receiver model {corner}/{cell}/A/rise has no playback point"], rep.text()
