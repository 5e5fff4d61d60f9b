"""Measurements on synthetic waveforms: crossings, the vector's start and end, thinning."""
import numpy as np
import pytest

from overtime import measure

CFG = {"start_moved_frac": 0.001, "end_moved_frac": 0.999, "max_points": 48, "tolerance_of_peak": 0.01,
       "area_tolerance": 0.002}
C = 10e-15
VDD = 1.8


def rising_output(dip: float):
    """Output of a rising edge on C: a feed-through dip of `dip` volts around 30 ps, then a smooth rise."""
    t = np.linspace(0, 400e-12, 4001)
    v = VDD / (1 + np.exp(-(t - 150e-12) / 15e-12))
    v = v - v[0] - dip * np.exp(-((t - 30e-12) / 8e-12) ** 2)
    i = C * np.gradient(v, t)
    return t, v, i


def test_crossing_interpolates_and_fails_when_absent():
    t = np.array([0.0, 1.0, 2.0])
    assert measure.crossing(t, np.array([0.0, 1.0, 2.0]), 1.5, True) == pytest.approx(1.5)
    assert measure.crossing(t, np.array([2.0, 1.0, 0.0]), 0.5, False) == pytest.approx(1.5)
    with pytest.raises(measure.WindowShort):
        measure.crossing(t, np.array([0.0, 1.0, 2.0]), 1.5, False)


# 0.25 is crossed rising at 0.25 and 2.25, falling at 1.75 and 3.75
@pytest.mark.parametrize("rising,first,after,next_one", [(True, 0.25, 1.2, 2.25), (False, 1.75, 2.2, 3.75)])
def test_crossing_is_the_first_in_the_asked_direction(rising, first, after, next_one):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(t, v, 0.25, rising) == first
    assert measure.crossing(t, v, 0.25, rising, after=after) == next_one


# `after` inside the segment that holds a crossing: the crossing before `after` is not taken, the one after is
@pytest.mark.parametrize("rising,after,want", [(True, 1.0, 2.25), (True, 0.25, 0.25), (False, 1.8, 3.75),
                                                (False, 1.75, 1.75)])
def test_crossing_before_after_inside_its_segment_is_skipped(rising, after, want):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(t, v, 0.25, rising, after=after) == want
    with pytest.raises(measure.WindowShort):
        measure.crossing(t, v, 0.25, rising, after=3.8)


def test_vector_starts_where_the_feed_through_dip_ends():
    t, v, i = rising_output(dip=0.2)
    cv = measure.current_vector(t, v, i, VDD, True, 0.0, CFG)
    # the dip: v < 0 from 0 until just after the Gaussian has faded against the rising edge
    k = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0][-1]
    assert cv["t_begin_s"] == pytest.approx(t[k], abs=2 * (t[1] - t[0]))
    # from the start on, the charge into the load never goes below 0 (an STA tool's 0 V start holds)
    q = np.concatenate([[0], np.cumsum((cv["i"][1:] + cv["i"][:-1]) / 2 * np.diff(cv["t"]))])
    assert q.min() >= -0.002 * C * VDD
    assert q[-1] == pytest.approx(0.999 * C * VDD, rel=0.003)


def twice_dipping_output():
    """Moved fraction of an output that dips below its start level twice before 50 %: back through it at 1.5 and
    at 3.25, across 50 % at 5 and 99.9 % at 5.998 (times in ps, binary-exact values)."""
    t = np.arange(7.0)
    moved = np.array([0.0, -0.03125, 0.03125, -0.015625, 0.046875, 0.5, 1.0])
    return t, moved


def test_vector_starts_after_the_last_of_two_dips():
    t, moved = twice_dipping_output()
    assert measure.vector_start(t, moved, 0.0, 5.0) == 3.25
    # a dip that ends after the 50 % crossing is not the start
    assert measure.vector_start(t, moved, 0.0, 3.0) == 1.5


@pytest.mark.parametrize("rising", [True, False])
def test_vector_of_a_twice_dipping_output_starts_after_the_second_dip(rising):
    t, moved = twice_dipping_output()
    v = moved * VDD if rising else VDD - moved * VDD
    i = np.gradient(moved, t) * (1 if rising else -1)
    cv = measure.current_vector(t, v, i, VDD, rising, 0.0, CFG)
    assert cv["t_begin_s"] == pytest.approx(3.25, rel=1e-12)
    assert cv["t"][0] == cv["t_begin_s"] and cv["t"][-1] == pytest.approx(5.998, rel=1e-12)


def test_vector_without_dip_starts_at_the_ramp_start():
    t, v, i = rising_output(dip=0.0)
    cv = measure.current_vector(t, v, i, VDD, True, 0.0, CFG)
    assert cv["t_begin_s"] == 0.0
    assert cv["t"][0] == 0.0


def test_output_moved_at_the_ramp_start_is_an_error():
    t, v, i = rising_output(dip=0.0)
    with pytest.raises(measure.SpiceError, match="had moved"):
        measure.current_vector(t, v, i, VDD, True, 150e-12, CFG)


def test_fall_mirrors_rise():
    t, v, i = rising_output(dip=0.2)
    cr = measure.current_vector(t, v, i, VDD, True, 0.0, CFG)
    cf = measure.current_vector(t, VDD - v, -i, VDD, False, 0.0, CFG)
    assert cf["t_begin_s"] == pytest.approx(cr["t_begin_s"], rel=1e-9, abs=0)
    np.testing.assert_allclose(cf["i"], -cr["i"])


def test_thin_keeps_ends_and_meets_tolerances():
    t = np.linspace(0, 1, 1001)
    y = np.sin(np.pi * t) ** 3
    tk, yk, dev, qerr = measure.thin(t, y, 0.01, 40, 0.002)
    assert tk[0] == 0 and tk[-1] == 1 and len(tk) <= 40
    assert dev <= 0.01 and qerr <= 0.002
    assert abs(np.trapezoid(yk, tk) - np.trapezoid(y, t)) <= 0.002 * np.trapezoid(y, t)
    # the point budget caps the count even when the tolerance cannot be met
    tk2, _, dev2, _ = measure.thin(t, y, 1e-9, 5, 0.0)
    assert len(tk2) == 5 and dev2 > 1e-9


def linear_pin(t, v_in, c_pin=2e-15):
    """The input source's current into a 2 fF linear pin (it flows out of the pin: minus)."""
    return -c_pin * np.gradient(v_in, t)


def test_input_ramp_not_as_asked_is_an_error(tmp_path, monkeypatch):
    """A point whose input ramp is not the one the deck asked for fails instead of yielding a table value."""
    t, v, i = rising_output(dip=0.0)
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])          # crosses 0.9 V at 70 ps
    raw = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": linear_pin(t, v_in)}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    spec = {"vdd_V": VDD, "out_edge": "rise", "in_edge": "rise", "pin": "A", "out": "Y", "tstart_s": 20e-12,
            "in_th_frac": 0.5, "in_far_frac": 0.8, "current": CFG, "pin_charge_tail_frac": 0.1, "settle_at": [0, 0],
            "settled_tolerance": 0.001,
            "points": [{"i": 0, "slew_s": 60e-12, "load_F": C, "tramp_s": 100e-12, "at": [0, 0],
                        "tstop_s": 400e-12}]}
    meas = {"delay0": 80e-12, "trans0": 20e-12}
    out = measure.reduce_arc_table(spec, meas, tmp_path)
    assert out["points"][0]["reference_time_s"] == pytest.approx(70e-12, rel=1e-9, abs=0)
    spec["points"][0]["tramp_s"] = 101e-12                            # the deck asked for another ramp
    with pytest.raises(measure.SpiceError, match="input crossed its threshold"):
        measure.reduce_arc_table(spec, meas, tmp_path)


# --------------------------------------------------------------------------------------------------
# Boundaries: a sample exactly on a level, a window starting exactly on a sample, a tolerance met exactly
# --------------------------------------------------------------------------------------------------

def test_crossing_on_a_sample_is_found_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.crossing(t, np.array([0.0, 0.5, 1.0, 1.5]), 1.0, True) == 2.0
    assert measure.crossing(t, np.array([1.5, 1.0, 0.5, 0.0]), 0.5, False) == 2.0


def test_vector_times_strictly_increase_when_it_starts_on_a_sample():
    # no dip: the vector starts at the ramp's start, here the first saved time point (as ngspice saves the PWL
    # corner); the start must not be taken twice
    t, v, i = rising_output(dip=0.0)
    cv = measure.current_vector(t, v, i, VDD, True, float(t[0]), CFG)
    assert cv["t"][0] == t[0]
    assert np.all(np.diff(cv["t"]) > 0)


def test_thin_stops_when_the_deviation_equals_the_tolerance():
    t = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 0.0])
    # ends only: the chord is 0, the deviation at the middle is exactly 1, the running-charge error 1 of 1
    tk, _, dev, qerr = measure.thin(t, y, 1.0, 10, 1.0)
    assert len(tk) == 2 and dev == 1.0 and qerr == 1.0
    tk, _, dev, qerr = measure.thin(t, y, 0.999, 10, 1.0)
    assert len(tk) == 3 and dev == 0.0 and qerr == 0.0
    tk, _, _, _ = measure.thin(t, y, 5.0, 10, 0.999)
    assert len(tk) == 3


@pytest.mark.parametrize("corners, exact", [(CFG["max_points"], True), (CFG["max_points"] + 1, False)])
def test_thin_of_a_polyline_at_and_just_past_max_points(corners, exact):
    # a polyline through `corners` points is met exactly by them; one corner more, and the 48 kept fall short
    t = np.linspace(0.0, corners - 1.0, 8 * (corners - 1) + 1)
    y = np.interp(t, np.arange(corners), np.random.default_rng(3).uniform(1.0, 2.0, corners))
    tk, _, dev, qerr = measure.thin(t, y, 0.0, CFG["max_points"], 0.0)
    assert len(tk) == CFG["max_points"]
    assert (dev == 0.0 and qerr == 0.0) is exact


def test_vector_that_cannot_meet_its_targets_stops_at_max_points():
    t, v, i = rising_output(dip=0.0)
    cv = measure.current_vector(t, v, i, VDD, True, 0.0, dict(CFG, tolerance_of_peak=0.0, area_tolerance=0.0))
    assert len(cv["t"]) == CFG["max_points"] and cv["thin_error_of_peak"] > 0


def test_thin_reports_the_running_charge_error_by_hand():
    # y = [0, 2, 0, 0] on t = 0..3, kept at (0, 1, 3) (the point budget): the chord from t = 1 to 3 goes 2 -> 0,
    # so it is 1 at t = 2 where y is 0: deviation 1. y - chord = [0, 0, -1, 0]; its running trapezoid integral is
    # [0, 0, -0.5, -1.0], largest 1.0 in size; the whole integral of y is 2: running-charge error 1.0 / 2
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 0.0, 0.0])
    tk, _, dev, qerr = measure.thin(t, y, 1.5, 3, 0.0)
    assert list(tk) == [0.0, 1.0, 3.0]
    assert dev == pytest.approx(1.0) and qerr == pytest.approx(1.0 / 2.0)


def test_thin_of_a_curve_without_area_is_an_error():
    with pytest.raises(ValueError):
        measure.thin(np.array([0.0, 1.0, 2.0]), np.array([1.0, 0.0, -1.0]), 0.1, 10, 0.01)


# --------------------------------------------------------------------------------------------------
# Pin charge: the whole edge until settled, not only the ramp
# --------------------------------------------------------------------------------------------------

def test_pin_charge_counts_what_flows_after_the_ramp_by_hand():
    # source current (out of the pin: negative) of -1 uA from 10 to 20 ps (the ramp) and -0.5 uA from 30 to 40 ps
    # (after the ramp): 10 fC + 5 fC = 15 fC into the pin; nothing flows in the last 10 % of the time after the ramp
    t = np.array([0.0, 10e-12, 10e-12 + 1e-18, 20e-12, 20e-12 + 1e-18, 30e-12, 30e-12 + 1e-18, 40e-12,
                  40e-12 + 1e-18, 200e-12])
    i = -np.array([0.0, 0.0, 1e-6, 1e-6, 0.0, 0.0, 0.5e-6, 0.5e-6, 0.0, 0.0])
    q, tail = measure.pin_charge(t, i, 10e-12, 20e-12, 0.1)
    assert q == pytest.approx(15e-18, rel=1e-6, abs=0)
    assert tail == 0.0


def test_pin_charge_tail_is_the_charge_of_the_last_part():
    # a constant 1 uA into the pin from 0 to 100 ps, ramp from 0 to 10 ps: 1e-6 A x 100e-12 s = 1e-16 C in all;
    # the last 10 % of the 90 ps after the ramp (91 to 100 ps) carries 1e-6 A x 9e-12 s = 9e-18 C
    t = np.linspace(0, 100e-12, 101)
    q, tail = measure.pin_charge(t, -1e-6 * np.ones_like(t), 0.0, 10e-12, 0.1)
    assert q == pytest.approx(1e-16, rel=1e-9, abs=0)
    assert tail == pytest.approx(9e-18, rel=1e-9, abs=0)


@pytest.mark.parametrize("start,end,frac", [(-1e-12, 10e-12, 0.1), (0.0, 100e-12, 0.1), (20e-12, 10e-12, 0.1),
                                            (0.0, 10e-12, 0.0), (0.0, 10e-12, 1.0)])
def test_pin_charge_window_outside_the_run_fails(start, end, frac):
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises((measure.SpiceError, ValueError)):
        measure.pin_charge(t, np.ones_like(t), start, end, frac)


def _settle_spec(at):
    """One point of a rising ramp from 20 to 120 ps; the capacitance point is [3, 0], which runs to its window's
    end at 400 ps; any other point stops."""
    return {"vdd_V": VDD, "out_edge": "rise", "in_edge": "rise", "pin": "A", "out": "Y", "tstart_s": 20e-12,
            "in_th_frac": 0.5, "in_far_frac": 0.8, "current": CFG, "pin_charge_tail_frac": 0.1, "settle_at": [3, 0],
            "settled_tolerance": 0.001,
            "points": [{"i": 0, "slew_s": 60e-12, "load_F": C, "tramp_s": 100e-12, "at": at,
                        "tstop_s": 400e-12}]}


@pytest.mark.parametrize("late_A,short", [(0.0, False), (3.5e-9, False), (3.7e-9, True)])
def test_pin_not_settled_at_the_capacitance_point_is_a_short_window(tmp_path, monkeypatch, late_A, short):
    """The pin draws 1 uA during the ramp (20 to 120 ps: 1e-16 C) and late_A from 120 ps to the run's end at 400 ps
    (late_A x 280 ps). The last 10 % of the 280 ps after the ramp carries late_A x 28 ps. By hand, against the
    bound of 0.1 % of the whole charge: 3.5 nA gives 9.8e-20 of 1.0098e-16 C (0.0971 %), inside; 3.7 nA gives
    1.036e-19 of 1.01036e-16 C (0.1025 %), past it (the charge also counts the ramp's point at 120 ps, which
    moves these by < 0.01 % of themselves)."""
    t, v, i = rising_output(dip=0.0)
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])
    i_in = -np.where((t > 20e-12) & (t < 120e-12), 1e-6, late_A)
    raw = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": i_in}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    meas = {"delay0": 80e-12, "trans0": 20e-12}
    out = measure.reduce_arc_table(_settle_spec([3, 0]), meas, tmp_path)
    if short:
        assert out["points"] == [] and [s["at"] for s in out["short"]] == [[3, 0]]
        assert "still drew" in out["short"][0]["why"]
        with pytest.raises(measure.WindowShort, match="still drew"):
            measure.complete(out)
    else:
        assert len(out["points"]) == 1 and out["short"] == []
        assert measure.complete(out) is out
    # at another grid point the pin's settling is not judged
    out = measure.reduce_arc_table(_settle_spec([2, 0]), meas, tmp_path)
    assert len(out["points"]) == 1 and out["short"] == []


@pytest.mark.parametrize("end_V, short", [(0.9991 * VDD, False), (0.9989 * VDD, True)])
def test_output_not_finished_by_the_window_end_is_a_short_point(tmp_path, monkeypatch, end_V, short):
    """end_moved_frac is 0.999: an output that has moved 99.91 % of its rise by the window's end is kept, one at
    99.89 % is listed as short (and the other points of the table are still reduced)."""
    t, v, i = rising_output(dip=0.0)
    v = v * end_V / v[-1]
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])
    raw_short = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": linear_pin(t, v_in)}
    raw_ok = dict(raw_short, **{"v(y)": rising_output(dip=0.0)[1]})
    monkeypatch.setattr(measure, "read_raw", lambda path: raw_short if path.name == "p1.raw" else raw_ok)
    spec = _settle_spec([0, 0])
    spec["points"].append(dict(spec["points"][0], i=1, at=[0, 1]))
    meas = {"delay0": 80e-12, "trans0": 20e-12, "delay1": 80e-12, "trans1": 20e-12}
    out = measure.reduce_arc_table(spec, meas, tmp_path)
    if short:
        assert [p["at"] for p in out["points"]] == [[0, 0]] and [s["at"] for s in out["short"]] == [[0, 1]]
        assert "point 1: output moved only 99.89" in out["short"][0]["why"]
    else:
        assert [p["at"] for p in out["points"]] == [[0, 0], [0, 1]] and out["short"] == []


def test_thin_splits_where_the_running_charge_error_swings_inside_a_segment():
    """y = [0, 3, 2, 6, 7, 6, 4, 1, 0] on t = 0..8 (whole integral 29), four points, running-charge bound 5 % (1.45).
    Ends only: the error is y itself; split at the largest deviation, t = 4. Kept (0, 4, 8): the chords are
    0 -> 7 and 7 -> 0, y - chord = [0, 1.25, -1.5, 0.75, 0, 0.75, 0.5, -0.75, 0], running error
    [0, .625, .5, .125, .5, .875, 1.5, 1.375, 1.0]: 1.5 > 1.45. Both segments' errors differ by 0.5 between their
    ends, but inside (4, 8) the error swings by 1.0 from its start value (inside (0, 4) by 0.625): split (4, 8) at
    its largest deviation, t = 5 (0.75, the first of two). Kept (0, 4, 5, 8): y - chord = [0, 1.25, -1.5, 0.75, 0,
    0, 0, -1, 0], running error [0, .625, .5, .125, .5, .5, .5, 0, -.5]: 0.625 of 29. Splitting (0, 4) instead
    (at t = 2) leaves 4.5 of 29."""
    t = np.arange(9.0)
    y = np.array([0.0, 3.0, 2.0, 6.0, 7.0, 6.0, 4.0, 1.0, 0.0])
    tk, yk, dev, qerr = measure.thin(t, y, 100.0, 4, 0.05)
    assert list(tk) == [0.0, 4.0, 5.0, 8.0]
    assert qerr == pytest.approx(0.625 / 29, rel=1e-12) and dev == pytest.approx(1.5, rel=1e-12)


# --------------------------------------------------------------------------------------------------
# Where a run ends: a stopped point after its ramp, the capacitance point at its window's end
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("end_s, ok", [(121e-12, True), (120e-12, False), (100e-12, False)])
def test_a_point_that_stopped_before_its_ramp_ended_is_an_error(tmp_path, monkeypatch, end_s, ok):
    """The ramp ends at 120 ps; a stopped point whose run ends there or before is refused, one just after is kept
    (the output has finished its edge by 121 ps in this synthetic run)."""
    t = np.linspace(0, end_s, 2001)
    v = VDD / (1 + np.exp(-(t - 60e-12) / 3e-12))
    v = v - v[0]
    i = C * np.gradient(v, t)
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])
    raw = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": linear_pin(t, v_in)}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    meas = {"delay0": 40e-12, "trans0": 10e-12}
    if ok:
        out = measure.reduce_arc_table(_settle_spec([2, 0]), meas, tmp_path)
        assert len(out["points"]) == 1 and out["points"][0]["q_in_C"] is None
    else:
        with pytest.raises(measure.SpiceError, match="before its ramp's end"):
            measure.reduce_arc_table(_settle_spec([2, 0]), meas, tmp_path)


@pytest.mark.parametrize("tstop_s, ok", [(400e-12, True), (400.001e-12, False), (399e-12, True)])
def test_the_capacitance_point_must_run_its_whole_window(tmp_path, monkeypatch, tstop_s, ok):
    """The run ends at 400 ps. The capacitance point's window ends at tstop_s: a run that ended 1 fs before it was
    stopped by a condition that was not its own, and is refused; the pin charge is taken there and nowhere else."""
    t, v, i = rising_output(dip=0.0)
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])
    i_in = -np.where((t > 20e-12) & (t < 120e-12), 1e-6, 0.0)
    raw = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": i_in}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    spec = _settle_spec([3, 0])
    spec["points"][0]["tstop_s"] = tstop_s
    meas = {"delay0": 80e-12, "trans0": 20e-12}
    if ok:
        out = measure.reduce_arc_table(spec, meas, tmp_path)
        assert out["points"][0]["q_in_C"] == pytest.approx(1e-16, rel=0.02)
    else:
        with pytest.raises(measure.SpiceError, match="before its window's end"):
            measure.reduce_arc_table(spec, meas, tmp_path)


def _thin_by_loop(t, y, tol, max_points, area_tol):
    """The thinning's split search written as a plain loop over the segments, to hold the vectorised one to."""
    n = len(t)
    total = abs(float(np.trapezoid(y, t)))
    keep = {0, n - 1}
    while True:
        ks = np.array(sorted(keep))
        d = y - np.interp(t, t[ks], y[ks])
        dev = np.abs(d)
        cum = np.concatenate([[0.0], np.cumsum((d[1:] + d[:-1]) / 2 * np.diff(t))])
        q_err = float(np.max(np.abs(cum)))
        if (q_err <= area_tol * total and dev.max() <= tol) or len(keep) >= max_points:
            return t[ks], y[ks], float(dev.max()), q_err / total
        best, split = -1.0, -1
        for lo, hi in zip(ks[:-1], ks[1:]):
            if hi - lo < 2:
                continue
            if q_err > area_tol * total:
                score = float(np.max(np.abs(cum[lo:hi + 1] - cum[lo])))
            else:
                score = float(dev[lo + 1:hi].max())
            if score > best:
                best, split = score, int(lo + 1 + np.argmax(dev[lo + 1:hi]))
        keep.add(split)


@pytest.mark.parametrize("seed", range(6))
def test_thin_splits_where_a_plain_loop_over_the_segments_would(seed):
    """Random walks with flat stretches (ties inside a segment) and single-sample steps, thinned charge first and
    by deviation alone: the same points, deviation and charge error, to the last bit."""
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate([[0.0], rng.uniform(0, 1e-9, 400)]))
    y = np.cumsum(rng.normal(size=t.size) * (rng.uniform(size=t.size) > 0.3)) + 3.0
    for tol, max_points, area_tol in ((0.02, 48, 0.002), (0.005, 30, 0.0), (0.2, 8, 0.05)):
        want = _thin_by_loop(t, y, tol, max_points, area_tol)
        got = measure.thin(t, y, tol, max_points, area_tol)
        np.testing.assert_array_equal(got[0], want[0])
        np.testing.assert_array_equal(got[1], want[1])
        assert got[2:] == want[2:]


def test_thin_of_short_curves_splits_where_a_plain_loop_would():
    """Curves of 5 to 9 samples, thinned to all but one of them, so that segments with a single inner sample come
    up for the split."""
    rng = np.random.default_rng(7)
    for _ in range(200):
        n = int(rng.integers(5, 10))
        t = np.cumsum(rng.uniform(0.5, 1.5, n)) - 0.5
        y = rng.normal(size=n) + 2.0
        for area_tol in (0.0, 0.5):
            want = _thin_by_loop(t, y, 0.0, n - 1, area_tol)
            got = measure.thin(t, y, 0.0, n - 1, area_tol)
            np.testing.assert_array_equal(got[0], want[0])
            assert got[2:] == want[2:]
