"""Direct ngspice runs at unseen points: the pi-net deck against the table deck, the slowest side state, and the
inputs that must fail."""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import pytest

from overtime import characterise as ch
from overtime import corners, direct, kit, measure, spice
from overtime.netlist import write_models, write_netlist
from overtime.spice import Job, SpiceError
from overtime.unseen import Point, state_label

CORNER = "tt_025C_1v80"
XNOR = "sky130_fd_sc_hd__xnor2_1"
XNOR_ARC = "A_Y_negative_unate"
A21OI = "sky130_fd_sc_hd__a21oi_1"
A21OI_ARC = "B1_Y_negative_unate"


def middle(grid: kit.Table) -> tuple[int, int]:
    return len(grid.index_1) // 2, len(grid.index_2) // 2


def collapsed(arc: kit.Arc, edge: str, state: str, hdr: kit.Header) -> Point:
    """A point at the middle grid slew and load of a table, with the pi net collapsed onto the driver pin (c1 = 0,
    rpi = 1 milliohm)."""
    grid = getattr(arc, edge)
    at = middle(grid)
    assert hdr.time_s == 1e-9 and hdr.cap_f == 1e-12
    return Point(CORNER, XNOR, arc.key, edge, state, 0, float(grid.index_1[at[0]]), float(grid.index_2[at[1]]), 1e-3,
                 0.0)


@pytest.fixture(scope="module")
def xnor(tmp_path_factory):
    build = tmp_path_factory.mktemp("direct")
    hdr, cells = ch.load_cells([XNOR])
    cell = cells[XNOR]
    arc = direct.find_arc(cell, XNOR_ARC)
    (state,) = kit.side_states(cell, arc)
    params = corners.load_params()
    models = write_models(build, cells)
    net = write_netlist(build, CORNER, cell)
    return {"build": build, "hdr": hdr, "cells": cells, "cell": cell, "arc": arc, "state": state, "params": params,
            "models": models, "net": net}


@pytest.fixture(scope="module")
def second_simulation(xnor):
    """Both output edges at one grid point: the table deck with that point only, and the unseen deck collapsed onto
    it, each through the runner's pool."""
    x = xnor
    tasks = [ch.TableTask(CORNER, XNOR, x["arc"], e, x["state"]) for e in ("rise", "fall")]
    jobs = [ch.table_job(t, x["hdr"], x["cell"], x["params"], x["models"], x["net"],
                         [middle(getattr(x["arc"], t.out_edge))]) for t in tasks]
    tables = {t.out_edge: measure.complete(r, t.name)["points"][0]
              for t, r in zip(tasks, spice.run_jobs(jobs, x["build"], workers=2, progress=False))}
    points = [collapsed(x["arc"], e, state_label(x["state"]), x["hdr"]) for e in ("rise", "fall")]
    runs = direct.run_direct(points, x["hdr"], x["cells"], x["params"], x["models"], {(CORNER, XNOR): x["net"]},
                             x["build"], workers=2)
    return {"table": tables, "direct": {p.edge: runs[p.id] for p in points}, "slew_derate": x["hdr"].slew_derate}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_collapsed_pi_net_at_a_grid_point_gives_the_table_delay(second_simulation, edge):
    table, run = second_simulation["table"][edge], second_simulation["direct"][edge]
    other = second_simulation["table"]["fall" if edge == "rise" else "rise"]
    slew = table["trans_s"] / second_simulation["slew_derate"]
    print(f"\noutput {edge}: table {table['delay_s'] * 1e12:.4f} ps, direct {run['delay_s'] * 1e12:.4f} ps; "
          f"slew table {slew * 1e12:.4f} ps, direct {run['slew_s'] * 1e12:.4f} ps")
    assert abs(run["delay_s"] - table["delay_s"]) <= 0.1e-12
    assert abs(run["slew_s"] - slew) <= 0.1e-12

    # the other edge is far off, so the match is not a swapped edge
    assert abs(other["delay_s"] - table["delay_s"]) > 1e-12


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_unseen_deck_times_a_point_as_the_table_deck_does(xnor, edge):
    """A pi net whose c2 + c1 is a grid load gets the table deck's ramp, stop line and transient, line for line."""
    x = xnor
    task = ch.TableTask(CORNER, XNOR, x["arc"], edge, x["state"])
    table = ch.table_job(task, x["hdr"], x["cell"], x["params"], x["models"], x["net"],
                         [middle(getattr(x["arc"], edge))]).deck
    grid = collapsed(x["arc"], edge, state_label(x["state"]), x["hdr"])
    point = replace(grid, c2_pF=0.25 * grid.c2_pF, rpi_ohm=500.0, c1_pF=0.75 * grid.c2_pF)
    (job,) = direct.direct_jobs([point], x["hdr"], x["cells"], x["params"], x["models"], {(CORNER, XNOR): x["net"]})
    for pattern in (r"^alter @vin\[pwl\].*$", r"^stop when .*$", r"^tran .*$", r"^Vin .*$", r"^\.option .*$",
                    r"^\.temp .*$", r"^\.param .*$", r"^V[A-Z]\w* \w+ 0 .*$", r"^XDUT .*$"):
        assert re.findall(pattern, job.deck, re.M) == re.findall(pattern, table, re.M), pattern
    c2, c1 = f"{point.c2_pF * 1e-12:.6g}", f"{point.c1_pF * 1e-12:.6g}"
    assert f"C2 Y 0 {c2}\nRpi Y Y_far 500\nC1 Y_far 0 {c1}\n" in job.deck
    assert f"alter c2 {c2}\nalter rpi 500\nalter c1 {c1}\n" in job.deck


def test_every_side_state_of_an_arc_without_when_is_run_and_the_slowest_is_the_reference(tmp_path):
    """a21oi_1 B1 (no `when`) has three sensitising states; the output rise pulls up through one or both of the
    A1 and A2 devices, so the states differ, and every point is run in all three."""
    hdr, cells = kit.load_cells([A21OI])
    cell = cells[A21OI]
    arc = direct.find_arc(cell, A21OI_ARC)
    assert arc.when is None
    states = kit.side_states(cell, arc)
    labels = [state_label(s) for s in states]
    assert len(labels) == 3
    params = corners.load_params()
    models = write_models(tmp_path, cells)
    nets = {(CORNER, A21OI): write_netlist(tmp_path, CORNER, cell)}
    points = [Point(CORNER, A21OI, arc.key, "rise", labels[0], 0, 0.0731, 0.004, 300.0, 0.006),
              Point(CORNER, A21OI, arc.key, "rise", labels[1], 0, 0.411, 0.012, 900.0, 0.01)]
    jobs = direct.direct_jobs(points, hdr, cells, params, models, nets)
    assert sorted(j.spec["state"] for j in jobs) == sorted(labels)
    for job, state in zip(jobs, states):
        for pin, value in state.items():
            assert f"V{pin} {pin} 0 {'1.8' if value else '0'}\n" in job.deck
        assert [p["id"] for p in job.spec["points"]] == [p.id for p in points]

    out = direct.run_direct(points, hdr, cells, params, models, nets, tmp_path, workers=2)
    for p in points:
        r = out[p.id]
        delays = {k: v["delay_s"] for k, v in r["states"].items()}
        print(f"\n{p.id}: " + ", ".join(f"{k} {d * 1e12:.3f} ps" for k, d in delays.items()) + f"; {r['state']}")
        assert set(delays) == set(labels)
        assert max(delays.values()) - min(delays.values()) > 1e-12
        assert r["delay_s"] == max(delays.values()) and r["state"] == max(delays, key=delays.get)
        assert r["slew_s"] == r["states"][r["state"]]["slew_s"]


# --------------------------------------------------------------------------------------------------
# The slowest state
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("first,second,pick", [(2e-10, 3e-10, "B=1"), (3e-10, 2e-10, "B=0"),
                                               (2e-10, 2e-10, "B=0")])
def test_the_slowest_state_is_the_one_with_the_largest_delay(first, second, pick):
    states = {"B=0": {"delay_s": first, "slew_s": 1e-10}, "B=1": {"delay_s": second, "slew_s": 1e-10}}
    assert direct.slowest(states) == pick


@pytest.mark.parametrize("bad", [{"delay_s": float("nan"), "slew_s": 1e-10}, {"slew_s": 1e-10}])
def test_a_nan_or_missing_delay_is_no_state_to_pick(bad):
    for states in ({"B=0": {"delay_s": 2e-10, "slew_s": 1e-10}, "B=1": bad},
                   {"B=1": bad, "B=0": {"delay_s": 2e-10, "slew_s": 1e-10}}):
        with pytest.raises(SpiceError):
            direct.slowest(states)
    with pytest.raises(SpiceError):
        direct.slowest({})


# --------------------------------------------------------------------------------------------------
# Results that must fail
# --------------------------------------------------------------------------------------------------

def _point(index: int = 0, state: str = "B=0") -> Point:
    return Point(CORNER, XNOR, XNOR_ARC, "rise", state, index, 0.3, 0.01, 500.0, 0.005)


def _job(state: str, points: list[Point], t_in: float = 100e-12) -> Job:
    spec = {"vectors": {}, "group": [CORNER, XNOR, XNOR_ARC, "rise"], "state": state,
            "points": [{"i": i, "id": p.id, "tramp_s": 0.5e-9, "t_in_threshold_s": t_in}
                       for i, p in enumerate(points)]}
    return Job(f"{state}/unseen", "", "overtime.spice:reduce_vectors", spec)


def _result(n: int, t_in: float = 100e-12, **override) -> dict:
    meas = {}
    for i in range(n):
        meas.update({f"tin{i}": t_in, f"delay{i}": (i + 1) * 1e-10, f"trans{i}": 2e-10})
    meas.update(override)
    return {"files": {}, "measures": {k: v for k, v in meas.items() if v is not None}}


def test_a_complete_result_is_reduced_with_slew_derated():
    points = [_point(0), _point(1)]
    out = direct.reduce_direct(points, [_job("B=0", points)], [_result(2)], slew_derate=0.5)
    assert out[points[1].id] == {"delay_s": 2e-10, "slew_s": 4e-10, "state": "B=0",
                                 "states": {"B=0": {"delay_s": 2e-10, "slew_s": 4e-10}}}


@pytest.mark.parametrize("missing", ["tin1", "delay1", "trans1"])
def test_a_missing_measure_fails(missing):
    points = [_point(0), _point(1)]
    with pytest.raises(SpiceError, match=missing):
        direct.reduce_direct(points, [_job("B=0", points)], [_result(2, **{missing: None})], 1.0)
    with pytest.raises(SpiceError, match=missing):
        direct.reduce_direct(points, [_job("B=0", points)], [_result(2, **{missing: float("nan")})], 1.0)


@pytest.mark.parametrize("offset,fails", [(0.009e-12, False), (0.011e-12, True), (-0.011e-12, True)])
def test_an_input_crossing_off_the_intended_ramp_fails(offset, fails):
    points = [_point(0)]
    jobs, results = [_job("B=0", points)], [_result(1, t_in=100e-12 + offset)]
    if fails:
        with pytest.raises(SpiceError, match="input crossed"):
            direct.reduce_direct(points, jobs, results, 1.0)
    else:
        direct.reduce_direct(points, jobs, results, 1.0)


def test_a_point_that_one_state_did_not_give_fails():
    points = [_point(0), _point(1)]
    jobs = [_job("B=0", points), _job("B=1", points[:1])]
    with pytest.raises(SpiceError, match="side states"):
        direct.reduce_direct(points, jobs, [_result(2), _result(1)], 1.0)
    with pytest.raises(SpiceError):
        direct.reduce_direct(points, jobs, [_result(2)], 1.0)


# --------------------------------------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------------------------------------

def _jobs(x, points, net):
    return direct.direct_jobs(points, x["hdr"], x["cells"], x["params"], x["models"], {(CORNER, XNOR): net})


def test_an_absent_netlist_fails(xnor, tmp_path):
    with pytest.raises(SpiceError, match="netlist missing"):
        _jobs(xnor, [_point()], tmp_path / "none.sp")
    with pytest.raises(SpiceError, match="no netlist"):
        direct.direct_jobs([_point()], xnor["hdr"], xnor["cells"], xnor["params"], xnor["models"], {})


@pytest.mark.parametrize("garble", ["ports", "ends", "name"])
def test_a_garbled_netlist_fails_before_its_run(xnor, tmp_path, garble):
    text = Path(xnor["net"]).read_text()
    text = {"ports": lambda t: t.replace(" A B VGND", " B A VGND", 1),
            "ends": lambda t: re.sub(r"^\.ends.*$", "", t, flags=re.M),
            "name": lambda t: t.replace(XNOR, XNOR + "x", 1)}[garble](text)
    net = tmp_path / "garbled.sp"
    net.write_text(text)
    with pytest.raises(SpiceError):
        _jobs(xnor, [_point()], net)


def test_a_garbled_device_in_the_netlist_fails_its_run(xnor, tmp_path):
    net = tmp_path / "garbled.sp"
    net.write_text(Path(xnor["net"]).read_text().replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_garbled ",
                                                            1))
    assert "nfet_garbled" in net.read_text()
    with pytest.raises(SpiceError, match="runs failed"):
        direct.run_direct([_point()], xnor["hdr"], xnor["cells"], xnor["params"], xnor["models"],
                          {(CORNER, XNOR): net}, tmp_path, workers=1)


def test_a_point_in_a_state_that_does_not_sensitise_its_arc_fails(xnor):
    with pytest.raises(SpiceError, match="does not sensitise"):
        _jobs(xnor, [_point(state="B=1")], xnor["net"])


def test_a_point_given_twice_or_of_an_unknown_arc_fails(xnor):
    with pytest.raises(SpiceError, match="twice"):
        _jobs(xnor, [_point(0), _point(0)], xnor["net"])
    with pytest.raises(SpiceError, match="no arc"):
        _jobs(xnor, [Point(CORNER, XNOR, "A_Y_non_unate", "rise", "B=0", 0, 0.3, 0.01, 500.0, 0.005)],
              xnor["net"])


@pytest.mark.parametrize("field,value", [("slew_ns", 0.0), ("c2_pF", 0.0), ("c1_pF", -1e-6), ("rpi_ohm", 0.0)])
def test_a_point_that_is_no_driver_and_pi_net_fails(xnor, field, value):
    with pytest.raises(SpiceError, match="is not a driver and pi net"):
        _jobs(xnor, [replace(_point(), **{field: value})], xnor["net"])
    # c1 of exactly 0 is the collapsed net of the second simulation, and stands
    assert _jobs(xnor, [replace(_point(), c1_pF=0.0)], xnor["net"])


# --------------------------------------------------------------------------------------------------
# A run that fails is run again with smaller steps
# --------------------------------------------------------------------------------------------------

def _tran_steps(deck: str) -> list[float]:
    return [float(m.group(1)) for m in re.finditer(r"^tran (\S+) \S+ 0 \S+$", deck, re.M)]


def test_a_step_scale_scales_every_point_s_largest_step_only(xnor):
    points = [_point(0), _point(1, "B=0")]
    points[1] = replace(points[1], slew_ns=1.2)
    (plain,) = _jobs(xnor, points, xnor["net"])
    (finer,) = direct.direct_jobs(points, xnor["hdr"], xnor["cells"], xnor["params"], xnor["models"],
                                  {(CORNER, XNOR): xnor["net"]}, 0.9)
    assert len(_tran_steps(plain.deck)) == 2
    assert _tran_steps(finer.deck) == pytest.approx([0.9 * s for s in _tran_steps(plain.deck)], rel=1e-5)
    assert [line for line in plain.deck.splitlines() if not line.startswith("tran")] == \
        [line for line in finer.deck.splitlines() if not line.startswith("tran")]


def _fake_runs(monkeypatch, fails: int):
    """run_jobs replaced: the first `fails` calls fail every job with a window error, later calls give complete
    results at the jobs' own input crossings."""
    calls = []

    def run_jobs(jobs, build, workers=None, tolerate=()):
        calls.append(jobs)
        if len(calls) <= fails:
            assert "WindowShort" in tolerate
            return [{"_error": "WindowShort: measure out of interval", "_error_type": "WindowShort"} for _ in jobs]
        return [{"files": {}, "measures": {k: v for p in j.spec["points"] for k, v in
                                           ((f"tin{p['i']}", p["t_in_threshold_s"]), (f"delay{p['i']}", 1e-10),
                                            (f"trans{p['i']}", 2e-10))}} for j in jobs]

    monkeypatch.setattr(direct, "run_jobs", run_jobs)
    return calls


@pytest.mark.parametrize("fails", [1, 2])
def test_a_failed_run_is_run_again_with_a_smaller_step(xnor, monkeypatch, fails):
    calls = _fake_runs(monkeypatch, fails)
    points = [_point(0)]
    out = direct.run_direct(points, xnor["hdr"], xnor["cells"], xnor["params"], xnor["models"],
                            {(CORNER, XNOR): xnor["net"]}, xnor["build"])
    assert out[points[0].id]["delay_s"] == 1e-10
    first, last = _tran_steps(calls[0][0].deck)[0], _tran_steps(calls[-1][0].deck)[0]
    assert len(calls) == fails + 1 and last == pytest.approx(first * direct.STEP_RETRY_SCALE ** fails, rel=1e-5)


def test_a_run_that_fails_every_try_is_an_error(xnor, monkeypatch):
    calls = _fake_runs(monkeypatch, direct.STEP_RETRIES + 1)
    with pytest.raises(SpiceError, match="1 of 1 runs failed after 2 tries"):
        direct.run_direct([_point(0)], xnor["hdr"], xnor["cells"], xnor["params"], xnor["models"],
                          {(CORNER, XNOR): xnor["net"]}, xnor["build"])
    assert len(calls) == direct.STEP_RETRIES + 1
