"""The ccs_sta gate on the written library and the arc edges it leaves out (*overtime-ccs: method*, "The written
library at unseen points")."""
import argparse
import csv
import dataclasses
import math
import re

import numpy as np
import pytest

from overtime import kit, liberty, sta, unseen
from overtime.checks import ccs_sta, pending
from overtime.refine import bound
from tests.test_ccs_sta import (ARC, CELL, CORNER, _cell_and_results, _fake_build, failed, pt, results, row,
                                write_rows)

GROUP = f"{CORNER}/{CELL}/{ARC}"


def edge_row(**kw):
    r = dict(row(), lumped_table_ps=104.0, lumped_spice_ps=100.0, misses="reduction")
    r.update(kw)
    return r


def figure(p, table_ps, spice_ps):
    return ccs_sta.Lumped(ccs_sta.lumped_point(p), table_ps * 1e-12, spice_ps * 1e-12)


def judge_written(sta_ps, rows=(), lumped=None, spice_ps=100.0, points=(0,), edge="rise", ccs=True):
    """OpenSTA's delay per calculator ({calculator: ps}) at every point of one group on the written library."""
    got, spice, table = results([(pt(k, edge), spice_ps, 0.0) for k in points], ccs=ccs)
    for (calc, _), r in table.items():
        r["delay_s"] = sta_ps[calc] * 1e-12
    if lumped is None:
        lumped = {r["point"]: figure(pt(0), r["lumped_table_ps"], r["lumped_spice_ps"]) for r in rows}
    return ccs_sta.judge_written(got, spice, table, list(rows), lumped, [CORNER])


# --------------------------------------------------------------------------------------------------
# The lumped-load figure
# --------------------------------------------------------------------------------------------------

def test_a_lumped_point_carries_the_total_load_on_one_capacitor_and_its_own_id():
    p = unseen.Point(CORNER, CELL, ARC, "rise", "none", 4, 0.325, 0.05, 250.0, 0.0275)
    lp = ccs_sta.lumped_point(p)
    assert (lp.slew_ns, lp.c2_pF, lp.c1_pF, lp.load_pF, lp.lumped) == (0.325, 0.0775, 0.0, 0.0775, True)
    assert lp.id == f"{GROUP}/rise/none/4/lumped" and p.id == f"{GROUP}/rise/none/4"
    review = dataclasses.replace(p, review=True)
    assert ccs_sta.lumped_point(review).id == f"{GROUP}/rise/none/review4/lumped"


@pytest.mark.parametrize("spice_ps", [300.0, 2.0])           # the 5 % and the 2 ps side of the bound
def test_the_table_misses_only_past_the_bound_of_ngspice_in_either_sign(spice_ps):
    spice_s = spice_ps * 1e-12
    b = bound(spice_s)
    for sign in (1, -1):
        at = spice_s + sign * b
        assert abs(at - spice_s) == b                        # the sum is exact for these values
        assert ccs_sta.Lumped(pt(), at, spice_s).misses == "reduction"
        past = spice_s + sign * b * (1 + 1e-6)
        assert ccs_sta.Lumped(pt(), past, spice_s).misses == "table"
        assert ccs_sta.Lumped(pt(), spice_s + sign * b * (1 - 1e-6), spice_s).misses == "reduction"


def test_the_lumped_bound_is_taken_of_ngspice_not_of_the_table():
    # 4.9 ps off 100 ps is within 5 % of ngspice but past 5 % of the table's 95.1 ps; 5.2 ps off is the reverse
    assert ccs_sta.Lumped(pt(), 95.1e-12, 100e-12).misses == "reduction"
    assert ccs_sta.Lumped(pt(), 105.2e-12, 100e-12).misses == "table"
    assert "so the table misses" in ccs_sta.Lumped(pt(), 105.2e-12, 100e-12).text()
    assert "so the effective-capacitance reduction misses" in ccs_sta.Lumped(pt(), 95.1e-12, 100e-12).text()


I1, I2 = np.array([0.01, 0.1, 1.0]), np.array([0.001, 0.01, 0.1])
VALUES_PS = np.array([[10.0, 20.0, 40.0], [15.0, 28.0, 60.0], [30.0, 50.0, 100.0]])


def test_the_lumped_figure_by_hand_in_the_last_interval_of_both_axes():
    p = unseen.Point(CORNER, CELL, ARC, "rise", "none", 4, 0.325, 0.05, 250.0, 0.0275)
    tables = {(CELL, ARC, "rise"): (I1, I2, VALUES_PS * 1e-12)}
    spice = {ccs_sta.lumped_point(p).id: {"delay_s": 58e-12, "slew_s": 40e-12}, p.id: {"delay_s": 1.0, "slew_s": 1.0}}
    got = ccs_sta.lumped_figure(p, tables, spice)
    # slew 0.325 ns lies 1/4 of the way from 0.1 to 1 ns; the total load 0.05 + 0.0275 = 0.0775 pF lies 3/4 of
    # the way from 0.01 to 0.1 pF, so the corners 28, 50, 60 and 100 ps weigh 0.75 x 0.25, 0.25 x 0.25,
    # 0.75 x 0.75 and 0.25 x 0.75: 5.25 + 3.125 + 33.75 + 18.75 = 60.875 ps
    assert got.table_s == pytest.approx(60.875e-12, rel=1e-12)
    assert got.spice_s == 58e-12
    assert got.point == ccs_sta.lumped_point(p)
    assert got.misses == "reduction"                          # 2.875 ps off 58 ps, within 2.9 ps
    spice[ccs_sta.lumped_point(p).id]["delay_s"] = 57.9e-12
    assert ccs_sta.lumped_figure(p, tables, spice).misses == "table"


def test_a_missing_table_or_lumped_run_is_an_error():
    p = unseen.Point(CORNER, CELL, ARC, "rise", "none", 4, 0.325, 0.05, 250.0, 0.0275)
    tables = {(CELL, ARC, "rise"): (I1, I2, VALUES_PS * 1e-12)}
    lumped_run = {ccs_sta.lumped_point(p).id: {"delay_s": 58e-12, "slew_s": 40e-12}}
    with pytest.raises(KeyError, match="no cell_fall table"):
        ccs_sta.lumped_figure(dataclasses.replace(p, edge="fall"), tables, lumped_run)
    with pytest.raises(KeyError, match="no cell_rise table"):
        ccs_sta.lumped_figure(p, {}, lumped_run)
    # the pi-net run of the same point does not stand in for the lumped one
    with pytest.raises(KeyError, match="no ngspice result at the lumped load"):
        ccs_sta.lumped_figure(p, tables, {p.id: {"delay_s": 58e-12, "slew_s": 40e-12}})


# --------------------------------------------------------------------------------------------------
# The written library judged
# --------------------------------------------------------------------------------------------------

def test_a_written_library_point_that_misses_fails_unless_its_edge_has_a_row():
    rep = judge_written({"ccs_ceff": 105.01, "prima": 104.99})
    assert failed(rep) == [f"written:ccs_ceff:{GROUP}/rise"], rep.text(True)
    rep = judge_written({"ccs_ceff": 94.99, "prima": 95.01})
    assert failed(rep) == [f"written:ccs_ceff:{GROUP}/rise"], rep.text(True)
    assert len(rep.items) == 2 and not rep.errors
    assert judge_written({"ccs_ceff": 104.99, "prima": 95.01}).ok
    # the worst of two points, in either order
    for order in ((0, 1), (1, 0)):
        got, spice, table = results([(pt(k), 100.0, 0.0) for k in order])
        for (calc, pid), r in table.items():
            r["delay_s"] = (106e-12 if pid == pt(1).id else 101e-12)
        rep = ccs_sta.judge_written(got, spice, table, [], {}, [CORNER])
        assert not rep.ok and all(pt(1).id in detail for _, _, detail in rep.items), rep.text(True)


def test_a_listed_edge_passes_only_while_it_still_misses_by_the_listed_error():
    rows = [edge_row(), edge_row(calculator="ccs_ceff")]
    rep = judge_written({"ccs_ceff": 108.0, "prima": 108.0}, rows)
    assert rep.ok, rep.text(True)
    assert all("left out, listed" in detail for _, _, detail in rep.items)
    for moved in ({"ccs_ceff": 108.0, "prima": 108.2}, {"ccs_ceff": 107.8, "prima": 108.0}):
        rep = judge_written(moved, rows)
        calc = next(c for c, ps in moved.items() if ps != 108.0)
        assert failed(rep) == [f"written:{calc}:{GROUP}/rise"], rep.text(True)
    rep = judge_written({"ccs_ceff": 108.0, "prima": 105.0}, rows)
    assert failed(rep) == [f"written:prima:{GROUP}/rise"] and "take it off the list" in rep.text()


def test_on_the_written_library_a_calculator_without_its_own_edge_row_must_pass():
    for listed, other in (("prima", "ccs_ceff"), ("ccs_ceff", "prima")):
        rows = [edge_row(calculator=listed)]
        rep = judge_written({listed: 108.0, other: 105.01}, rows)
        assert failed(rep) == [f"written:{other}:{GROUP}/rise"], rep.text(True)
        assert f"misses with no row of its own (listed under {listed})" in rep.text()
        assert judge_written({listed: 108.0, other: 104.99}, rows).ok
        both = rows + [edge_row(calculator=other, error_pct=5.01, error_ps=5.01)]
        assert judge_written({listed: 108.0, other: 105.01}, both).ok


def test_an_edge_row_whose_misses_disagrees_with_the_lumped_figure_fails():
    for listed, table_ps, ok in (("reduction", 104.0, True), ("table", 104.0, False), ("table", 106.0, True),
                                 ("reduction", 106.0, False)):
        r = edge_row(misses=listed, lumped_table_ps=table_ps)
        rep = judge_written({"ccs_ceff": 101.0, "prima": 108.0}, [r], {r["point"]: figure(pt(0), table_ps, 100.0)})
        assert rep.ok is ok, (listed, table_ps, rep.text(True))
        if not ok:
            assert failed(rep) == [f"written:prima:{GROUP}/rise:lumped"]
            assert f"listed as a {listed} miss" in rep.text()


@pytest.mark.parametrize("name, key", [("table", "lumped_table_ps"), ("ngspice", "lumped_spice_ps")])
def test_an_edge_row_whose_lumped_figure_moved_by_more_than_0_1_ps_fails(name, key):
    item = f"written:prima:{GROUP}/rise:lumped"
    for sign in (1, -1):
        for step_ps, ok in ((0.09, True), (0.11, False)):
            r = edge_row()
            figures = {"lumped_table_ps": r["lumped_table_ps"], "lumped_spice_ps": r["lumped_spice_ps"]}
            figures[key] += sign * step_ps
            got = figure(pt(0), figures["lumped_table_ps"], figures["lumped_spice_ps"])
            assert got.misses == r["misses"]
            rep = judge_written({"ccs_ceff": 101.0, "prima": 108.0}, [r], {r["point"]: got})
            assert rep.ok is ok, (name, sign, step_ps, rep.text(True))
            if not ok:
                assert failed(rep) == [item]
                detail = dict((i, d) for i, _, d in rep.items)[item]
                assert detail.endswith(f"; moved: {name} {figures[key]:.3f} ps, listed {r[key]:.3f} ps"), detail


@pytest.mark.parametrize("name, key", [("table", "lumped_table_ps"), ("ngspice", "lumped_spice_ps")])
def test_a_lumped_figure_moved_by_exactly_0_1_ps_passes_and_one_just_past_fails(name, key):
    # from a listed 0 ps the move is exactly MOVE_S in floating point
    item = f"written:prima:{GROUP}/rise:lumped"
    for sign in (1, -1):
        for move_s, ok in ((ccs_sta.MOVE_S, True), (math.nextafter(ccs_sta.MOVE_S, 1.0), False)):
            r = edge_row(misses="table", **{key: 0.0})
            table_s, spice_s = (sign * move_s, 100e-12) if name == "table" else (104e-12, sign * move_s)
            got = ccs_sta.Lumped(ccs_sta.lumped_point(pt(0)), table_s, spice_s)
            assert abs(sign * move_s - r[key] * 1e-12) == move_s and got.misses == "table"
            rep = judge_written({"ccs_ceff": 101.0, "prima": 108.0}, [r], {r["point"]: got})
            assert rep.ok is ok, (name, sign, move_s, rep.text(True))
            if not ok:
                assert failed(rep) == [item] and f"; moved: {name} " in rep.text(True)


def test_an_edge_row_without_its_lumped_figure_is_an_error():
    r = edge_row()
    for lumped in ({}, {pt(1).id: figure(pt(1), 104.0, 100.0)}):
        rep = judge_written({"ccs_ceff": 101.0, "prima": 108.0}, [r], lumped)
        assert not rep.ok and rep.errors == [f"written:prima:{GROUP}/rise: no lumped-load figure at the listed "
                                             f"point {r['point']}"], rep.text()


def test_on_the_written_library_only_the_rows_of_the_corners_run_are_judged_and_each_needs_points():
    other = edge_row(corner="tt_125C_1v80")
    got, spice, table = results([(pt(0), 100.0, 101.0)])
    assert ccs_sta.judge_written(got, spice, table, [other], {}, [CORNER]).ok
    rep = ccs_sta.judge_written(got, spice, table, [other], {other["point"]: figure(pt(0), 104.0, 100.0)},
                                [CORNER, "tt_125C_1v80"])
    assert not rep.ok and rep.errors == [f"left-out edge tt_125C_1v80/{CELL}/{ARC}/rise has no unseen point"]


def test_on_the_written_library_a_point_is_judged_by_its_delay_alone_and_a_missing_result_is_an_error():
    # NLDM stands where the output_current group is left out, so a fallback there is no failure
    assert judge_written({"ccs_ceff": 104.99, "prima": 95.01}, ccs=False).ok
    got, spice, table = results([(pt(0), 100.0, 101.0), (pt(1), 100.0, 101.0)])
    del table[("prima", pt(1).id)]
    rep = ccs_sta.judge_written(got, spice, table, [], {}, [CORNER])
    assert not rep.ok and rep.errors == [f"{pt(1).id}: no OpenSTA result under prima"]
    rep = ccs_sta.judge_written(got, {}, table, [], {}, [CORNER])
    assert not rep.ok and not rep.items


def test_the_written_figures_stand_apart_from_the_ccs_ones():
    rep = judge_written({"ccs_ceff": 101.0, "prima": 106.0}, points=(0, 1))
    notes = [n for n in rep.notes if n.startswith("written ")]
    assert [n.split(":")[0] for n in notes] == [f"written ccs_ceff {CORNER}", f"written prima {CORNER}"]
    assert "0 of 2 points within max(5%, 2 ps)" in notes[1] and "2 of 2 points" in notes[0]


# --------------------------------------------------------------------------------------------------
# Drafts of [[edge]] rows
# --------------------------------------------------------------------------------------------------

def _written_errors(prima_ps, ceff_ps, edge="fall"):
    key = (CORNER, CELL, ARC, edge)
    return {(calc, key): [ccs_sta.PointError(pt(k, edge), calc, ps * 1e-12, 100e-12, 1, 1, False)
                          for k, ps in enumerate(values)]
            for calc, values in (("ccs_ceff", ceff_ps), ("prima", prima_ps))}


def test_an_edge_row_is_drafted_with_the_lumped_figure_of_its_worst_point():
    errors = _written_errors((101.0, 110.0), (101.0, 104.0))
    rows = ccs_sta.draft_edge_rows(errors, {pt(1, "fall").id: figure(pt(1, "fall"), 106.0, 100.0)})
    assert rows == [dict(row(edge="fall", error_pct=10.0, error_ps=10.0, point=pt(1, "fall").id),
                         lumped_table_ps=106.0, lumped_spice_ps=100.0, misses="table")]
    # each calculator that misses gets its own row and needs its own worst point's figure
    errors = _written_errors((110.0, 101.0), (101.0, 107.0))
    lumped = {pt(0, "fall").id: figure(pt(0, "fall"), 104.0, 100.0), pt(1, "fall").id: figure(pt(1, "fall"), 104.0,
                                                                                               100.0)}
    assert [(r["calculator"], r["point"]) for r in ccs_sta.draft_edge_rows(errors, lumped)] == [
        ("ccs_ceff", pt(1, "fall").id), ("prima", pt(0, "fall").id)]


def test_an_edge_row_without_a_lumped_figure_is_an_error():
    errors = _written_errors((101.0, 110.0), (101.0, 104.0))
    for lumped in ({}, {pt(0, "fall").id: figure(pt(0, "fall"), 104.0, 100.0)}):
        with pytest.raises(KeyError, match="no lumped-load figure"):
            ccs_sta.draft_edge_rows(errors, lumped)
    # nothing misses, nothing is asked for
    assert ccs_sta.draft_edge_rows(_written_errors((101.0, 104.9), (95.1, 104.0)), {}) == []


def test_the_drafted_edge_rows_read_back_and_their_pending_lines_pass_the_screen(tmp_path):
    groups = [row(error_pct=12.0, error_ps=12.0)]
    edges = [edge_row(edge="fall", error_pct=10.0, error_ps=10.0, point=pt(1, "fall").id, misses="table",
                      lumped_table_ps=106.0)]
    toml, text = ccs_sta.draft_text(groups, edges, {pt(0).id: pt(0), pt(1, "fall").id: pt(1, "fall")})
    path = write_rows(tmp_path, toml)
    assert liberty.load_left_out(path) == groups and liberty.load_edges_left_out(path) == edges
    group_line, edge_line = text.splitlines()
    assert group_line.split()[0] == f"overtime:ccs:{GROUP}/rise/prima"
    assert edge_line.split()[0] == f"overtime:arc_edge:{GROUP}/fall/prima"
    assert "cell_fall, fall_transition and output_current_fall left out" in edge_line
    assert "unseen point 1 (slew 0.0321 ns, c2 1 fF, rpi 300 ohm, c1 2 fF)" in edge_line
    assert "the table gives 106.00 ps against ngspice 100.00 ps, so the table misses" in edge_line
    assert ccs_sta.pending_problems(groups, text, edges) == []
    (tmp_path / "pending").write_text(text)
    assert pending.check(tmp_path / "pending", [CELL]).ok
    _, text = ccs_sta.draft_text([], [dict(edges[0], misses="reduction")], {pt(1, "fall").id: pt(1, "fall")})
    assert text.rstrip().endswith("so the effective-capacitance reduction misses")
    with pytest.raises(KeyError):
        ccs_sta.draft_text([], edges, {})


# --------------------------------------------------------------------------------------------------
# The [[edge]] rows of the list
# --------------------------------------------------------------------------------------------------

def toml_edge(**kw):
    r = edge_row(**kw)
    return "[[edge]]\n" + "".join(f"{k} = {v!r}\n".replace("'", '"') for k, v in r.items())


def test_the_edge_rows_read_and_refuse_a_garbled_row(tmp_path):
    assert liberty.load_edges_left_out(write_rows(tmp_path, toml_edge())) == [edge_row()]
    assert liberty.load_edges_left_out(write_rows(tmp_path, "# none\n")) == []
    with pytest.raises(FileNotFoundError):
        liberty.load_edges_left_out(tmp_path / "absent.toml")
    # one edge under both calculators is two rows
    both = toml_edge() + toml_edge(calculator="ccs_ceff")
    assert [r["calculator"] for r in liberty.load_edges_left_out(write_rows(tmp_path, both))] == ["prima", "ccs_ceff"]
    for bad in (toml_edge().replace('misses = "reduction"\n', ""), toml_edge() + "extra = 1\n",
                toml_edge(lumped_table_ps="104"), toml_edge(edge="both"), toml_edge() + toml_edge(error_pct=9.0)):
        with pytest.raises(ValueError):
            liberty.load_edges_left_out(write_rows(tmp_path, bad))
    for misses in ("both", "Table", "", "lumped"):
        with pytest.raises(ValueError, match="misses"):
            liberty.load_edges_left_out(write_rows(tmp_path, toml_edge(misses=misses)))
    for name in ("Prima", "dmp_ceff_elmore", ""):
        with pytest.raises(ValueError, match="calculator"):
            liberty.load_edges_left_out(write_rows(tmp_path, toml_edge(calculator=name)))


def test_group_and_edge_rows_of_one_file_are_read_apart(tmp_path):
    from tests.test_ccs_sta import toml_row
    path = write_rows(tmp_path, toml_row() + toml_edge(edge="fall"))
    assert liberty.load_left_out(path) == [row()]
    assert liberty.load_edges_left_out(path) == [edge_row(edge="fall")]
    # a [[group]] row does not hold the keys of an edge row, nor an [[edge]] row those of a group row alone
    with pytest.raises(ValueError):
        liberty.load_edges_left_out(write_rows(tmp_path, toml_row().replace("[[group]]", "[[edge]]")))
    with pytest.raises(ValueError):
        liberty.load_left_out(write_rows(tmp_path, toml_edge().replace("[[edge]]", "[[group]]")))


# --------------------------------------------------------------------------------------------------
# The corners at which the written library is timed
# --------------------------------------------------------------------------------------------------

KNOWN = ["tt_025C_1v80", "tt_125C_1v80", "tt_125C_1v80_10y_logtime_card"]


def test_the_written_corners_of_a_set_are_a_list_or_every_corner_run():
    listed = {"written_corners": {"sample": ["tt_025C_1v80", "tt_125C_1v80_10y_logtime_card"], "release": "every"}}
    run = ["tt_125C_1v80_10y_logtime_card", "tt_125C_1v80", "tt_025C_1v80"]
    assert ccs_sta.written_corners(listed, "sample", run, KNOWN) == ["tt_125C_1v80_10y_logtime_card", "tt_025C_1v80"]
    assert ccs_sta.written_corners(listed, "sample", ["tt_125C_1v80"], KNOWN) == []
    assert ccs_sta.written_corners(listed, "release", run, KNOWN) == run
    assert ccs_sta.written_corners(listed, "release", ["tt_125C_1v80"], KNOWN) == ["tt_125C_1v80"]


def test_an_unknown_set_or_corner_or_a_garbled_entry_is_an_error():
    with pytest.raises(ValueError, match="no written_corners entry for the set 'nokit'"):
        ccs_sta.written_corners({"written_corners": {"sample": "every"}}, "nokit", KNOWN, KNOWN)
    with pytest.raises(ValueError, match="no written_corners entry"):
        ccs_sta.written_corners({}, "sample", KNOWN, KNOWN)
    with pytest.raises(ValueError, match="names no corner 'tt_025C_1v8'"):
        ccs_sta.written_corners({"written_corners": {"sample": ["tt_025C_1v80", "tt_025C_1v8"]}}, "sample",
                                ["tt_025C_1v80"], KNOWN)
    for garbled in ("Every", "all", 2, [], ["tt_025C_1v80", 2], {"tt_025C_1v80": True}):
        with pytest.raises(ValueError, match="neither"):
            ccs_sta.written_corners({"written_corners": {"sample": garbled}}, "sample", KNOWN, KNOWN)


def test_the_committed_settings_name_the_written_corners_of_both_sets():
    from overtime.corners import load_params
    known = [c["name"] for c in load_params()["corner"]]
    settings = unseen.load_settings()
    assert ccs_sta.written_corners(settings, "sample", known, known) == ["tt_025C_1v80",
                                                                       "tt_125C_1v80_10y_logtime_card"]
    assert ccs_sta.written_corners(settings, "release", known, known) == known


# --------------------------------------------------------------------------------------------------
# The writer
# --------------------------------------------------------------------------------------------------

def _with_receiver_timing(res):
    """res with the arc-level receiver tables written on both edges."""
    for edge in ("rise", "fall"):
        res["arcs"][ARC][edge] = dict(res["arcs"][ARC][edge], receiver_timing=True, c1_F=np.full((2, 2), 1e-15),
                                      c2_F=np.full((2, 2), 2e-15))
    return res


def test_an_edge_left_out_loses_its_tables_and_the_other_edge_keeps_its_own():
    cell, res, hdr = _cell_and_results()
    res = _with_receiver_timing(res)
    whole = liberty.cell_text(cell, res, hdr)
    arc_level = 'receiver_capacitance1_{} ("delay_template'
    # the rise table is reached from a falling input, the fall table from a rising one
    assert whole.count(arc_level.format("fall")) == 1 and whole.count(arc_level.format("rise")) == 1
    for gone, kept in (("rise", "fall"), ("fall", "rise")):
        in_gone, in_kept = ("fall", "rise") if gone == "rise" else ("rise", "fall")
        text = liberty.cell_text(cell, res, hdr, edges_left_out=frozenset({(ARC, gone)}))
        for name in (f"cell_{gone}", f"{gone}_transition", f"output_current_{gone}", arc_level.format(in_gone)):
            assert name not in text, name
        for name in (f"cell_{kept}", f"{kept}_transition", f"output_current_{kept}", arc_level.format(in_kept)):
            assert text.count(name) == 1, name
        assert text.count("timing ()") == 1
        # the pin-level receiver model of the input stays
        assert text.count('receiver_capacitance1_rise ("receiver_cap_template') == 1
        assert text.count('receiver_capacitance1_fall ("receiver_cap_template') == 1


def test_both_edges_left_out_drop_the_timing_group():
    cell, res, hdr = _cell_and_results()
    text = liberty.cell_text(cell, res, hdr, edges_left_out=frozenset({(ARC, "rise"), (ARC, "fall")}))
    assert "timing ()" not in text and "cell_" not in text and "output_current" not in text
    assert 'pin ("Y")' in text and 'function : "!A";' in text
    assert liberty.cell_text(cell, res, hdr, edges_left_out=frozenset({("B_Y_negative_unate", "rise")})) == \
        liberty.cell_text(cell, res, hdr)


def test_an_edge_and_an_output_current_group_left_out_together():
    cell, res, hdr = _cell_and_results()
    text = liberty.cell_text(cell, res, hdr, frozenset({(ARC, "fall")}), edges_left_out=frozenset({(ARC, "rise")}))
    assert "cell_rise" not in text and "output_current" not in text
    assert text.count("cell_fall") == 1 and text.count("fall_transition") == 1


def _header(hdr):
    return dataclasses.replace(hdr, thresholds={f"{k}_{e}": v for k, v in (
        ("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0), ("slew_lower_threshold_pct", 20.0),
        ("slew_upper_threshold_pct", 80.0)) for e in ("rise", "fall")})


CASE_CORNER = {"name": CORNER, "vdd_V": 1.8, "temp_C": 25.0}


def test_the_library_leaves_out_the_edges_of_its_own_cell_only_and_the_reader_sees_which_are_there(tmp_path):
    cell, res, hdr = _cell_and_results()
    hdr = _header(hdr)
    both = {(CELL, ARC, "rise"), (CELL, ARC, "fall")}
    wanted = both | {(CELL, "B_Y_negative_unate", "rise")}
    path = tmp_path / "lib.lib"
    for gone, present in ((set(), both), ({(CELL, ARC, "rise")}, {(CELL, ARC, "fall")}),
                          ({(CELL, ARC, "fall")}, {(CELL, ARC, "rise")}), (both, set()),
                          ({("sky130_fd_sc_hd__inv_2", ARC, "rise")}, both)):
        liberty.write_library(path, "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case",
                              edges_left_out=frozenset(gone))
        assert ccs_sta.edges_present(path, wanted) == present, gone
    # cell_rise is what counts, not the rise_transition beside it
    liberty.write_library(path, "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case")
    text = path.read_text()
    start = text.index("      cell_rise (")
    path.write_text(text[:start] + text[text.index("      rise_transition (", start):])
    assert ccs_sta.edges_present(path, wanted) == {(CELL, ARC, "fall")}
    with pytest.raises(liberty.LibertyReadError):
        ccs_sta.edges_present(tmp_path / "absent.lib", wanted)


def _characterised(hdr, cell, res):
    for edge in ("rise", "fall"):
        res["arcs"][ARC][edge]["points"] = [dict(p, at=(0, 0), state="none", transition_state="none")
                                            for p in res["arcs"][ARC][edge]["points"]]
    for (pin, edge), rt in res["receiver"].items():
        rt.update(states=["none", "none"], arc=ARC, out_edge="fall" if edge == "rise" else "rise", load_F=1e-15)
    return {CORNER: {"header": hdr, "cells": {CELL: cell}, "corner": CASE_CORNER, "results": {CELL: res},
                     "screen": [], "cache": {"hits": 0, "runs": 0}}}


def stub_characterise(monkeypatch, edges=(), receivers=()):
    """cmd_characterise on inv_1's stand-in results, with these edge and receiver rows and no group row."""
    from overtime import characterise, cli, corners
    cell, res, hdr = _cell_and_results()
    out = _characterised(_header(hdr), cell, res)
    monkeypatch.setattr(cli, "corner_netlists", lambda *args: {})
    monkeypatch.setattr(characterise, "characterise_corners", lambda *args: out)
    monkeypatch.setattr(corners, "cell_set", lambda name: [CELL])
    monkeypatch.setattr(liberty, "load_left_out", lambda: [])
    monkeypatch.setattr(liberty, "load_receiver_left_out", lambda: list(receivers))
    monkeypatch.setattr(liberty, "load_edges_left_out", lambda: list(edges))
    return cell, res, hdr


def test_characterise_writes_no_table_or_thinning_row_of_a_left_out_edge_and_the_nldm_library_has_them_all(
        tmp_path, monkeypatch):
    from overtime import cli
    cell, res, hdr = stub_characterise(monkeypatch, [edge_row(), edge_row(corner="tt_125C_1v80", edge="fall")])
    args = argparse.Namespace(set="sample", corner=[CORNER], build=str(tmp_path), jobs=1)
    assert cli.cmd_characterise(args) == 0

    lib = tmp_path / "lib" / "sample"
    for path in (lib / CORNER / f"{CELL}.lib", lib / "merged" / f"{CORNER}.lib"):
        text = path.read_text()
        assert "cell_rise" not in text and "output_current_rise" not in text, path
        assert "cell_fall" in text and "output_current_fall" in text, path
    full = (lib / "merged_full" / f"{CORNER}.lib").read_text()
    assert all(name in full for name in ("cell_rise", "cell_fall", "output_current_rise", "output_current_fall"))
    nldm = (lib / "merged_nldm" / f"{CORNER}.lib").read_text()
    assert "cell_rise" in nldm and "cell_fall" in nldm
    assert "output_current_rise" not in nldm and "output_current_fall" not in nldm
    thinning = list(csv.DictReader((lib / CORNER / liberty.THINNING_FILE).open()))
    assert [r["edge"] for r in thinning] == ["fall"]


# --------------------------------------------------------------------------------------------------
# OpenSTA on a library with an edge left out
# --------------------------------------------------------------------------------------------------

# made-up pulses after tests/cases/sta/ccs_cells.lib: (reference time, first time, step) in ns per grid point,
# each vector flat then falling to zero over five points and holding C x 1.8 V
PULSE = {(0.05, 0.005): (0.03, 0.035, 0.015), (0.05, 0.05): (0.03, 0.035, 0.075),
         (0.5, 0.005): (0.3, 0.28, 0.03), (0.5, 0.05): (0.3, 0.28, 0.09)}


def _sta_case():
    grid = kit.Table(np.array([0.05, 0.5]), np.array([0.005, 0.05]))
    arc = kit.Arc("A", "Y", "negative_unate", "combinational", None, grid, grid)
    cell = kit.Cell(CELL, 3.75, {"A": kit.Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
                                 "Y": kit.Pin("Y", "output", "!A", 0.05, 1.5, "VPWR", "VGND")}, [], [arc])

    def table(delay_ns, trans_ns, sign, in_edge):
        vectors = [{"reference_time_s": ref * 1e-9, "slew_s": slew * 1e-9, "load_F": load * 1e-12,
                    "i_t": [(first + k * step) * 1e-9 for k in range(5)],
                    "i_a": [sign * load * 1.8 / (2.5 * step) * f * 1e-3 for f in (1, 1, 2 / 3, 1 / 3, 0)],
                    "thin_error_of_peak": 0.0, "thin_error_of_charge": 0.0}
                   for (slew, load), (ref, first, step) in PULSE.items()]
        return {"index_1": grid.index_1, "index_2": grid.index_2, "delay_s": np.array(delay_ns) * 1e-9,
                "trans_s": np.array(trans_ns) * 1e-9, "points": vectors, "receiver_timing": False, "in_edge": in_edge}

    res = {"pins": {"A": {"capacitance_F": 2e-15, "rise_capacitance_F": 2e-15, "fall_capacitance_F": 2e-15}},
           "arcs": {arc.key: {"arc": arc,
                              "rise": table([[0.03, 0.15], [0.09, 0.22]], [[0.04, 0.25], [0.12, 0.3]], 1, "fall"),
                              "fall": table([[0.025, 0.12], [0.08, 0.19]], [[0.03, 0.2], [0.1, 0.26]], -1, "rise")}},
           "receiver": {("A", e): {"index_1": grid.index_1, "c1_F": np.full(2, 2e-15), "c2_F": np.full(2, 2e-15)}
                        for e in ("rise", "fall")}}
    hdr = _header(kit.Header("1ns", "1V", "1mA", "1nW", "1kohm", (1.0, "pf"), {}, 1.0, 1.8, 1.5))
    return cell, res, hdr


def _read_back(path, tmp_path):
    script = tmp_path / f"read_{path.stem}.tcl"
    script.write_text(f"read_liberty {{{path.resolve()}}}\nreport_lib_cell {CELL}\n")
    return sta.run_sta(script)


def test_opensta_reads_a_library_with_an_edge_left_out_and_times_the_edge_kept(tmp_path):
    cell, res, hdr = _sta_case()
    whole = liberty.write_library(tmp_path / "whole.lib", "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case")
    one = liberty.write_library(tmp_path / "one.lib", "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case",
                                edges_left_out=frozenset({(CELL, ARC, "rise")}))
    out = _read_back(one, tmp_path)
    assert not re.search(r"^\s*(Warning|Error)", out, re.M), out
    # OpenSTA's arc lines give the input edge, then the output edge
    assert re.findall(r"^\s+([v^] -> [v^])$", out, re.M) == ["^ -> v"], out
    assert sorted(re.findall(r"^\s+([v^] -> [v^])$", _read_back(whole, tmp_path), re.M)) == ["^ -> v", "v -> ^"]

    cells = {CELL: cell}
    fall = unseen.Point(CORNER, CELL, ARC, "fall", "none", 0, 0.2, 0.01, 300.0, 0.015)
    calculators = (*sta.CALCULATORS, sta.NLDM_CALCULATOR)
    pi_net = sta.run_corner([fall], cells, one, tmp_path / "one", calculators)
    lumped = sta.run_corner([fall], cells, one, tmp_path / "one_lumped", calculators, lumped=True)
    # the edge kept is timed as on the library with both edges, its CCS model read on the pi net
    assert pi_net == sta.run_corner([fall], cells, whole, tmp_path / "whole", calculators)
    assert lumped == sta.run_corner([fall], cells, whole, tmp_path / "whole_lumped", calculators, lumped=True)
    assert pi_net[("ccs_ceff", fall.id)]["ccs"] and pi_net[("prima", fall.id)]["ccs"]
    assert not pi_net[(sta.NLDM_CALCULATOR, fall.id)]["ccs"]
    # on one capacitor the NLDM calculator gives the table's own value, the lumped figure's: at slew 0.2 ns and
    # 0.025 pF, 1/3 and 4/9 into the grid, 10/27 x 25 + 5/27 x 80 + 8/27 x 120 + 4/27 x 190 = 87.78 ps
    tables = ccs_sta.library_tables(one, {(CELL, ARC, "fall")})
    spice = {ccs_sta.lumped_point(fall).id: {"delay_s": 87.0e-12, "slew_s": 1e-10}}
    table_s = ccs_sta.lumped_figure(fall, tables, spice).table_s
    assert table_s == pytest.approx(87.7778e-12, abs=1e-16)
    assert lumped[(sta.NLDM_CALCULATOR, fall.id)]["delay_s"] == pytest.approx(table_s, abs=sta.PRINT_STEP * 1e-9)


def test_opensta_finds_no_path_through_an_edge_left_out(tmp_path):
    cell, res, hdr = _sta_case()
    one = liberty.write_library(tmp_path / "one.lib", "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case",
                                edges_left_out=frozenset({(CELL, ARC, "rise")}))
    rise = unseen.Point(CORNER, CELL, ARC, "rise", "none", 0, 0.2, 0.01, 300.0, 0.015)
    for calculators in (sta.CALCULATORS, (sta.NLDM_CALCULATOR,)):
        for lumped in (False, True):
            with pytest.raises(sta.StaError, match="line not understood: 'No paths found.'"):
                sta.run_corner([rise], {CELL: cell}, one, tmp_path / "rise", calculators, lumped=lumped)

    # with both edges gone the arc is gone: the library reads, and the point script finds no graph edge
    neither = liberty.write_library(tmp_path / "neither.lib", "case", hdr, CASE_CORNER, [cell], {CELL: res}, "case",
                                    edges_left_out=frozenset({(CELL, ARC, "rise"), (CELL, ARC, "fall")}))
    out = _read_back(neither, tmp_path)
    assert not re.search(r"^\s*(Warning|Error)", out, re.M) and "Timing arcs" not in out, out
    for edge in ("rise", "fall"):
        with pytest.raises(sta.StaError, match="0 negative_unate edges from u0/A to u0/Y"):
            sta.run_corner([dataclasses.replace(rise, edge=edge)], {CELL: cell}, neither, tmp_path / edge)


# --------------------------------------------------------------------------------------------------
# The gate on a build with a listed edge
# --------------------------------------------------------------------------------------------------

def test_the_gate_judges_a_listed_edge_on_the_library_that_still_has_it(tmp_path, monkeypatch):
    calls = []
    kw = _fake_build(tmp_path, monkeypatch, edge={}, calls=calls)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert rep.ok, rep.text()
    detail = dict((i, d) for i, _, d in rep.items)
    assert "left out, listed" in detail[f"written:prima:{GROUP}/fall"]
    assert f"written:ccs_ceff:{GROUP}/fall" in detail
    # the edge is timed on merged_nldm under the CCS calculators, never on the published library
    timed = {(kind, calc) for kind, calc, pid in calls if f"{GROUP}/fall/" in pid}
    assert ("merged_nldm", "prima") in timed and not any(kind == "merged" for kind, _ in timed)
    assert any(n.startswith("not judged: dmp_ceff_elmore") for n in rep.notes)
    from overtime.characterise import load_cells
    from overtime.corners import cell_set
    drawn = unseen.read_all(kw["points_path"], kw["review_path"])
    chosen = unseen.select(drawn, load_cells(cell_set("sample"))[1], [CORNER], unseen.load_settings())
    groups = len({(p.cell, p.arc, p.edge) for p in chosen})
    assert f"{CORNER}: the written libraries keep {groups - 1} of {groups} arc edges" in " ".join(rep.notes)


@pytest.mark.parametrize("listed, table_ps, ok", [("reduction", 104.0, True), ("table", 104.0, False),
                                                  ("table", 106.0, True), ("reduction", 106.0, False)])
def test_the_gate_compares_a_listed_edge_s_cause_with_its_lumped_run(tmp_path, monkeypatch, listed, table_ps, ok):
    kw = _fake_build(tmp_path, monkeypatch, edge={"misses": listed, "lumped_table_ps": table_ps},
                     fall_table_ps=table_ps)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert rep.ok is ok, rep.text()
    if not ok:
        assert failed(rep) == [f"written:prima:{GROUP}/fall:lumped"], rep.text()


def test_an_edge_row_without_its_group_row_is_an_error_of_the_gate(tmp_path, monkeypatch):
    # the group rows of the other edge at this corner and of this edge at tt_125C_1v80 do not stand for it
    kw = _fake_build(tmp_path, monkeypatch, edge={}, edge_group=False)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert rep.errors == [f"left-out edge {GROUP}/fall under prima has no [[group]] row, so its written library "
                          "would carry CCS"], rep.text()
    kw = _fake_build(tmp_path, monkeypatch, edge={})
    assert ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw).ok


def test_a_listed_edge_still_in_the_published_library_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, edge={}, edge_still_written=True)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok
    assert any(e.startswith(f"{GROUP}/fall: left out but its cell_fall table is in") for e in rep.errors), rep.errors


def test_a_written_library_miss_without_a_row_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, written_miss=True)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert failed(rep) == [f"written:prima:{GROUP}/rise"], rep.text()


def test_a_listed_edge_whose_point_is_not_of_the_run_is_an_error(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, edge={"point": f"{GROUP}/fall/none/99"})
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok and any(f"listed edge point {GROUP}/fall/none/99 is not a point of this run" in e
                              for e in rep.errors), rep.errors


def test_a_point_that_takes_ccs_on_the_nldm_library_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, edge={}, nldm_ccs=True)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok
    assert any(e.endswith(f"took CCS under prima on {tmp_path}/lib/sample/merged_nldm/{CORNER}.lib, which has no "
                          "output_current group") for e in rep.errors), rep.errors
