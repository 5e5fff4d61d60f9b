"""The side-state screen study (delay and transition against the written tables) and screen.csv counts, and the kit
median per cell from signoff's reference entries."""
import csv

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import liberty, report

PS = 1e-12
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


# --------------------------------------------------------------------------------------------------
# The tables studied
# --------------------------------------------------------------------------------------------------

def test_the_table_with_the_most_states_of_each_multi_state_cell_is_studied():
    arcs = {"c1": [("A", 3), ("B", 9), ("C", 3)], "c2": [("A", 9), ("B", 3)], "c3": [("A", 1), ("B", 1)],
            "c4": [("A", 2), ("B", 2)], "c5": []}
    assert report.largest_tables(arcs) == {"c1": "B", "c2": "A", "c4": "A"}
    assert report.largest_tables({"c": [("B", 2), ("A", 2)]}) == {"c": "B"}
    assert report.largest_tables({"c": [("B", 1), ("A", 2)]}) == {"c": "A"}


# --------------------------------------------------------------------------------------------------
# Screen study
# --------------------------------------------------------------------------------------------------

LIMIT = 0.2 * PS


def _table() -> dict[str, np.ndarray]:
    # a 2 x 3 grid, every value different, transition apart from delay
    delay = np.array([[50.0, 60.0, 70.0], [80.0, 90.0, 100.0]]) * PS
    return {"delay_s": delay, "transition_s": 0.5 * delay[::-1, ::-1]}


def _study_runs(quantity: str, excess: dict[tuple[int, int], float]) -> dict[str, dict[str, np.ndarray]]:
    """Two kept states that share the table point by point (k1 the larger in the first column, k2 elsewhere) and
    a dropped state d 1 ps below the table, but `excess` ps above it in `quantity` at the points given."""
    tb = _table()
    k1 = {q: v - np.array([[0.0, 1.0, 1.0], [0.0, 1.0, 1.0]]) * PS for q, v in tb.items()}
    k2 = {q: v - np.array([[1.0, 0.0, 0.0], [1.0, 0.0, 0.0]]) * PS for q, v in tb.items()}
    d = {q: v - 1.0 * PS for q, v in tb.items()}
    for at, ps in excess.items():
        d[quantity][at] = tb[quantity][at] + ps * PS
    return {"k1": k1, "d": d, "k2": k2}


@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_a_dropped_state_just_past_the_limit_is_listed_and_one_at_or_inside_it_is_not(quantity):
    key = quantity + "_s" if quantity == "delay" else "transition_s"
    runs = _study_runs(key, {(0, 0): 0.19, (0, 2): 0.21, (1, 1): 0.0})
    # exactly the limit above the table, as the study computes it
    runs["d"][key][1, 2] = _table()[key][1, 2] + LIMIT
    s = report.screen_study(runs, ["k1", "k2"], _table(), LIMIT, 5)
    written = _table()[key]
    assert s["listed"] == [(quantity, (0, 2), "d", written[0, 2] + 0.21 * PS, written[0, 2])]
    assert s[quantity]["missed_points"] == 3
    assert s[quantity]["largest_miss_s"] == pytest.approx(0.21 * PS, rel=1e-6, abs=0)
    other = "transition" if quantity == "delay" else "delay"
    assert s[other] == {"missed_points": 0, "largest_miss_s": 0.0}
    assert (s["states"], s["kept"], s["points"]) == (3, ["k1", "k2"], 6)
    # 5 screen points x 3 states + 6 points x 2 kept states, against 6 x 3
    assert (s["state_points_screened"], s["state_points_full"]) == (27, 18)


def test_the_largest_of_two_dropped_states_is_the_miss_in_both_orders():
    runs = _study_runs("delay_s", {(0, 1): 0.5})
    runs["e"] = {q: v.copy() for q, v in runs["d"].items()}
    runs["e"]["delay_s"][0, 1] = _table()["delay_s"][0, 1] + 0.3 * PS
    for order in (["k1", "k2", "d", "e"], ["e", "d", "k2", "k1"]):
        s = report.screen_study({k: runs[k] for k in order}, ["k1", "k2"], _table(), LIMIT, 5)
        assert s["delay"]["missed_points"] == 1
        assert s["delay"]["largest_miss_s"] == pytest.approx(0.5 * PS, rel=1e-6, abs=0)
        assert sorted(x[2] for x in s["listed"]) == ["d", "e"]


def test_keeping_every_state_misses_nothing():
    runs = _study_runs("delay_s", {})
    s = report.screen_study(runs, ["k2", "d", "k1"], _table(), LIMIT, 5)
    assert s["listed"] == [] and s["delay"] == s["transition"] == {"missed_points": 0, "largest_miss_s": 0.0}


@pytest.mark.parametrize("quantity", ["delay_s", "transition_s"])
def test_a_table_that_is_not_the_largest_kept_state_is_refused_either_way(quantity):
    # the table taken from one kept state alone, or from the least of them: the build did not come from these runs
    for kept in (["k1"], ["k2"]):
        with pytest.raises(ValueError, match="the build was not made from these runs"):
            report.screen_study(_study_runs(quantity, {}), kept, _table(), LIMIT, 5)
    least = {q: np.minimum(_study_runs(q, {})["k1"][q], _study_runs(q, {})["k2"][q]) for q in _table()}
    with pytest.raises(ValueError, match="not made from these runs"):
        report.screen_study(_study_runs(quantity, {}), ["k1", "k2"], least, LIMIT, 5)


def _nan(runs, state, key):
    runs[state][key][1, 1] = np.nan
    return runs


@pytest.mark.parametrize("runs, kept, table, match", [
    (_study_runs("delay_s", {}), ["x"], _table(), "not all among"),
    (_study_runs("delay_s", {}), [], _table(), "not all among"),
    (_nan(_study_runs("delay_s", {}), "d", "transition_s"), ["k1", "k2"], _table(), "transition is not finite"),
    (_nan(_study_runs("delay_s", {}), "d", "delay_s"), ["k1", "k2"], _table(), "delay is not finite"),
    ({**_study_runs("delay_s", {}), "d": {"delay_s": _table()["delay_s"]}}, ["k1", "k2"], _table(),
     "no transition of d"),
    (_study_runs("delay_s", {}), ["k1", "k2"], {"delay_s": _table()["delay_s"]}, "no transition of the table"),
    (_study_runs("delay_s", {}), ["k1", "k2"], {q: v[:, :2] for q, v in _table().items()}, "grid"),
    (_study_runs("delay_s", {}), ["k1", "k2"], {**_table(), "delay_s": np.full((2, 3), np.inf)}, "not finite"),
])
def test_screen_study_refuses_a_stray_kept_state_a_nan_a_missing_value_or_another_shape(runs, kept, table, match):
    with pytest.raises(ValueError, match=match):
        report.screen_study(runs, kept, table, LIMIT, 5)


# --------------------------------------------------------------------------------------------------
# screen.csv
# --------------------------------------------------------------------------------------------------

CORNER = "tt_025C_1v80"
ARC = "B1_Y_negative_unate"


def _write(path, head, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(head)
        w.writerows(rows)
    return path


def test_screen_file_written_by_the_characteriser_reads_back(tmp_path):
    rows = [ch.ScreenRow(CORNER, NAND, ARC, "fall", "A1=1,A2=0", (0, 3), 0.01, 0.224314, 5.1234567891e-11, 3e-11,
                         True),
            ch.ScreenRow(CORNER, NAND, ARC, "rise", "A1=0,A2=1", (2, 1), 1.5, 0.0105904, 4.2e-11, 2.5e-11, False)]
    got = report.read_screen(liberty.write_screen(tmp_path / "screen.csv", rows))
    assert got == [{"cell": NAND, "arc": ARC, "edge": "fall", "state": "A1=1,A2=0", "index_1": "0.01",
                    "index_2": "0.224314", "delay_s": 5.12345679e-11, "transition_s": 3e-11, "kept": "yes"},
                   {"cell": NAND, "arc": ARC, "edge": "rise", "state": "A1=0,A2=1", "index_1": "1.5",
                    "index_2": "0.0105904", "delay_s": 4.2e-11, "transition_s": 2.5e-11, "kept": "no"}]


def test_screen_file_missing_or_garbled_fails(tmp_path):
    good = [NAND, ARC, "fall", "A1=1", "0.01", "0.0005", "5e-11", "3e-11", "yes"]
    assert report.read_screen(_write(tmp_path / "good.csv", liberty.SCREEN_COLUMNS, [good]))[0]["transition_s"] == 3e-11
    with pytest.raises(FileNotFoundError):
        report.read_screen(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="header"):
        report.read_screen(_write(tmp_path / "head.csv", liberty.SCREEN_COLUMNS[:-1], [good[:-1]]))
    # a file of the delay-only screen: no transition column
    old = [c for c in liberty.SCREEN_COLUMNS if c != "transition_s"]
    with pytest.raises(ValueError, match="header"):
        report.read_screen(_write(tmp_path / "old.csv", old, [good[:7] + ["yes"]]))
    # the transition left out, so that the row still ends in a kept field
    with pytest.raises(ValueError, match="8 fields, not 9"):
        report.read_screen(_write(tmp_path / "short.csv", liberty.SCREEN_COLUMNS, [good[:7] + ["yes"]]))
    for kept in ("1", "Yes", ""):
        with pytest.raises(ValueError, match="not a screen row"):
            report.read_screen(_write(tmp_path / "kept.csv", liberty.SCREEN_COLUMNS, [good[:-1] + [kept]]))
    for n, key in ((6, "delay_s"), (7, "transition_s")):
        for value, match in (("", "could not convert"), ("n/a", "could not convert"), ("nan", "not finite"),
                             ("-inf", "not finite")):
            bad = good[:n] + [value] + good[n + 1:]
            with pytest.raises(ValueError, match=f"{key}.*{match}|{match}.*{key}|{key}: {match}"):
                report.read_screen(_write(tmp_path / "value.csv", liberty.SCREEN_COLUMNS, [bad]))


def _screen_rows(kept: dict[str, str]) -> list[dict]:
    return [{"cell": NAND, "arc": ARC, "edge": "fall", "state": state, "kept": k} for state, k in kept.items()] + \
        [{"cell": NAND, "arc": ARC, "edge": "rise", "state": "s1", "kept": "no"}]


def test_kept_states_of_a_table_come_from_its_own_rows_in_the_order_run():
    rows = _screen_rows({"s1": "yes", "s2": "no", "s3": "yes"})
    assert report.kept_of(rows, NAND, ARC, "fall", ["s3", "s2", "s1"]) == ["s3", "s1"]
    assert report.kept_of(rows, NAND, ARC, "rise", ["s1"]) == []
    with pytest.raises(ValueError, match="not in screen.csv"):
        report.kept_of(rows, NAND, "A_Y_negative_unate", "fall", ["s1"])
    with pytest.raises(ValueError, match="screened in"):
        report.kept_of(rows, NAND, ARC, "fall", ["s1", "s2"])
    with pytest.raises(ValueError, match="screened in"):
        report.kept_of(rows, NAND, ARC, "fall", ["s1", "s2", "s3", "s4"])


def test_written_table_reads_its_points_and_refuses_a_missing_one(tmp_path):
    from overtime import kit

    arc = kit.Arc("B1", "Y", "negative_unate", "combinational", None, None, None)
    i1, i2 = np.array([0.01, 1.5]), np.array([0.0005, 0.01, 0.2])
    rows = [[NAND, "Y", "B1", "negative_unate", "", "fall", liberty._n(a), liberty._n(b), "s",
             f"{(10 * i + j) * 1e-12:.9g}", f"{(100 + 10 * i + j) * 1e-12:.9g}", "t"]
            for i, a in enumerate(i1) for j, b in enumerate(i2)]
    # an axis value past six digits is spelt as the Liberty writer spells it
    values = (0.000537142, 1.5, 0.0105904, 0.1224744871, 1 / 3)
    assert [report.index_text(x) for x in values] == [liberty._n(x) for x in values] == \
        ["0.000537142", "1.5", "0.0105904", "0.122474", "0.333333"]
    points = report.read_points(_write(tmp_path / "points.csv", liberty.POINTS_COLUMNS, rows))
    got = report.written_table(points, NAND, arc, "fall", i1, i2)
    np.testing.assert_allclose(got["delay_s"], np.array([[0.0, 1.0, 2.0], [10.0, 11.0, 12.0]]) * 1e-12, rtol=1e-9)
    np.testing.assert_allclose(got["transition_s"], np.array([[100, 101, 102], [110, 111, 112]]) * 1e-12,
                               rtol=1e-9)
    with pytest.raises(ValueError, match="no written point at"):
        report.written_table(points, NAND, arc, "rise", i1, i2)
    with pytest.raises(ValueError, match=r"no written point at \(0.01, 0.02\)"):
        report.written_table(points, NAND, arc, "fall", i1, np.array([0.0005, 0.02]))


def test_screen_counts_by_hand():
    def rows(edge, state, kept, points):
        return [{"cell": NAND, "arc": ARC, "edge": edge, "state": state, "kept": kept}] * points

    # rise: two states at 5 points, one kept, on a 49-point grid; fall: three states at 4 points, one kept, on 30
    screened = (rows("rise", "s1", "yes", 5) + rows("rise", "s2", "no", 5) + rows("fall", "s1", "no", 4)
                + rows("fall", "s2", "yes", 4) + rows("fall", "s3", "no", 4))
    grids = {(NAND, ARC, "rise"): 49, (NAND, ARC, "fall"): 30}
    got = report.screen_counts(screened, grids)
    assert got == {"tables": 2, "state_points": 22, "states": 5, "kept": 2, "kept_points": 49 + 30,
                   "every_points": 2 * 49 + 3 * 30}
    with pytest.raises(KeyError, match="no grid"):
        report.screen_counts(screened, {(NAND, ARC, "rise"): 49})


def _studied(corner, edge, runs, kept):
    return {"corner": corner, "cell": NAND, "arc": ARC, "edge": edge, "index_1": np.array([0.01, 1.5]),
            "index_2": np.array([0.0005, 0.01, 0.2]), **report.screen_study(runs, kept, _table(), LIMIT, 5)}


def test_screening_text_prints_a_row_per_table_and_corner_and_a_line_per_listed_point():
    listed = _study_runs("transition_s", {(1, 2): 0.25})
    studies = [_studied(CORNER, "rise", listed, ["k1", "k2"]),
               _studied("tt_125C_1v80", "fall", _study_runs("delay_s", {}), ["k1", "k2", "d"])]
    counts = {CORNER: {"tables": 2, "state_points": 22, "states": 5, "kept": 2, "kept_points": 79,
                       "every_points": 188}}
    text = report.screening_text(studies, counts, "overtime report screening --set release", "release", False, 12)
    lines = text.splitlines()
    assert "`overtime report screening --set release`" in lines[2]
    assert f"at {CORNER}, tt_125C_1v80 (12 state tables)" in lines[4]
    assert "for each cell of the set `release` with more than one side state" in lines[4]
    assert f"| {CORNER} | nand2_1 | {ARC} | rise | 3 | 2 (k1; k2) | 6 | 0 | 0.000 | 1 | 0.250 | 27 / 18 |" in lines
    assert f"| tt_125C_1v80 | nand2_1 | {ARC} | fall | 3 | 3 (k1; k2; d) | 6 | 0 | 0.000 | 0 | 0.000 | 33 / 18 |" \
        in lines
    assert f"| {CORNER} | nand2_1 | {ARC} | rise | transition | 1.5 | 0.2 | d | 25.250 | 25.000 | 0.250 |" in lines
    assert f"| {CORNER} | 2 | 22 | 5 | 2 | 79 / 188 |" in lines
    # three headings, two tables, one listed point and one corner
    assert len([x for x in lines if x.startswith("| ")]) == 3 + 2 + 1 + 1

    quiet = report.screening_text(studies[1:], counts, "x", "release", True, 6)
    assert "The tables are the arc asked for, both output edges." in quiet
    assert "No dropped state exceeds the table by more than 0.2 ps at any point studied." in quiet.splitlines()


# --------------------------------------------------------------------------------------------------
# Kit median per cell
# --------------------------------------------------------------------------------------------------

def _entry(cell, own_ps, kit_ps):
    return [cell, "A_Y", "combinational", "cell_rise", "0 1", f"{own_ps:g}", f"{kit_ps:g}"]


# inv_1: 10 %, 5 %, 30 %; nand2_1: 20 %, 10 %
ENTRIES = [_entry(NAND, 40, 50), _entry(INV, 110, 100), _entry(INV, 95, 100), _entry(NAND, 55, 50),
           _entry(INV, 130, 100)]


def test_reference_header_is_signoffs():
    assert report.REFERENCE_COLUMNS == ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


@pytest.mark.parametrize("entries", [ENTRIES, ENTRIES[::-1]])
def test_kit_median_per_cell_by_hand_in_both_orders(tmp_path, entries):
    rows = report.read_reference(_write(tmp_path / "reference.csv", report.REFERENCE_COLUMNS, entries))
    assert rows[0]["own_ps"] == float(entries[0][5]) and rows[0]["kit_ps"] == float(entries[0][6])
    got = report.kit_median_per_cell(rows)
    assert list(got) == [INV, NAND]
    # an odd count takes the middle entry, an even count the mean of the two
    assert got[INV]["entries"] == 3 and got[NAND]["entries"] == 2
    assert got[INV]["median_pct"] == pytest.approx(10.0, abs=1e-9)
    assert got[INV]["max_pct"] == pytest.approx(30.0, abs=1e-9)
    assert got[NAND]["median_pct"] == pytest.approx(15.0, abs=1e-9)
    assert got[NAND]["max_pct"] == pytest.approx(20.0, abs=1e-9)


def test_a_kit_value_of_zero_counts_as_one_femtosecond():
    got = report.kit_median_per_cell([{"cell": INV, "table": "cell_fall", "own_ps": 0.002, "kit_ps": 0.0}])
    assert got[INV]["median_pct"] == pytest.approx(200.0, rel=1e-9)


def test_reference_file_missing_or_garbled_fails(tmp_path):
    head = report.REFERENCE_COLUMNS
    with pytest.raises(FileNotFoundError):
        report.read_reference(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="header"):
        report.read_reference(_write(tmp_path / "head.csv", liberty.SCREEN_COLUMNS,
                                     [_entry(INV, 1, 1) + ["1e-11", "no"]]))
    with pytest.raises(ValueError, match="fields"):
        report.read_reference(_write(tmp_path / "short.csv", head, [_entry(INV, 1, 1)[:-1]]))
    with pytest.raises(ValueError, match="could not convert"):
        report.read_reference(_write(tmp_path / "text.csv", head, [_entry(INV, 1, 1)[:-1] + ["n/a"]]))
    with pytest.raises(ValueError, match="no entry"):
        report.read_reference(_write(tmp_path / "none.csv", head, []))
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError, match="header"):
        report.read_reference(tmp_path / "empty.csv")


def test_reference_text_prints_a_row_per_cell_and_all():
    rows = [{"cell": r[0], "table": r[3], "own_ps": float(r[5]), "kit_ps": float(r[6])} for r in ENTRIES]
    every = report.kit_median_per_cell([dict(r, cell="all") for r in rows])["all"]
    text = report.reference_text(report.kit_median_per_cell(rows), every, CORNER, "overtime report reference")
    table = [x for x in text.splitlines() if x.startswith("| ") and not x.startswith("| cell")]
    assert table == ["| inv_1 | 3 | 10.00 | 30.00 |", "| nand2_1 | 2 | 15.00 | 20.00 |", "| all | 5 | 10.00 | 30.00 |"]
    one = report.reference_text({INV: {"entries": 1, "median_pct": 1.234, "max_pct": 12.345}}, every, CORNER, "x")
    assert "| inv_1 | 1 | 1.23 | 12.35 |" in one.splitlines()


def test_constraint_entries_do_not_enter_the_kit_median():
    got = report.kit_median_per_cell([{"cell": "c", "table": "cell_rise", "own_ps": 110.0, "kit_ps": 100.0},
                                      {"cell": "c", "table": "rise_constraint", "own_ps": 300.0, "kit_ps": 100.0},
                                      {"cell": "c", "table": "fall_constraint", "own_ps": 250.0, "kit_ps": 100.0}])
    assert got["c"]["entries"] == 1 and got["c"]["median_pct"] == pytest.approx(10.0, rel=1e-9)


# --------------------------------------------------------------------------------------------------
# The study on a made-up build
# --------------------------------------------------------------------------------------------------

O21AI = "sky130_fd_sc_hd__o21ai_4"
STATES = ["A1=1,A2=0", "A1=0,A2=1", "A1=1,A2=1"]
# (edge, quantity, point): how far A1=1,A2=1, which the screen keeps on the rise table and drops on the fall table,
# exceeds the written fall table there, ps
EXCESS = {("fall", "delay_s", (1, 1)): 0.21, ("fall", "transition_s", (2, 2)): 0.21,
          ("fall", "transition_s", (3, 3)): 0.2, ("fall", "delay_s", (0, 0)): 0.19}


def _kept_value(state: str, edge: str, quantity: str, at) -> float:
    """The first two states: A1=1,A2=0 has the larger delay everywhere, A1=0,A2=1 the larger transition above the
    diagonal. Nine digits, as points.csv holds them."""
    i, j = at
    base = (50.0 + 10.0 * i + j + (3.0 if edge == "fall" else 0.0)) * (1.0 if quantity == "delay_s" else 0.6)
    if state == STATES[1]:
        base += (0.5 if i < j else -0.5) if quantity == "transition_s" else -0.5
    return float(f"{base * PS:.9g}")


def _written(edge, quantity, at) -> float:
    return max(_kept_value(s, edge, quantity, at) for s in STATES[:2])


def _value(state, edge, quantity, at) -> float:
    if state != STATES[2]:
        return _kept_value(state, edge, quantity, at)
    excess = EXCESS.get((edge, quantity, tuple(at)))
    return _written(edge, quantity, at) - PS if excess is None else _written(edge, quantity, at) + excess * PS


def _build(tmp_path, corner=CORNER, stale=False, screen_rows=None):
    """A build of the sample set at one corner holding o21ai_4's B1 tables: its netlist, screen.csv (every state kept
    on the rise table, the first two on the fall table) and points.csv (the kept states' largest delay and
    transition; with `stale`, the transition of the delay's state, as the delay-only rule wrote it)."""
    _, cells = ch.load_cells([O21AI])
    arc = next(a for a in cells[O21AI].arcs if a.related_pin == "B1")
    (tmp_path / "netlists" / corner).mkdir(parents=True)
    (tmp_path / "netlists" / corner / f"{O21AI}.sp").write_text("* made up\n")
    lib = tmp_path / "lib" / "sample" / corner
    lib.mkdir(parents=True)
    points, screen = [], []
    for edge in ("rise", "fall"):
        g = getattr(arc, edge)
        for i, a in enumerate(g.index_1):
            for j, b in enumerate(g.index_2):
                trans = _kept_value(STATES[0], edge, "transition_s", (i, j)) if stale else \
                    _written(edge, "transition_s", (i, j))
                points.append([O21AI, "Y", "B1", "negative_unate", "", edge, liberty._n(a), liberty._n(b), STATES[0],
                               f"{_written(edge, 'delay_s', (i, j)):.9g}", f"{trans:.9g}", STATES[0]])
        for n, state in enumerate(STATES):
            screen.append([O21AI, arc.key, edge, state, liberty._n(g.index_1[0]), liberty._n(g.index_2[0]),
                           "5e-11", "3e-11", "yes" if n < 2 or edge == "rise" else "no"])
    _write(lib / liberty.POINTS_FILE, liberty.POINTS_COLUMNS, points)
    _write(lib / liberty.SCREEN_FILE, liberty.SCREEN_COLUMNS, screen_rows if screen_rows is not None else screen)
    return arc


def _fake_tables(monkeypatch) -> list:
    """run_tables replaced by _value() at every grid point, and the kit's slew derate by 0.5, so that a measured
    transition is half the written one."""
    from dataclasses import replace

    from overtime import netlist

    calls = []
    load_cells = ch.load_cells
    monkeypatch.setattr(ch, "load_cells", lambda *args: (replace(load_cells(*args)[0], slew_derate=0.5),
                                                         load_cells(*args)[1]))

    def run_tables(tasks, hdr, cells, params, models, nets, build, workers):
        calls.append(list(tasks))
        out = []
        assert hdr.slew_derate == 0.5
        for t in tasks:
            assert t.only is None and nets[(t.corner, t.cell)].is_file()
            g = getattr(t.arc, t.out_edge)
            out.append({"points": [{"at": [i, j], "delay_s": _value(t.state_label, t.out_edge, "delay_s", (i, j)),
                                    "trans_s": hdr.slew_derate * _value(t.state_label, t.out_edge, "transition_s",
                                                                        (i, j))}
                                   for i in range(len(g.index_1)) for j in range(len(g.index_2))]})
        return out

    monkeypatch.setattr(ch, "run_tables", run_tables)
    monkeypatch.setattr(netlist, "write_models", lambda build, cells: build / "tt.spice")
    return calls


def _study(tmp_path, *extra) -> int:
    from overtime import cli

    return cli.main(["report", "screening", "--set", "sample", "--print-only", "--build", str(tmp_path), *extra])


def test_the_study_runs_every_state_of_the_largest_table_and_lists_what_passes_the_limit(tmp_path, monkeypatch,
                                                                                         capsys):
    arc = _build(tmp_path)
    calls = _fake_tables(monkeypatch)
    assert _study(tmp_path, "--corner", CORNER) == 0
    (tasks,) = calls
    assert [(t.corner, t.cell, t.arc.key, t.out_edge, t.state_label) for t in tasks] == [
        (CORNER, O21AI, arc.key, edge, state) for edge in ("rise", "fall") for state in STATES]
    lines = capsys.readouterr().out.splitlines()
    n_rise, n_fall = (len(g.index_1) * len(g.index_2) for g in (arc.rise, arc.fall))
    assert f"({len(tasks)} state tables)" in lines[4]
    assert f"| {CORNER} | o21ai_4 | {arc.key} | rise | 3 | 3 ({'; '.join(STATES)}) | {n_rise} | 0 | 0.000 | " \
           f"0 | 0.000 | {5 * 3 + 3 * n_rise} / {3 * n_rise} |" in lines
    assert f"| {CORNER} | o21ai_4 | {arc.key} | fall | 3 | 2 ({STATES[0]}; {STATES[1]}) | {n_fall} | 2 | 0.210 | " \
           f"2 | 0.210 | {5 * 3 + 2 * n_fall} / {3 * n_fall} |" in lines
    listed = [x for x in lines if "| delay |" in x or "| transition |" in x]
    assert listed == [
        f"| {CORNER} | o21ai_4 | {arc.key} | fall | delay | {liberty._n(arc.fall.index_1[1])} | "
        f"{liberty._n(arc.fall.index_2[1])} | {STATES[2]} | "
        f"{_value(STATES[2], 'fall', 'delay_s', (1, 1)) * 1e12:.3f} | "
        f"{_written('fall', 'delay_s', (1, 1)) * 1e12:.3f} | 0.210 |",
        f"| {CORNER} | o21ai_4 | {arc.key} | fall | transition | {liberty._n(arc.fall.index_1[2])} | "
        f"{liberty._n(arc.fall.index_2[2])} | {STATES[2]} | "
        f"{_value(STATES[2], 'fall', 'transition_s', (2, 2)) * 1e12:.3f} | "
        f"{_written('fall', 'transition_s', (2, 2)) * 1e12:.3f} | 0.210 |"]
    assert f"| {CORNER} | 2 | 6 | 6 | 5 | {3 * n_rise + 2 * n_fall} / {3 * n_rise + 3 * n_fall} |" in lines

    # the one-arc form runs the same tables
    assert _study(tmp_path, "--corner", CORNER, "--cell", O21AI, "--arc", arc.key) == 0
    assert [t.name for t in calls[1]] == [t.name for t in tasks]
    one = capsys.readouterr().out
    assert "The tables are the arc asked for" in one and [x for x in one.splitlines() if "| delay |" in x] == listed[:1]


def test_the_study_refuses_a_build_whose_transitions_follow_the_delay_s_state(tmp_path, monkeypatch):
    _build(tmp_path, stale=True)
    _fake_tables(monkeypatch)
    with pytest.raises(SystemExit, match="written transition at .* the build was not made from these runs"):
        _study(tmp_path, "--corner", CORNER)


def test_the_study_refuses_a_short_or_delay_only_screen_file(tmp_path, monkeypatch):
    old = [c for c in liberty.SCREEN_COLUMNS if c != "transition_s"]
    _build(tmp_path, screen_rows=[[O21AI, ARC, "rise", STATES[0], "0.01", "0.0005", "5e-11", "yes"]])
    _fake_tables(monkeypatch)
    with pytest.raises(ValueError, match="8 fields, not 9"):
        _study(tmp_path, "--corner", CORNER)
    _write(tmp_path / "lib" / "sample" / CORNER / liberty.SCREEN_FILE, old,
           [[O21AI, ARC, "rise", STATES[0], "0.01", "0.0005", "5e-11", "yes"]])
    with pytest.raises(ValueError, match="header"):
        _study(tmp_path, "--corner", CORNER)


def test_the_study_takes_every_corner_by_default_and_refuses_a_cell_or_arc_it_cannot_study(tmp_path, monkeypatch):
    _build(tmp_path)
    calls = _fake_tables(monkeypatch)
    # the first corner's netlist is there, the second's is not
    with pytest.raises(SystemExit, match=f"netlists/tt_125C_1v80/{O21AI}.sp missing"):
        _study(tmp_path)
    with pytest.raises(SystemExit, match="no cell of sky130_fd_sc_hd__inv_1 has an arc with more than one side"):
        _study(tmp_path, "--corner", CORNER, "--cell", INV)
    with pytest.raises(SystemExit, match="--arc goes with exactly one --cell"):
        _study(tmp_path, "--corner", CORNER, "--arc", ARC)
    with pytest.raises(SystemExit, match="has one side state"):
        _study(tmp_path, "--corner", CORNER, "--cell", O21AI, "--arc", "A1_Y_negative_unate")
    with pytest.raises(SystemExit, match="not in the sample set"):
        _study(tmp_path, "--corner", CORNER, "--cell", "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(SystemExit, match="nokit_025C_1v80"):
        _study(tmp_path, "--corner", "nokit_025C_1v80")
    assert calls == []
