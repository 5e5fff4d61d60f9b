"""Each point of an arc deck ends at its own `stop when` condition, the pin-capacitance point at its window's end.

ngspice runs of inv_1 A, output rise (input fall) at tt_125C_1v80, on the kit's grid: the first point is 0.01 ns
into 0.5 fF, the slow one 1.5 ns into 0.5 fF, the capacitance point 0.122474 ns into 0.5 fF.
"""
import re

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, measure, netlist
from overtime.spice import SpiceError, _failed, run_job

INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_125C_1v80"
FAST, SLOW, CAP = (0, 0), (6, 0), (3, 0)


def _job(tmp_path, only, out_edge="rise"):
    hdr, cells = kit.load_cells([INV])
    c = cells[INV]
    params = corners.load_params()
    grid = c.arcs[0].rise if out_edge == "rise" else c.arcs[0].fall
    assert grid.index_1[SLOW[0]] == 1.5 and len(grid.index_1) == SLOW[0] + 1
    assert ch.capacitance_point(grid, hdr, params["capacitance"]) == CAP
    models = netlist.write_models(tmp_path, cells)
    net = netlist.write_netlist(tmp_path, CORNER, c)
    task = ch.TableTask(CORNER, INV, c.arcs[0], out_edge, kit.side_states(c, c.arcs[0])[0])
    return ch.table_job(task, hdr, c, params, models, net, only)


def _run(tmp_path, name, only):
    job = _job(tmp_path, only)
    return job, measure.complete(run_job(job, tmp_path / name, None), job.name)


def test_the_deck_stops_every_point_but_the_capacitance_point(tmp_path):
    job = _job(tmp_path, [FAST, CAP, SLOW])
    blocks = re.split(r"^\* point \d+:", job.deck, flags=re.M)[1:]
    assert [b.count("delete all") for b in blocks] == [1, 1, 1]
    stops = [re.findall(r"^stop when .*$", b, re.M) for b in blocks]
    fast, slow = job.spec["points"][0], job.spec["points"][2]
    assert stops[1] == []
    # rising output: after the ramp's end, at 99.95 % of 1.8 V
    assert stops[0] == [f"stop when time > {ch.deck_number(20e-12 + fast['tramp_s'])} when v(Y) > 1.7991"]
    assert stops[2] == [f"stop when time > {ch.deck_number(20e-12 + slow['tramp_s'])} when v(Y) > 1.7991"]
    fall = _job(tmp_path, [FAST], out_edge="fall")
    assert "when v(Y) < 0.0009\n" in fall.deck


def test_a_slow_point_after_a_fast_one_runs_past_its_ramp(tmp_path):
    """The fast point's condition (time past 0.03 ns, output up) would stop the slow point in the middle of its
    2.5 ns ramp if it were still in force; the reduction refuses a point that stopped before its ramp's end. Run
    alone, the slow point gives the same delay, slew and vector to the last digit."""
    job, both = _run(tmp_path, "both", [FAST, SLOW])
    out = (tmp_path / "both" / "ngspice.out").read_text()
    assert len(re.findall(r"condition met: stop", out)) == 2
    _, alone = _run(tmp_path, "alone", [SLOW])
    a, b = both["points"][1], alone["points"][0]
    assert a["at"] == b["at"] == list(SLOW)
    assert a["delay_s"] == b["delay_s"] and a["trans_s"] == b["trans_s"]
    np.testing.assert_array_equal(a["i_a"], b["i_a"])
    assert job.spec["points"][1]["tramp_s"] > 2.4e-9


def test_the_capacitance_point_after_a_fast_one_takes_its_whole_window(tmp_path):
    """After a stopped point, the capacitance point still runs to its window's end (the reduction refuses it
    otherwise) and its pin charge is the one it gives alone."""
    _, both = _run(tmp_path, "both", [FAST, CAP])
    _, alone = _run(tmp_path, "alone", [CAP])
    q = both["points"][1]["q_in_C"]
    assert both["points"][0]["q_in_C"] is None
    assert q == alone["points"][0]["q_in_C"] and abs(q) > 0


@pytest.mark.parametrize("stop_moved_frac", [0.999, 1.0])
def test_a_stop_level_outside_the_vector_s_end_and_the_swing_is_an_error(tmp_path, stop_moved_frac):
    hdr, cells = kit.load_cells([INV])
    c = cells[INV]
    params = corners.load_params()
    params["sim"]["stop_moved_frac"] = stop_moved_frac
    task = ch.TableTask(CORNER, INV, c.arcs[0], "rise", {})
    with pytest.raises(SpiceError, match="stop_moved_frac"):
        ch.table_job(task, hdr, c, params, tmp_path / "tt.spice", tmp_path / "inv.sp")


STOPPED = "1 : condition met: stop  when time > 3.66667e-11 when v(y) < 0.0009\ndoAnalyses: pause requested\n"


def test_a_pause_is_a_failure_unless_a_stop_condition_was_met():
    assert _failed(STOPPED, "", 0) is None
    assert _failed(STOPPED + STOPPED, "", 0) is None
    assert "2 pauses" in _failed(STOPPED + "doAnalyses: pause requested\n", "", 0)
    assert "1 pauses" in _failed("doAnalyses: pause requested\n", "", 0)
    # other doAnalyses messages stay failures
    assert _failed(STOPPED + "doAnalyses: TRAN:  Timestep too small\n", "", 0) is not None


def test_a_stop_at_99_95_percent_would_cut_the_capacitance_point_s_pin_charge_short(tmp_path):
    """Why the capacitance point keeps its whole window: clkbuf_8 A, output fall (input fall) at tt_025C_1v80.
    The same point with the stop of the other points, read back with the runner's plain vector reduction,
    has drawn clearly less than the settled charge (more than the settle test's 0.1 %), and the settled charge is
    the one the table's reduction takes."""
    from overtime.spice import Job

    cell = "sky130_fd_sc_hd__clkbuf_8"
    hdr, cells = kit.load_cells([cell])
    c = cells[cell]
    params = corners.load_params()
    grid = c.arcs[0].fall
    at = ch.capacitance_point(grid, hdr, params["capacitance"])
    # the window of the first retry, where this point settles
    task = ch.TableTask("tt_025C_1v80", cell, c.arcs[0], "fall", {}, window_scale=params["sim"]["window_retry_factor"])
    job = ch.table_job(task, hdr, c, params, netlist.write_models(tmp_path, cells),
                       netlist.write_netlist(tmp_path, "tt_025C_1v80", c), [at])
    (point,) = measure.complete(run_job(job, tmp_path / "whole", None), job.name)["points"]

    (spec,) = job.spec["points"]
    t_end = 20e-12 + spec["tramp_s"]
    stop = f"stop when time > {ch.deck_number(t_end)} when v(X) < {ch.deck_number(0.0005 * 1.8)}"
    deck = job.deck.replace("* the pin-capacitance point runs its whole window", stop)
    assert deck != job.deck
    raw = Job("stopped", deck, "overtime.spice:reduce_vectors", {"vectors": {"p0.raw": ["time", "i(vin)"]}},
              ["p0.raw"])
    res = run_job(raw, tmp_path / "stopped", None)["files"]["p0.raw"]
    q_stopped, _ = measure.pin_charge(res["time"], res["i(vin)"], 20e-12, t_end, 0.1)
    shortfall = 1 - q_stopped / point["q_in_C"]
    assert res["time"][-1] < spec["tstop_s"] / 2
    assert shortfall > params["capacitance"]["settled_tolerance"]
    print(f"clkbuf_8 A fall pin charge: {q_stopped:.4g} C at the stop, {point['q_in_C']:.4g} C settled "
          f"({shortfall:.2%} short)")
