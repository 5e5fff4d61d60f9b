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
    assert cf["t_begin_s"] == pytest.approx(cr["t_begin_s"])
    np.testing.assert_allclose(cf["i"], -cr["i"])


def test_thin_keeps_ends_and_meets_tolerances():
    t = np.linspace(0, 1, 1001)
    y = np.sin(np.pi * t) ** 3
    tk, yk, dev = measure.thin(t, y, 0.01, 40, 0.002)
    assert tk[0] == 0 and tk[-1] == 1 and len(tk) <= 40
    assert dev <= 0.01
    assert abs(np.trapezoid(yk, tk) - np.trapezoid(y, t)) <= 0.002 * np.trapezoid(y, t)
    # the point budget caps the count even when the tolerance cannot be met
    tk2, _, dev2 = measure.thin(t, y, 1e-9, 5, 0.0)
    assert len(tk2) == 5 and dev2 > 1e-9


def test_input_ramp_not_as_asked_is_an_error(tmp_path, monkeypatch):
    """A point whose input ramp is not the one the deck asked for fails instead of yielding a table value."""
    t, v, i = rising_output(dip=0.0)
    v_in = np.interp(t, [0, 20e-12, 120e-12], [0, 0, VDD])          # crosses 0.9 V at 70 ps
    raw = {"time": t, "v(a)": v_in, "v(y)": v, "i(vout)": i, "i(vin)": np.zeros_like(t)}
    monkeypatch.setattr(measure, "read_raw", lambda path: raw)
    spec = {"vdd_V": VDD, "out_edge": "rise", "in_edge": "rise", "pin": "A", "out": "Y", "tstart_s": 20e-12,
            "in_th_frac": 0.5, "current": CFG,
            "points": [{"i": 0, "slew_s": 60e-12, "load_F": C, "tramp_s": 100e-12}]}
    meas = {"delay0": 80e-12, "trans0": 20e-12}
    out = measure.reduce_arc_table(spec, meas, tmp_path)
    assert out["points"][0]["reference_time_s"] == pytest.approx(70e-12)
    spec["points"][0]["tramp_s"] = 101e-12                            # the deck asked for another ramp
    with pytest.raises(measure.SpiceError, match="input crossed its threshold"):
        measure.reduce_arc_table(spec, meas, tmp_path)
