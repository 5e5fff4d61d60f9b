"""Side-state screen (*overtime-ccs: method*, "Side states"): the screened points, the states kept within
keep_within_ps of the slowest, the table taking the slowest kept state per point, screen.csv, and refined axes of
some cells merged into an earlier axes file."""
import copy
import csv
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, liberty, refine
from tests.test_kit_cases import CORNER, INV, _runs

PS = 1e-12
O21AI = "sky130_fd_sc_hd__o21ai_4"


# --------------------------------------------------------------------------------------------------
# Screened points and kept states
# --------------------------------------------------------------------------------------------------

def _grid(n1: int, n2: int) -> kit.Table:
    return kit.Table(np.linspace(0.01, 1.5, n1), np.linspace(0.0005, 0.2, n2))


def test_screen_points_are_the_corners_and_the_lower_middle_centre():
    assert ch.screen_points(_grid(7, 7)) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]
    assert ch.screen_points(_grid(10, 4)) == [(0, 0), (0, 3), (9, 0), (9, 3), (4, 1)]
    assert ch.screen_points(_grid(2, 2)) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_a_state_just_inside_the_limit_is_kept_and_one_just_past_it_is_dropped():
    keep = 0.2 * PS
    slow = np.array([50.0, 80.0]) * PS
    got = ch.kept_states({"a": slow, "in": slow - 0.19 * PS, "at": slow - keep, "out": slow - 0.21 * PS}, keep)
    assert got == ["a", "in", "at"]


def test_a_state_slowest_at_one_screened_point_is_kept():
    got = ch.kept_states({"a": np.array([50.0, 40.0]) * PS, "b": np.array([45.0, 41.0]) * PS,
                          "c": np.array([44.0, 39.0]) * PS}, 0.2 * PS)
    assert got == ["a", "b"]


def test_kept_states_both_orders_and_a_tie():
    slow, fast = np.array([50.0, 60.0]) * PS, np.array([49.0, 59.0]) * PS
    assert ch.kept_states({"slow": slow, "fast": fast}, 0.2 * PS) == ["slow"]
    assert ch.kept_states({"fast": fast, "slow": slow}, 0.2 * PS) == ["slow"]
    assert ch.kept_states({"b": slow, "a": slow.copy()}, 0.2 * PS) == ["b", "a"]


@pytest.mark.parametrize("delays, match", [
    ({"a": [50e-12, np.nan], "b": [50e-12, 50e-12]}, "not finite"),
    ({"a": [50e-12, np.inf], "b": [50e-12, 50e-12]}, "not finite"),
    ({}, "no side state"),
    ({"a": [50e-12, 60e-12], "b": [50e-12]}, None),
    ({"a": [], "b": []}, "not screened at one set of points"),
])
def test_kept_states_refuses_missing_or_garbled_delays(delays, match):
    with pytest.raises(ValueError, match=match):
        ch.kept_states({k: np.array(v) for k, v in delays.items()}, 0.2 * PS)


# --------------------------------------------------------------------------------------------------
# The screen on a fake run_tables
# --------------------------------------------------------------------------------------------------

def _o21ai():
    """o21ai_4's A1 arc (one side state) and B1 arc (three) on the kit's 7 x 7 grids, with B1's fall loads cut to
    the last five so that the edges' grids differ."""
    hdr, cells = kit.load_cells([O21AI])
    c = cells[O21AI]
    a1 = next(a for a in c.arcs if a.related_pin == "A1")
    b1 = next(a for a in c.arcs if a.related_pin == "B1")
    b1 = replace(b1, fall=kit.Table(b1.fall.index_1, b1.fall.index_2[2:]))
    return hdr, cells, a1, b1, kit.side_states(c, a1), kit.side_states(c, b1)


def _delay(label: str, at) -> float:
    """The first state is the slowest everywhere. The second is 0.15 ps behind it at the centre of B1's 7 x 5 fall
    grid and 0.5 ps behind elsewhere, the third 0.3 ps behind everywhere."""
    base = (50.0 + 10.0 * at[0] + at[1]) * PS
    if label == "A1=0,A2=1":
        return base - (0.15 if tuple(at) == (3, 2) else 0.5) * PS
    if label == "A1=1,A2=1":
        return base - 0.3 * PS
    return base


def _fake_run(monkeypatch, drop: tuple = (), moved: str | None = None) -> list:
    """run_tables replaced: each task's screened points in deck order (a whole-grid task gets none); the states in
    `drop` give no result, the state `moved` is screened one load index off."""
    calls = []

    def run_tables(tasks, *args):
        calls.append(list(tasks))
        out = []
        for t in tasks:
            if t.state_label in drop:
                continue
            if t.only is None:
                out.append({"points": []})
                continue
            ats = [(i, j + (t.state_label == moved)) for i, j in sorted(t.only)]
            out.append({"points": [{"at": [i, j], "delay_s": _delay(t.state_label, (i, j))} for i, j in ats]})
        return out

    monkeypatch.setattr(ch, "run_tables", run_tables)
    return calls


def _screen(groups, hdr, cells):
    return ch.screen(groups, hdr, cells, corners.load_params(), None, {}, None)


def test_a_one_state_table_is_not_screened_and_a_two_state_table_is(monkeypatch):
    hdr, cells, a1, b1, one, three = _o21ai()
    calls = _fake_run(monkeypatch)
    a1_key, b1_key = (CORNER, O21AI, a1.key, "rise"), (CORNER, O21AI, b1.key, "fall")
    assert _screen({a1_key: (a1, one)}, hdr, cells) == ({a1_key: one}, [])
    assert calls == []
    kept, rows = _screen({a1_key: (a1, one), b1_key: (b1, three[:2])}, hdr, cells)
    assert [t.state_label for t in calls[0]] == ["A1=1,A2=0", "A1=0,A2=1"]
    assert kept == {a1_key: one, b1_key: three[:2]}
    assert len(rows) == 10


def test_screen_keeps_the_states_within_the_limit_and_records_each_point(monkeypatch):
    hdr, cells, a1, b1, one, three = _o21ai()
    calls = _fake_run(monkeypatch)
    key = (CORNER, O21AI, b1.key, "fall")
    kept, rows = _screen({key: (b1, three)}, hdr, cells)
    assert [kit.state_label(st) for st in three] == ["A1=1,A2=0", "A1=0,A2=1", "A1=1,A2=1"]
    assert kept == {key: three[:2]}
    assert [t.only for t in calls[0]] == [[(0, 0), (0, 4), (6, 0), (6, 4), (3, 2)]] * 3
    assert all((t.corner, t.cell, t.out_edge) == (CORNER, O21AI, "fall") for t in calls[0])
    g = b1.fall
    want = [ch.ScreenRow(CORNER, O21AI, b1.key, "fall", kit.state_label(st), at, float(g.index_1[at[0]]),
                         float(g.index_2[at[1]]), _delay(kit.state_label(st), at), n < 2)
            for n, st in enumerate(three) for at in [(0, 0), (0, 4), (3, 2), (6, 0), (6, 4)]]
    assert rows == want


@pytest.mark.parametrize("drop, moved, match", [
    (("A1=1,A2=1",), None, "no screen result for state A1=1,A2=1$"),
    (("A1=1,A2=0", "A1=0,A2=1", "A1=1,A2=1"), None, "no screen result for state A1=1,A2=0, A1=0,A2=1, A1=1,A2=1$"),
    ((), "A1=0,A2=1", "state A1=0,A2=1 was screened at"),
])
def test_screen_refuses_a_missing_state_or_states_screened_at_different_points(monkeypatch, drop, moved, match):
    hdr, cells, a1, b1, one, three = _o21ai()
    _fake_run(monkeypatch, drop, moved)
    with pytest.raises(ch.SpiceError, match=match):
        _screen({(CORNER, O21AI, b1.key, "rise"): (b1, three)}, hdr, cells)


def test_characterise_corners_runs_the_kept_states_on_the_whole_grid(monkeypatch, tmp_path):
    calls = _fake_run(monkeypatch)
    got = {}

    def assemble(tasks, *args):
        got["tasks"] = tasks
        return {}

    monkeypatch.setattr(ch, "assemble", assemble)
    out = ch.characterise_corners([CORNER], [O21AI], tmp_path, {CORNER: {O21AI: tmp_path / "o21ai_4.sp"}})
    assert len(calls) == 2 and all(t.only is not None for t in calls[0])
    assert [(t.arc.related_pin, t.out_edge, t.state_label) for t in got["tasks"]] == [
        ("A1", "rise", "A2=0,B1=1"), ("A1", "fall", "A2=0,B1=1"), ("A2", "rise", "A1=0,B1=1"),
        ("A2", "fall", "A1=0,B1=1"), ("B1", "rise", "A1=1,A2=0"), ("B1", "fall", "A1=1,A2=0")]
    assert calls[1] == got["tasks"] and all(t.only is None for t in calls[1])
    assert len(out[CORNER]["screen"]) == 2 * 3 * 5


# --------------------------------------------------------------------------------------------------
# The table takes the slowest kept state per point
# --------------------------------------------------------------------------------------------------

def _two_states(tmp_path):
    """inv_1's tables in two made-up side states: S=1 is 1 ps slower than S=0 below the diagonal, 1 ps faster above
    it and equal on it, with its own transition, C1 and current."""
    hdr, c, params, tasks, results = _runs(tmp_path, "inv_1_thresholds_differ.lib")
    zero = [replace(t, state={"S": 0}) for t in tasks]
    one = [replace(t, state={"S": 1}) for t in tasks]
    other = copy.deepcopy(results)
    for r in other:
        for p in r["points"]:
            i, j = p["at"]
            p["delay_s"] += np.sign(i - j) * PS
            p["trans_s"] = 3 * p["delay_s"]
            p["c1_F"] = 4e-15
            p["i_a"] = 2 * p["i_a"]
    return hdr, c, params, (zero, results), (one, other)


@pytest.mark.parametrize("one_first", [False, True])
def test_assemble_takes_the_slowest_state_per_point_and_the_first_of_a_tie(tmp_path, one_first):
    hdr, c, params, zero, one = _two_states(tmp_path)
    first, second = (one, zero) if one_first else (zero, one)
    out = ch.assemble(first[0] + second[0], first[1] + second[1], hdr, {INV: c}, [INV], 1.8, params["capacitance"])
    for k, edge in enumerate(("rise", "fall")):
        tb = out[INV]["arcs"][c.arcs[0].key][edge]
        assert tb["states"] == ["S=0", "S=1"]
        for n, p in enumerate(tb["points"]):
            i, j = p["at"]
            pick = one if i > j or (i == j and one_first) else zero
            src = pick[1][k]["points"][n]
            assert p["state"] == kit.state_label(pick[0][k].state)
            assert tb["delay_s"][i, j] == src["delay_s"]
            assert tb["trans_s"][i, j] == src["trans_s"] / hdr.slew_derate
            assert tb["c1_F"][i, j] == src["c1_F"]
            np.testing.assert_array_equal(p["i_a"], src["i_a"])
        assert {p["state"] for p in tb["points"]} == {"S=0", "S=1"}


# --------------------------------------------------------------------------------------------------
# screen.csv
# --------------------------------------------------------------------------------------------------

def test_write_screen_writes_one_row_per_state_and_point(tmp_path):
    rows = [ch.ScreenRow(CORNER, O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=0", (0, 6), 0.01, 0.224314,
                         5.1234567891e-11, True),
            ch.ScreenRow(CORNER, O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=1", (3, 3), 0.122474, 0.0105904,
                         4.2e-11, False)]
    path = liberty.write_screen(tmp_path / "sub" / "screen.csv", rows)
    assert path.read_text().splitlines()[0] == "cell,arc,edge,state,index_1,index_2,delay_s,kept"
    assert list(csv.reader(path.open())) == [liberty.SCREEN_COLUMNS,
                                             [O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=0", "0.01", "0.224314",
                                              "5.12345679e-11", "yes"],
                                             [O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=1", "0.122474",
                                              "0.0105904", "4.2e-11", "no"]]


# --------------------------------------------------------------------------------------------------
# Refined axes of some cells merged into an earlier file
# --------------------------------------------------------------------------------------------------

def _table(cell: str, edge: str, i1: list[float], i2: list[float]) -> str:
    return (f'[[table]]\ncell = "{cell}"\narc = "A_Y_negative_unate"\nedge = "{edge}"\n'
            f"index_1 = {i1}\nindex_2 = {i2}\n")


OLD = "\n".join(["# earlier run, line one", "# earlier run, line two", "",
                 _table("cell_a", "fall", [0.01, 0.5, 1.5], [0.001, 0.1]),
                 _table("cell_a", "rise", [0.01, 1.5], [0.001, 0.05, 0.1]),
                 _table("cell_b", "rise", [0.01, 1.5], [0.001, 0.1])])
NEW = "\n".join(["# this run, line one", "# this run, line two", "",
                 _table("cell_b", "fall", [0.01, 1.5], [0.001, 0.1]),
                 _table("cell_b", "rise", [0.01, 0.755, 1.5], [0.001, 0.0505, 0.1])])


def test_merge_axes_keeps_the_other_cells_tables_and_the_earlier_header(tmp_path):
    old = tmp_path / "axes.toml"
    old.write_text(OLD)
    text = refine.merge_axes(NEW, old, ["cell_b"])
    assert text.splitlines()[:6] == ["# this run, line one", "# this run, line two",
                                     "# The tables of cell_a are kept from an earlier run, whose header follows:",
                                     "# earlier run, line one", "# earlier run, line two", ""]
    tables = tomllib.loads(text)["table"]
    assert [(t["cell"], t["edge"], t["index_1"], t["index_2"]) for t in tables] == [
        ("cell_a", "fall", [0.01, 0.5, 1.5], [0.001, 0.1]), ("cell_a", "rise", [0.01, 1.5], [0.001, 0.05, 0.1]),
        ("cell_b", "fall", [0.01, 1.5], [0.001, 0.1]), ("cell_b", "rise", [0.01, 0.755, 1.5], [0.001, 0.0505, 0.1])]
    (tmp_path / "merged.toml").write_text(text)
    assert len(ch.load_axes(tmp_path / "merged.toml")) == 4


def test_merge_axes_without_other_cells_gives_the_new_text(tmp_path):
    assert refine.merge_axes(NEW, tmp_path / "none.toml", ["cell_b"]) == NEW
    old = tmp_path / "axes.toml"
    old.write_text("# earlier run\n\n" + _table("cell_b", "rise", [0.01, 1.5], [0.001, 0.1]))
    assert refine.merge_axes(NEW, old, ["cell_b"]) == NEW
