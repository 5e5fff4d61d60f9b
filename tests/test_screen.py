"""Side-state screen (*overtime-ccs: method*, "Side states"): the screened points, the states kept by delay or
transition within keep_within_ps of the largest, the tables taking the largest delay and the largest transition of
the kept states per point, points.csv and screen.csv, and refined axes of some cells merged into an earlier axes
file."""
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


def _far(values: dict[str, np.ndarray], lead: str) -> dict[str, np.ndarray]:
    """Every state but `lead` 5 ps below it, so that the other quantity keeps none of them."""
    return {k: values[lead] - (0.0 if k == lead else 5.0) * PS for k in values}


@pytest.mark.parametrize("by", ["delay", "transition"])
def test_a_state_just_inside_the_limit_is_kept_and_one_just_past_it_is_dropped(by):
    keep = 0.2 * PS
    slow = np.array([50.0, 80.0]) * PS
    near = {"a": slow, "in": slow - 0.19 * PS, "at": slow - keep, "out": slow - 0.21 * PS}
    delays, trans = (near, _far(near, "a")) if by == "delay" else (_far(near, "a"), near)
    assert ch.kept_states(delays, trans, keep) == ["a", "in", "at"]


@pytest.mark.parametrize("by", ["delay", "transition"])
def test_a_state_slowest_at_one_screened_point_is_kept(by):
    values = {"a": np.array([50.0, 40.0]) * PS, "b": np.array([45.0, 41.0]) * PS, "c": np.array([44.0, 39.0]) * PS}
    other = {k: np.array([30.0, 30.0]) * PS - (0.0 if k == "a" else 5.0) * PS for k in values}
    delays, trans = (values, other) if by == "delay" else (other, values)
    assert ch.kept_states(delays, trans, 0.2 * PS) == ["a", "b"]


def test_a_state_is_kept_by_its_transition_where_its_delay_would_drop_it():
    # b is 1 ps behind a in delay at both points, and 0.19, 0.2 or 0.21 ps behind it in transition at the second
    delays = {"a": np.array([50.0, 60.0]) * PS, "b": np.array([49.0, 59.0]) * PS}
    for behind, kept in ((0.19, ["a", "b"]), (0.2, ["a", "b"]), (0.21, ["a"])):
        trans = {"a": np.array([30.0, 40.0]) * PS, "b": np.array([20.0 * PS, 40.0 * PS - behind * PS])}
        assert ch.kept_states(delays, trans, 0.2 * PS) == kept, behind


@pytest.mark.parametrize("by", ["delay", "transition"])
def test_kept_states_both_orders_and_a_tie(by):
    slow, fast = np.array([50.0, 60.0]) * PS, np.array([49.0, 59.0]) * PS
    # the other quantity: the slow state leads it by 5 ps, so that it keeps the fast one in neither order
    other = {"slow": np.array([10.0, 10.0]) * PS, "fast": np.array([5.0, 5.0]) * PS}

    def kept(values: dict[str, np.ndarray]) -> list[str]:
        both = (values, {k: other[k] for k in values})
        return ch.kept_states(*(both if by == "delay" else both[::-1]), 0.2 * PS)

    assert kept({"slow": slow, "fast": fast}) == ["slow"]
    assert kept({"fast": fast, "slow": slow}) == ["slow"]
    tie = {"b": slow, "a": slow.copy()}
    assert ch.kept_states(tie, tie, 0.2 * PS) == ["b", "a"]


def test_transitions_are_matched_to_delays_by_state_not_by_order():
    delays = {"a": np.array([50.0]) * PS, "b": np.array([40.0]) * PS}
    trans = {"b": np.array([30.0]) * PS, "a": np.array([20.0]) * PS}
    assert ch.kept_states(delays, trans, 0.2 * PS) == ["a", "b"]
    assert ch.kept_states(delays, {"b": trans["a"], "a": trans["b"]}, 0.2 * PS) == ["a"]


GOOD = {"a": [50e-12, 60e-12], "b": [50e-12, 50e-12]}


@pytest.mark.parametrize("delays, trans, match", [
    ({"a": [50e-12, np.nan], "b": [50e-12, 50e-12]}, GOOD, "delay is not finite"),
    ({"a": [50e-12, np.inf], "b": [50e-12, 50e-12]}, GOOD, "delay is not finite"),
    (GOOD, {"a": [50e-12, np.nan], "b": [50e-12, 50e-12]}, "transition is not finite"),
    (GOOD, {"a": [50e-12, 60e-12], "b": [-np.inf, 50e-12]}, "transition is not finite"),
    (GOOD, {"a": [50e-12, 60e-12]}, "transitions of states"),
    (GOOD, {**GOOD, "c": [50e-12, 50e-12]}, "transitions of states"),
    (GOOD, {"a": [50e-12], "b": [50e-12]}, "different points"),
    ({}, {}, "no side state"),
    ({"a": [50e-12, 60e-12], "b": [50e-12]}, GOOD, None),
    (GOOD, {"a": [50e-12, 60e-12], "b": [50e-12]}, None),
    ({"a": [], "b": []}, {"a": [], "b": []}, "not screened at one set of points"),
])
def test_kept_states_refuses_missing_or_garbled_values(delays, trans, match):
    with pytest.raises(ValueError, match=match):
        ch.kept_states({k: np.array(v) for k, v in delays.items()}, {k: np.array(v) for k, v in trans.items()},
                       0.2 * PS)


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


def _transition(label: str, at, behind: float = 1.0) -> float:
    """The written transition: the first state's is the largest everywhere, the others 1 ps behind it, but the
    third only `behind` ps behind it at slew index 6 and load index 0."""
    base = (20.0 + 5.0 * at[0] + at[1]) * PS
    if label == "A1=1,A2=1" and tuple(at) == (6, 0):
        return base - behind * PS
    return base if label == "A1=1,A2=0" else base - 1.0 * PS


def _fake_run(monkeypatch, drop: tuple = (), moved: str | None = None, derate: float = 1.0, behind: float = 1.0,
              bad: dict | None = None) -> list:
    """run_tables replaced: each task's screened points in deck order (a whole-grid task gets none); the states in
    `drop` give no result, the state `moved` is screened one load index off, and the measured transition is the
    written one times the slew derate. bad: {state: value} puts that trans_s (None: no trans_s) on a state's
    points."""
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
            pts = [{"at": [i, j], "delay_s": _delay(t.state_label, (i, j)),
                    "trans_s": _transition(t.state_label, (i, j), behind) * derate} for i, j in ats]
            if bad and t.state_label in bad:
                for p in pts:
                    if bad[t.state_label] is None:
                        del p["trans_s"]
                    else:
                        p["trans_s"] = bad[t.state_label]
            out.append({"points": pts})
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
                         float(g.index_2[at[1]]), _delay(kit.state_label(st), at),
                         _transition(kit.state_label(st), at), n < 2)
            for n, st in enumerate(three) for at in [(0, 0), (0, 4), (3, 2), (6, 0), (6, 4)]]
    assert rows == want


@pytest.mark.parametrize("behind, kept", [(0.19, True), (0.2, True), (0.21, False)])
def test_screen_keeps_a_state_by_its_transition_alone(monkeypatch, behind, kept):
    """The third state is 0.3 ps behind in delay at every screened point, so only its transition can keep it. The
    derate of 0.5 makes the written transition twice the measured one."""
    hdr, cells, a1, b1, one, three = _o21ai()
    hdr = replace(hdr, slew_derate=0.5)
    _fake_run(monkeypatch, derate=0.5, behind=behind)
    key = (CORNER, O21AI, b1.key, "fall")
    got, rows = _screen({key: (b1, three)}, hdr, cells)
    assert got == {key: three if kept else three[:2]}
    third = [r for r in rows if r.state == "A1=1,A2=1"]
    assert [r.kept for r in third] == [kept] * 5
    assert [r.trans_s for r in third] == [_transition("A1=1,A2=1", r.at, behind) for r in third]


@pytest.mark.parametrize("bad, match", [
    ({"A1=0,A2=1": None}, "A1=0,A2=1: no trans_s at"),
    ({"A1=1,A2=1": np.nan}, "transition is not finite"),
    ({"A1=1,A2=0": np.inf}, "transition is not finite"),
])
def test_screen_refuses_a_missing_or_non_finite_transition(monkeypatch, bad, match):
    hdr, cells, a1, b1, one, three = _o21ai()
    _fake_run(monkeypatch, bad=bad)
    with pytest.raises(ch.SpiceError, match=match):
        _screen({(CORNER, O21AI, b1.key, "rise"): (b1, three)}, hdr, cells)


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
# The tables take the largest delay and the largest transition of the kept states per point
# --------------------------------------------------------------------------------------------------

def _two_states(tmp_path):
    """inv_1's tables in two made-up side states. S=1 is 1 ps slower than S=0 in delay below the diagonal, 1 ps
    faster above it and equal on it; its written transition goes the other way (1 ps smaller below the diagonal,
    1 ps larger above it, equal on it). It has its own C1, C2 and current. The kit copy's slew derate is 0.5."""
    hdr, c, params, tasks, results = _runs(tmp_path, "inv_1_thresholds_differ.lib")
    assert hdr.slew_derate == 0.5
    zero = [replace(t, state={"S": 0}) for t in tasks]
    one = [replace(t, state={"S": 1}) for t in tasks]
    other = copy.deepcopy(results)
    for r in other:
        for p in r["points"]:
            i, j = p["at"]
            p["delay_s"] += np.sign(i - j) * PS
            p["trans_s"] -= np.sign(i - j) * PS * hdr.slew_derate
            p["c1_F"], p["c2_F"] = 4e-15, 5e-15
            p["i_a"] = 2 * p["i_a"]
    return hdr, c, params, (zero, results), (one, other)


@pytest.mark.parametrize("one_first", [False, True])
def test_assemble_takes_delay_and_transition_from_their_own_slowest_state(tmp_path, one_first):
    hdr, c, params, zero, one = _two_states(tmp_path)
    first, second = (one, zero) if one_first else (zero, one)
    out = ch.assemble(first[0] + second[0], first[1] + second[1], hdr, {INV: c}, [INV], 1.8, params["capacitance"])
    for k, edge in enumerate(("rise", "fall")):
        tb = out[INV]["arcs"][c.arcs[0].key][edge]
        assert tb["states"] == ["S=0", "S=1"]
        for n, p in enumerate(tb["points"]):
            i, j = p["at"]
            by_delay = one if i > j or (i == j and one_first) else zero
            by_trans = one if i < j or (i == j and one_first) else zero
            src, trans_src = by_delay[1][k]["points"][n], by_trans[1][k]["points"][n]
            assert p["state"] == kit.state_label(by_delay[0][k].state)
            assert p["transition_state"] == kit.state_label(by_trans[0][k].state)
            assert tb["delay_s"][i, j] == src["delay_s"]
            assert tb["trans_s"][i, j] == trans_src["trans_s"] / hdr.slew_derate
            assert (tb["c1_F"][i, j], tb["c2_F"][i, j]) == (src["c1_F"], src["c2_F"])
            np.testing.assert_array_equal(p["i_a"], src["i_a"])
        # off the diagonal the two tables come from different states
        assert {p["state"] for p in tb["points"]} == {p["transition_state"] for p in tb["points"]} == {"S=0", "S=1"}
        assert all(p["state"] != p["transition_state"] for p in tb["points"] if p["at"][0] != p["at"][1])


@pytest.mark.parametrize("value", [None, np.nan, np.inf])
def test_assemble_refuses_a_missing_or_non_finite_transition(tmp_path, value):
    hdr, c, params, zero, one = _two_states(tmp_path)
    p = one[1][1]["points"][5]
    if value is None:
        del p["trans_s"]
    else:
        p["trans_s"] = value
    with pytest.raises((ch.SpiceError, ValueError), match="no trans_s at|transition is not finite"):
        ch.assemble(zero[0] + one[0], zero[1] + one[1], hdr, {INV: c}, [INV], 1.8, params["capacitance"])


def test_assemble_refuses_a_missing_delay(tmp_path):
    hdr, c, params, zero, one = _two_states(tmp_path)
    del zero[1][0]["points"][3]["delay_s"]
    with pytest.raises(ch.SpiceError, match="no delay_s at"):
        ch.assemble(zero[0] + one[0], zero[1] + one[1], hdr, {INV: c}, [INV], 1.8, params["capacitance"])


def test_points_file_records_the_delay_s_and_the_transition_s_state(tmp_path):
    hdr, c, params, zero, one = _two_states(tmp_path)
    out = ch.assemble(zero[0] + one[0], zero[1] + one[1], hdr, {INV: c}, [INV], 1.8, params["capacitance"])
    path = liberty.write_points(tmp_path / liberty.POINTS_FILE, [c], out, hdr)
    rows = list(csv.DictReader(path.open()))
    assert list(rows[0]) == liberty.POINTS_COLUMNS
    assert liberty.POINTS_COLUMNS[8:] == ["state", "delay_s", "transition_s", "transition_state"]
    for edge in ("rise", "fall"):
        tb = out[INV]["arcs"][c.arcs[0].key][edge]
        mine = [r for r in rows if r["edge"] == edge]
        assert len(mine) == len(tb["points"])
        for r, p in zip(mine, tb["points"]):
            i, j = p["at"]
            assert (r["state"], r["transition_state"]) == (p["state"], p["transition_state"])
            assert float(r["transition_s"]) == pytest.approx(tb["trans_s"][i, j], rel=1e-8, abs=0)
        assert {r["state"] + "/" + r["transition_state"] for r in mine} == {"S=0/S=0", "S=0/S=1", "S=1/S=0"}


# --------------------------------------------------------------------------------------------------
# screen.csv
# --------------------------------------------------------------------------------------------------

def test_write_screen_writes_one_row_per_state_and_point(tmp_path):
    rows = [ch.ScreenRow(CORNER, O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=0", (0, 6), 0.01, 0.224314,
                         5.1234567891e-11, 3.3e-11, True),
            ch.ScreenRow(CORNER, O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=1", (3, 3), 0.122474, 0.0105904,
                         4.2e-11, 2.7654321987e-11, False)]
    path = liberty.write_screen(tmp_path / "sub" / "screen.csv", rows)
    assert path.read_text().splitlines()[0] == "cell,arc,edge,state,index_1,index_2,delay_s,transition_s,kept"
    assert list(csv.reader(path.open())) == [liberty.SCREEN_COLUMNS,
                                             [O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=0", "0.01", "0.224314",
                                              "5.12345679e-11", "3.3e-11", "yes"],
                                             [O21AI, "B1_Y_negative_unate", "fall", "A1=1,A2=1", "0.122474",
                                              "0.0105904", "4.2e-11", "2.7654322e-11", "no"]]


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
