"""The convergence study's judgement on hand-made reduced runs (no ngspice)."""
from pathlib import Path
from types import SimpleNamespace

import pytest

from overtime import converge


def run(*points) -> dict:
    """A reduced run as measure.complete returns it, from (at, delay ps, transition ps) triples."""
    return {"points": [{"at": list(at), "delay_s": d * 1e-12, "trans_s": t * 1e-12} for at, d, t in points],
            "short": []}


def pair(delay_ps: float, trans_ps: float) -> tuple[dict, dict]:
    """Two runs of two points. The first point moves by the given amounts, the second by 0.01 ps in both."""
    base = run(((0, 0), 100.0, 50.0), ((6, 6), 900.0, 700.0))
    tight = run(((0, 0), 100.0 + delay_ps, 50.0 + trans_ps), ((6, 6), 900.01, 700.01))
    return base, tight


# largest move, either quantity, either order
@pytest.mark.parametrize("delay_ps,trans_ps,worst_ps", [(0.21, 0.05, 0.21), (0.05, 0.21, 0.21),
                                                        (-0.21, 0.05, 0.21), (0.05, -0.21, 0.21),
                                                        (0.19, 0.05, 0.19), (0.05, 0.19, 0.19)])
def test_worst_move_just_past_and_inside_the_limit(delay_ps, trans_ps, worst_ps):
    rows, worst = converge.compare("t", *pair(delay_ps, trans_ps))
    assert worst == pytest.approx(worst_ps, rel=1e-9)
    assert (worst < converge.LIMIT_PS) == (worst_ps < 0.2)
    assert len(rows) == 2


def test_worst_at_the_last_point():
    base = run(((0, 0), 100.0, 50.0), ((6, 6), 900.0, 700.0))
    tight = run(((0, 0), 100.01, 50.01), ((6, 6), 900.0, 700.21))
    assert converge.compare("t", base, tight)[1] == pytest.approx(0.21, rel=1e-9)


def test_rows_by_hand():
    rows, _ = converge.compare("tt_025C_1v80 inv_1 A_Y_negative_unate rise", *pair(0.21, 0.05))
    assert rows == ["| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (0, 0) | 100.000 | 0.210 | 50.000 | 0.050 |",
                    "| tt_025C_1v80 inv_1 A_Y_negative_unate rise | (6, 6) | 900.000 | 0.010 | 700.000 | 0.010 |"]


# runs that do not pair
def test_unequal_point_counts_are_refused():
    base, tight = pair(0.0, 0.0)
    tight["points"].pop()
    with pytest.raises(ValueError, match="2 and 1 points"):
        converge.compare("t", base, tight)
    with pytest.raises(ValueError, match="1 and 2 points"):
        converge.compare("t", tight, base)


def test_points_at_other_grid_places_are_refused():
    base, tight = pair(0.0, 0.0)
    tight["points"][1]["at"] = [6, 5]
    with pytest.raises(ValueError, match=r"points \[6, 6\] and \[6, 5\] compared"):
        converge.compare("t", base, tight)


def test_empty_runs_are_refused():
    with pytest.raises(ValueError, match="0 and 0 points"):
        converge.compare("t", run(), run())


# the study around compare, with the kit, the decks and ngspice replaced
def test_study_joins_the_tables_and_keeps_the_worst(monkeypatch):
    grid = SimpleNamespace(index_1=[0.01, 0.1], index_2=[0.005, 0.01])
    arc = SimpleNamespace(key="A_Y_negative_unate", rise=grid, fall=grid)
    cells = {f"{converge.kit.LIBRARY}__{n}": SimpleNamespace(arcs=[arc]) for n in ("inv_1", "inv_2")}
    monkeypatch.setattr(converge.kit, "load_cells", lambda names: (None, cells))
    monkeypatch.setattr(converge.kit, "side_states", lambda cell, arc: [{}])
    monkeypatch.setattr(converge, "write_models", lambda build, cl: build)
    monkeypatch.setattr(converge, "write_netlist", lambda build, corner, cell: build)
    monkeypatch.setattr(converge.ch, "TableTask", lambda *args, **kwargs: None)
    monkeypatch.setattr(converge.ch, "table_job", lambda task, hdr, cell, params, models, net, only: only)
    base = {"sim": {"steps_per_event": 240, "tmax_floor_ps": 0.05, "options": "method=gear reltol=1e-4"}}

    for moves in ((0.21, 0.05, 0.05, 0.19), (0.05, 0.19, 0.21, 0.05)):
        runs = []
        for move in moves:
            runs += pair(move, 0.0)
        monkeypatch.setattr(converge, "run_jobs", lambda jobs, build, workers: runs)
        table, worst = converge.study(["tt_025C_1v80"], list(cells), Path("."), 1, base)
        lines = table.splitlines()
        assert lines[:2] == ["| corner, cell, arc, output edge | point (slew, load index) | delay ps | moved ps "
                             "| transition ps | moved ps |", "|---|---|---|---|---|---|"]
        assert [line.split(" | ")[0] for line in lines[2::2]] == [
            f"| tt_025C_1v80 {n} A_Y_negative_unate {e}" for n in ("inv_1", "inv_2") for e in ("rise", "fall")]
        assert [line.split(" | ")[3] for line in lines[2::2]] == [f"{m:.3f}" for m in moves]
        assert worst == pytest.approx(0.21, rel=1e-9)
