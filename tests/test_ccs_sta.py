"""The ccs_sta gate's judgement, its left-out list and the writer that honours it."""
import math
from pathlib import Path

import numpy as np

import pytest

from overtime import kit, liberty, unseen
from overtime.checks import ccs_sta

CORNER, CELL, ARC = "tt_025C_1v80", "sky130_fd_sc_hd__inv_1", "A_Y_negative_unate"


def pt(index=0, edge="rise", arc=ARC):
    return unseen.Point(CORNER, CELL, arc, edge, "none", index, 0.0321, 0.001, 300.0, 0.002)


def results(pairs, ccs=True, calculators=("ccs_ceff", "prima")):
    """pairs: [(point, ngspice delay ps, OpenSTA delay ps)] -> the gate's inputs."""
    spice = {p.id: {"delay_s": d * 1e-12, "slew_s": 50e-12} for p, d, _ in pairs}
    sta = {(c, p.id): {"delay_s": s * 1e-12, "slew_s": 51e-12, "ccs": ccs} for p, _, s in pairs for c in calculators}
    return [p for p, _, _ in pairs], spice, sta


def judge(pairs, left_out=(), **kw):
    return ccs_sta.judge(*results(pairs, **kw), list(left_out), [CORNER])


@pytest.mark.parametrize("spice_ps, sta_ps, ok", [
    (100.0, 104.99, True), (100.0, 105.01, False), (100.0, 95.01, True), (100.0, 94.99, False),   # 5 %
    (20.0, 21.99, True), (20.0, 22.01, False), (20.0, 18.01, True), (20.0, 17.99, False),        # 2 ps
    (-10.0, -8.01, True), (-10.0, -12.01, False)])                                              # a negative delay
def test_the_bound_is_5_percent_or_2_ps_whichever_is_larger(spice_ps, sta_ps, ok):
    rep = judge([(pt(), spice_ps, sta_ps)])
    assert rep.ok is ok, rep.text(True)
    assert len(rep.items) == 2                       # one per calculator


def test_an_error_of_exactly_the_bound_passes():
    assert judge([(pt(), 0.0, 2.0)]).ok and judge([(pt(), 0.0, -2.0)]).ok
    assert not judge([(pt(), 0.0, 2.0000001)]).ok


def test_the_worst_point_is_picked_in_either_order():
    a, b = (pt(0), 100.0, 104.0), (pt(1), 20.0, 23.0)       # 0.8 and 1.5 of their bounds
    for pairs in ([a, b], [b, a]):
        rep = judge(pairs)
        assert not rep.ok
        assert all(pt(1).id in detail for _, _, detail in rep.items), rep.text(True)
    errs = [ccs_sta.PointError(pt(k), "prima", s * 1e-12, d * 1e-12, 1, 1, True)
            for k, (d, s) in enumerate([(100.0, 104.0), (100.0, 96.0), (100.0, 93.0)])]
    assert ccs_sta.worst(errs).point.index == 2
    assert ccs_sta.worst(errs[::-1]).point.index == 2
    assert ccs_sta.worst(errs[:2]).point.index == 0           # equal errors: the first
    with pytest.raises(ValueError):
        ccs_sta.worst([])


def test_a_point_that_fell_back_to_the_tables_fails_even_when_its_delay_agrees():
    rep = judge([(pt(), 100.0, 100.0)], ccs=False)
    assert not rep.ok and "fell back to the NLDM tables" in rep.items[0][2]


def test_a_point_whose_far_end_search_failed_is_judged_on_its_driver_pin_delay_and_noted():
    points, spice, sta = results([(pt(0), 100.0, 104.0), (pt(1), 100.0, 106.0)])
    sta[("ccs_ceff", pt(1).id)]["load_failed"] = True
    rep = ccs_sta.judge(points, spice, sta, [], [CORNER])
    assert not rep.ok and all(pt(1).id in detail for _, _, detail in rep.items)
    assert [n for n in rep.notes if "far end" in n] == [
        "ccs_ceff: at 1 point(s) the search for the far end's delay threshold failed and OpenSTA took the Elmore "
        "delay for the wire; the cell delay at the driver pin is set before that search and is judged (first "
        f"{pt(1).id})"]
    assert not any("far end" in n for n in judge([(pt(0), 100.0, 104.0)]).notes)


def test_a_missing_result_is_an_error():
    points, spice, sta = results([(pt(0), 100.0, 100.0), (pt(1), 100.0, 100.0)])
    del sta[("prima", pt(1).id)]
    rep = ccs_sta.judge(points, spice, sta, [], [CORNER])
    assert not rep.ok and any("no OpenSTA result under prima" in e for e in rep.errors)
    points, spice, sta = results([(pt(0), 100.0, 100.0)])
    rep = ccs_sta.judge(points, {}, sta, [], [CORNER])
    assert not rep.ok and any("no ngspice result" in e for e in rep.errors)


def test_each_arc_and_edge_is_its_own_item():
    rep = judge([(pt(0, "rise"), 100.0, 100.0), (pt(0, "fall"), 100.0, 110.0)])
    failed = [item for item, ok, _ in rep.items if not ok]
    assert sorted(failed) == [f"{c}:{CORNER}/{CELL}/{ARC}/fall" for c in ("ccs_ceff", "prima")]


def row(**kw):
    r = {"corner": CORNER, "cell": CELL, "arc": ARC, "edge": "rise", "calculator": "prima", "error_pct": 8.0,
         "error_ps": 8.0, "point": pt(0).id}
    r.update(kw)
    return r


def judge_each(spice_ps, sta_ps, left_out=()):
    """One point, OpenSTA's delay per calculator ({calculator: ps})."""
    points, spice, sta = results([(pt(0), spice_ps, 0.0)])
    for calc, ps in sta_ps.items():
        sta[(calc, pt(0).id)]["delay_s"] = ps * 1e-12
    return ccs_sta.judge(points, spice, sta, list(left_out), [CORNER])


def failed(rep):
    return sorted(item for item, ok, _ in rep.items if not ok)


def test_a_listed_group_passes_only_while_it_still_misses_by_the_listed_error():
    both = [row(), row(calculator="ccs_ceff")]
    assert judge([(pt(0), 100.0, 108.0)], both).ok
    # now within the bound: the list is stale
    rep = judge([(pt(0), 100.0, 104.0)], [row(error_pct=4.0, error_ps=4.0), row(calculator="ccs_ceff", error_pct=4.0,
                                                                                 error_ps=4.0)])
    assert not rep.ok and "take it off the list" in rep.text()
    # moved by more than 0.1 ps, or by more than 0.1 % of the listed per cent
    for bad in (row(error_ps=7.89), row(error_pct=7.99), row(error_pct=8.01, error_ps=8.0)):
        rep = judge([(pt(0), 100.0, 108.0)], [bad, row(calculator="ccs_ceff")])
        assert failed(rep) == [f"prima:{CORNER}/{CELL}/{ARC}/rise"], rep.text(True)
    assert judge([(pt(0), 100.0, 108.0)], [row(error_ps=7.91), row(calculator="ccs_ceff")]).ok
    assert judge([(pt(0), 100.0, 108.0)], [row(error_pct=7.9925), row(calculator="ccs_ceff")]).ok


def test_each_calculator_of_a_group_is_judged_against_its_own_row():
    item = f"{CORNER}/{CELL}/{ARC}/rise"
    ceff, prima = row(calculator="ccs_ceff", error_pct=12.0, error_ps=12.0), row()
    for rows in ([ceff, prima], [prima, ceff]):
        assert judge_each(100.0, {"ccs_ceff": 112.0, "prima": 108.0}, rows).ok
        # the two rows swapped: each calculator now meets the other's error
        swapped = [dict(ceff, calculator="prima"), dict(prima, calculator="ccs_ceff")]
        rep = judge_each(100.0, {"ccs_ceff": 112.0, "prima": 108.0}, swapped)
        assert failed(rep) == [f"ccs_ceff:{item}", f"prima:{item}"], rep.text(True)
    # one row moved: that calculator's item alone fails
    rep = judge_each(100.0, {"ccs_ceff": 112.0, "prima": 108.2}, [ceff, prima])
    assert failed(rep) == [f"prima:{item}"], rep.text(True)
    rep = judge_each(100.0, {"ccs_ceff": 111.8, "prima": 108.0}, [ceff, prima])
    assert failed(rep) == [f"ccs_ceff:{item}"], rep.text(True)


def test_a_calculator_without_its_own_row_must_pass_on_a_group_listed_under_the_other():
    item = f"{CORNER}/{CELL}/{ARC}/rise"
    for listed, other in (("prima", "ccs_ceff"), ("ccs_ceff", "prima")):
        rows = [row(calculator=listed)]
        # the other calculator just past its bound with no row of its own fails
        rep = judge_each(100.0, {listed: 108.0, other: 105.01}, rows)
        assert failed(rep) == [f"{other}:{item}"], rep.text(True)
        detail = dict((i, d) for i, _, d in rep.items)[f"{other}:{item}"]
        assert f"misses with no row of its own (listed under {listed})" in detail
        assert not any("left out under" in n for n in rep.notes)
        # within its bound it passes, and once it has its own row its miss is listed
        assert judge_each(100.0, {listed: 108.0, other: 104.99}, rows).ok
        assert judge_each(100.0, {listed: 108.0, other: 105.01},
                          rows + [row(calculator=other, error_pct=5.01, error_ps=5.01)]).ok


def test_a_listed_group_at_exactly_its_bound_now_passes_and_is_stale():
    rep = judge([(pt(0), 0.0, 2.0)], [row(error_pct=math.inf, error_ps=2.0)])
    assert not rep.ok and "take it off the list" in rep.text()


def test_the_figures_per_calculator_and_corner_name_each_calculators_own_worst_point():
    points, spice, sta = results([(pt(0), 100.0, 104.0), (pt(1), 100.0, 101.0)])
    sta[("prima", pt(1).id)]["delay_s"] = 103e-12
    sta[("ccs_ceff", pt(0).id)]["delay_s"] = 100e-12
    rep = ccs_sta.judge(points, spice, sta, [], [CORNER])
    notes = {n.split(":")[0]: n for n in rep.notes}
    assert f"+1.00% (+1.00 ps: OpenSTA 101.00 ps, ngspice 100.00 ps) at {pt(1).id} (" in notes[f"ccs_ceff {CORNER}"]
    assert f"+4.00% (+4.00 ps: OpenSTA 104.00 ps, ngspice 100.00 ps) at {pt(0).id} (" in notes[f"prima {CORNER}"]
    # the slew figure beside it: 51 ps against 50 ps
    assert "slew error +2.00%" in rep.text(True)


def test_a_group_at_exactly_its_bound_is_not_drafted():
    errors = {("prima", (CORNER, CELL, ARC, "rise")): [ccs_sta.PointError(pt(0), "prima", 2e-12, 0.0, 1, 1, True)]}
    assert ccs_sta.draft_rows(errors) == []


def test_the_gate_fails_on_a_build_without_its_libraries(tmp_path):
    from overtime.corners import cell_set
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "tt.spice").write_text("* models\n")
    for corner in (CORNER, "tt_125C_1v80"):
        for cell in cell_set("sample"):
            net = tmp_path / "netlists" / corner / f"{cell}.sp"
            net.parent.mkdir(parents=True, exist_ok=True)
            net.write_text(f".subckt {cell}\n.ends\n")
    pending = tmp_path / "pending"
    pending.write_text("\n# a comment\n\n")
    rows = write_rows(tmp_path, "# none\n")
    rep = ccs_sta.run("sample", [CORNER], tmp_path, pending, left_out_path=rows)
    assert not rep.ok and any("3 file(s) missing" in e and f"merged/{CORNER}.lib" in e for e in rep.errors), rep.text()

    # the sample set times the written library at tt_025C_1v80, so its merged_nldm library is wanted there alone
    for kind in ("merged", "merged_full"):
        for corner in (CORNER, "tt_125C_1v80"):
            (tmp_path / "lib" / "sample" / kind).mkdir(parents=True, exist_ok=True)
            (tmp_path / "lib" / "sample" / kind / f"{corner}.lib").write_text("/* stand-in */\n")
    rep = ccs_sta.run("sample", [CORNER], tmp_path, pending, left_out_path=rows)
    assert any("1 file(s) missing" in e and f"merged_nldm/{CORNER}.lib" in e for e in rep.errors), rep.text()
    rep = ccs_sta.run("sample", ["tt_125C_1v80"], tmp_path, pending, left_out_path=rows)
    assert not any("file(s) missing" in e for e in rep.errors), rep.text()


def test_a_listed_group_without_points_is_an_error():
    rep = judge([(pt(0), 100.0, 100.0)], [row(arc="B_Y_negative_unate")])
    assert not rep.ok and any("has no unseen point" in e for e in rep.errors)


def test_listed_groups_and_pending_rows_match_one_to_one():
    key = f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise/prima"
    assert ccs_sta.pending_problems([row()], f"# c\n\n{key}   prima +8 %\n") == []
    assert ccs_sta.pending_problems([row()], "overtime:cells:x   y\n") == [f"{key} is left out but has no row on "
                                                                          "signoff/pending"]
    assert ccs_sta.pending_problems([], f"{key}   prima +8 %\n") == [f"signoff/pending row {key} names no "
                                                                     "left-out row"]
    # one line per calculator: a row under ccs_ceff is not covered by the prima line
    ceff = key.replace("/prima", "/ccs_ceff")
    assert ccs_sta.pending_problems([row(), row(calculator="ccs_ceff")], f"{key}   prima +8 %\n") == [
        f"{ceff} is left out but has no row on signoff/pending"]
    assert ccs_sta.pending_problems([row(calculator="ccs_ceff")], f"{key}   prima +8 %\n") == [
        f"{ceff} is left out but has no row on signoff/pending", f"signoff/pending row {key} names no left-out row"]
    # a line without its calculator names no row
    old = key.removesuffix("/prima")
    assert ccs_sta.pending_problems([row()], f"{old}   prima +8 %\n") == [
        f"{key} is left out but has no row on signoff/pending", f"signoff/pending row {old} names no left-out row"]


def test_listed_edges_and_pending_rows_match_one_to_one():
    edge = f"overtime:arc_edge:{CORNER}/{CELL}/{ARC}/fall/prima"
    group = f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise/prima"
    text = f"{group}   prima +8 %\n{edge}   written library -9 %\n"
    assert ccs_sta.pending_problems([row()], text, [row(edge="fall")]) == []
    # an edge row missing from pending
    assert ccs_sta.pending_problems([row()], f"{group}   prima +8 %\n", [row(edge="fall")]) == [
        f"{edge} is left out but has no row on signoff/pending"]
    # a pending edge row that names no row
    assert ccs_sta.pending_problems([row()], text) == [f"signoff/pending row {edge} names no left-out row"]
    # the two prefixes do not stand in for each other
    as_group = f"overtime:ccs:{CORNER}/{CELL}/{ARC}/fall/prima"
    assert ccs_sta.pending_problems([], f"{as_group}   written library -9 %\n", [row(edge="fall")]) == [
        f"{edge} is left out but has no row on signoff/pending",
        f"signoff/pending row {as_group} names no left-out row"]


def test_a_left_out_group_must_fall_back_on_the_published_library():
    points, _, sta = results([(pt(0), 100.0, 100.0), (pt(0, "fall"), 100.0, 100.0)], ccs=False)
    assert ccs_sta.published_problems(points, sta, [row()]) == []
    sta[("prima", pt(0).id)]["ccs"] = True
    assert ccs_sta.published_problems(points, sta, [row()]) == [
        f"{pt(0).id}: took CCS under prima on the published library, whose group is left out"]
    del sta[("ccs_ceff", pt(0).id)]
    assert any("no OpenSTA result" in p for p in ccs_sta.published_problems(points, sta, [row()]))


# --------------------------------------------------------------------------------------------------
# The list and the writer
# --------------------------------------------------------------------------------------------------

def write_rows(tmp_path, text):
    f = tmp_path / "left_out.toml"
    f.write_text(text)
    return f


def toml_row(**kw):
    r = row(**kw)
    return "[[group]]\n" + "".join(f"{k} = {v!r}\n".replace("'", '"') for k, v in r.items())


def test_the_list_reads_and_refuses_a_garbled_row(tmp_path):
    assert liberty.load_left_out(write_rows(tmp_path, toml_row())) == [row()]
    assert liberty.load_left_out(write_rows(tmp_path, "# none\n")) == []
    # one group under both calculators is two rows; the same calculator twice is one row too many
    both = toml_row() + toml_row(calculator="ccs_ceff")
    assert liberty.load_left_out(write_rows(tmp_path, both)) == [row(), row(calculator="ccs_ceff")]
    with pytest.raises(ValueError, match="listed twice"):
        liberty.load_left_out(write_rows(tmp_path, both + toml_row(calculator="ccs_ceff", error_pct=9.0)))
    with pytest.raises(FileNotFoundError):
        liberty.load_left_out(tmp_path / "absent.toml")
    for bad in (toml_row(edge="both"), toml_row().replace('calculator = "prima"\n', ""),
                toml_row() + "extra = 1\n", toml_row(error_ps="8"), toml_row() + toml_row()):
        with pytest.raises(ValueError):
            liberty.load_left_out(write_rows(tmp_path, bad))
    assert liberty.left_out_at([row()], CORNER) == {(CELL, ARC, "rise")}
    assert liberty.left_out_at([row()], "tt_125C_1v80") == frozenset()


def test_the_committed_list_reads_and_matches_signoff_pending():
    root = Path(__file__).resolve().parent.parent
    rows, edges = liberty.load_left_out(), liberty.load_edges_left_out()
    assert ccs_sta.pending_problems(rows, (root / "signoff" / "pending").read_text(), edges) == []


def _cell_and_results():
    import numpy as np
    grid = kit.Table(np.array([0.01, 0.1]), np.array([0.001, 0.01]))
    arc = kit.Arc("A", "Y", "negative_unate", "combinational", None, grid, grid)
    cell = kit.Cell(CELL, 3.75, {"A": kit.Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
                                 "Y": kit.Pin("Y", "output", "!A", 0.1, 1.5, "VPWR", "VGND")}, [], [arc])
    pts = [{"reference_time_s": 1e-11, "slew_s": 1e-11, "load_F": 1e-15, "i_t": [1e-11, 2e-11], "i_a": [1e-5, 2e-5],
            "thin_error_of_peak": 0.001, "thin_error_of_charge": 0.0001}]
    table = {"index_1": grid.index_1, "index_2": grid.index_2, "delay_s": np.full((2, 2), 1e-11),
             "trans_s": np.full((2, 2), 2e-11), "points": pts, "receiver_timing": False}
    receiver = {("A", edge): {"index_1": grid.index_1, "c1_F": np.full(2, 1e-15), "c2_F": np.full(2, 2e-15)}
                for edge in ("rise", "fall")}
    res = {"pins": {"A": {"capacitance_F": 1e-15, "rise_capacitance_F": 1e-15, "fall_capacitance_F": 1e-15}},
           "arcs": {arc.key: {"arc": arc, "rise": dict(table, in_edge="fall"), "fall": dict(table, in_edge="rise")}},
           "receiver": receiver}
    hdr = kit.Header("1ns", "1V", "1uA", "1nW", "1kohm", (1.0, "pf"), {}, 1.0, 1.8, 1.5)
    return cell, res, hdr


def test_the_writer_leaves_out_exactly_the_listed_output_current_group():
    cell, res, hdr = _cell_and_results()
    whole = liberty.cell_text(cell, res, hdr)
    assert whole.count("output_current_rise") == 1 and whole.count("output_current_fall") == 1
    text = liberty.cell_text(cell, res, hdr, frozenset({(ARC, "fall")}))
    assert text.count("output_current_rise") == 1 and "output_current_fall" not in text
    assert text.count("cell_fall") == 1 and text.count("fall_transition") == 1
    text = liberty.cell_text(cell, res, hdr, frozenset({("B_Y_negative_unate", "fall")}))
    assert text == whole


def draft_err(calc, index, edge, spice_ps, sta_ps):
    return ccs_sta.PointError(pt(index, edge), calc, sta_ps * 1e-12, spice_ps * 1e-12, 1, 1, True)


def test_the_draft_lists_every_calculator_that_misses_a_group(tmp_path):
    from overtime.checks import pending
    rise = (CORNER, CELL, ARC, "rise")
    fall = (CORNER, CELL, ARC, "fall")
    for a, b in (((100.0, 107.0), (100.0, 112.0)), ((100.0, 112.0), (100.0, 107.0))):
        errors = {("ccs_ceff", rise): [draft_err("ccs_ceff", 0, "rise", *a)],
                  ("prima", rise): [draft_err("prima", 0, "rise", *b)],
                  ("ccs_ceff", fall): [draft_err("ccs_ceff", 0, "fall", 100.0, 104.0)],
                  ("prima", fall): [draft_err("prima", 0, "fall", 100.0, 96.0)]}
        rows = ccs_sta.draft_rows(errors)
        assert [(r["edge"], r["calculator"], r["error_pct"]) for r in rows] == [
            ("rise", "ccs_ceff", a[1] - 100.0), ("rise", "prima", b[1] - 100.0)]
        toml, text = ccs_sta.draft_text(rows, [], {pt(0).id: pt(0)})
        lines = text.splitlines()
        assert [line.split()[0] for line in lines] == [f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise/{c}"
                                                       for c in ("ccs_ceff", "prima")]
        assert f"{a[1] - 100.0:+.2f} %" in lines[0] and f"{b[1] - 100.0:+.2f} %" in lines[1]
        assert all("unseen point 0 (slew 0.0321 ns, c2 1 fF, rpi 300 ohm, c1 2 fF)" in line for line in lines)

        # the draft reads back as the list and its pending lines pass the screen
        assert liberty.load_left_out(write_rows(tmp_path, toml)) == rows
        assert ccs_sta.pending_problems(rows, text) == []
        (tmp_path / "pending").write_text(text)
        assert pending.check(tmp_path / "pending", [CELL]).ok


def test_a_group_missed_under_one_calculator_alone_is_drafted_under_it_alone():
    rise = (CORNER, CELL, ARC, "rise")
    for calc, other in (("ccs_ceff", "prima"), ("prima", "ccs_ceff")):
        errors = {(calc, rise): [draft_err(calc, 0, "rise", 100.0, 105.01)],
                  (other, rise): [draft_err(other, 0, "rise", 100.0, 104.99)]}
        assert [r["calculator"] for r in ccs_sta.draft_rows(errors)] == [calc]


def test_the_thinning_file_has_no_row_for_a_left_out_group(tmp_path):
    import csv
    cell, res, hdr = _cell_and_results()
    path = liberty.write_thinning(tmp_path / "thinning.csv", [cell], {CELL: res}, hdr, frozenset({(CELL, ARC, "fall")}))
    rows = list(csv.DictReader(path.open()))
    assert [r["edge"] for r in rows] == ["rise"]
    path = liberty.write_thinning(tmp_path / "thinning.csv", [cell], {CELL: res}, hdr)
    assert [r["edge"] for r in csv.DictReader(path.open())] == ["rise", "fall"]


# --------------------------------------------------------------------------------------------------
# Rows of the corners run, the calculator's name, prima at the grid point
# --------------------------------------------------------------------------------------------------

def test_only_the_rows_of_the_corners_run_are_judged():
    other = row(corner="tt_125C_1v80")
    points, spice, sta = results([(pt(0), 100.0, 101.0)])
    assert ccs_sta.judge(points, spice, sta, [other], [CORNER]).ok
    rep = ccs_sta.judge(points, spice, sta, [other], [CORNER, "tt_125C_1v80"])
    assert not rep.ok and rep.errors == [f"left-out group tt_125C_1v80/{CELL}/{ARC}/rise has no unseen point"]


def test_a_calculator_other_than_ccs_ceff_or_prima_is_refused(tmp_path):
    for name in ("ccs_ceff", "prima"):
        assert liberty.load_left_out(write_rows(tmp_path, toml_row(calculator=name)))[0]["calculator"] == name
    for name in ("Prima", "prima ", "", "dmp_ceff_elmore"):
        with pytest.raises(ValueError, match="calculator"):
            liberty.load_left_out(write_rows(tmp_path, toml_row(calculator=name)))


def test_the_nearest_grid_index_is_taken_on_a_log_scale():
    axis = [0.01, 0.1, 1.0]
    assert ccs_sta.nearest_index(axis, 0.35) == 2          # nearer 0.1 on a linear scale
    assert ccs_sta.nearest_index(axis, 0.3) == 1
    assert ccs_sta.nearest_index(axis, 0.0317) == 1 and ccs_sta.nearest_index(axis, 0.0316) == 0
    assert ccs_sta.nearest_index(axis, 0.001) == 0 and ccs_sta.nearest_index(axis, 5.0) == 2
    assert ccs_sta.nearest_index([0.01, 0.1, 1.0], math.sqrt(0.1)) == 1   # halfway: the lower one
    assert ccs_sta.nearest_index([1.0, 0.1], 0.9) == 0


I1, I2 = [0.01, 0.1, 1.0], [0.001, 0.01, 0.1]
VALUES = [[11e-12, 12e-12, 13e-12], [21e-12, 22e-12, 23e-12], [31e-12, 32e-12, 33e-12]]


def test_the_grid_point_is_a_lumped_load_at_the_nearest_indices():
    g, i, j = ccs_sta.grid_point(unseen.Point(CORNER, CELL, ARC, "rise", "none", 3, 0.9, 0.002, 300.0, 0.0005),
                                 I1, I2)
    assert (i, j) == (2, 0)
    assert (g.slew_ns, g.c2_pF, g.rpi_ohm, g.c1_pF, g.index) == (1.0, 0.001, 0.0, 0.0, 3)
    # the first slew index is raised by one part per million, or OpenSTA takes it for a point outside the axis
    g, i, j = ccs_sta.grid_point(unseen.Point(CORNER, CELL, ARC, "rise", "none", 0, 0.012, 0.05, 300.0, 0.04),
                                 I1, I2)
    assert (i, j) == (0, 2) and g.slew_ns == pytest.approx(0.01 * (1 + 1e-6), rel=1e-12) and g.c2_pF == 0.1


def _grid_inputs(sta_delay_ps=33.5, ccs=True, point=(0.9, 0.04, 300.0, 0.05)):
    p = unseen.Point(CORNER, CELL, ARC, "rise", "none", 2, *point)
    errors = {("prima", (CORNER, CELL, ARC, "rise")): [
        ccs_sta.PointError(pt(1), "prima", 101e-12, 100e-12, 1, 1, True),
        ccs_sta.PointError(p, "prima", 120e-12, 100e-12, 1, 1, True)]}
    tables = {(CELL, ARC, "rise"): (np.array(I1), np.array(I2), np.array(VALUES))}
    sta = {("prima", p.id): {"delay_s": sta_delay_ps * 1e-12, "slew_s": 1e-11, "ccs": ccs}}
    return [row(error_pct=20.0, error_ps=20.0, point=p.id)], errors, tables, sta


def test_prima_minus_the_table_at_the_grid_point_nearest_the_worst_point():
    notes, problems = ccs_sta.grid_evidence(*_grid_inputs())
    assert problems == []
    assert notes == [f"prima at the grid point of {CORNER}/{CELL}/{ARC}/rise: slew 1 ns, load 100 fF on one capacitor "
                     f"(nearest {CORNER}/{CELL}/{ARC}/rise/none/2): prima 33.50 ps, cell_rise 33.00 ps, prima minus "
                     "table +0.50 ps (+1.52%)"]
    # the last slew with the middle load: the table's own value there, not its transpose
    notes, _ = ccs_sta.grid_evidence(*_grid_inputs(point=(0.9, 0.005, 300.0, 0.005)))
    assert "load 10 fF" in notes[0] and "cell_rise 32.00 ps" in notes[0] and "prima minus table +1.50 ps" in notes[0]
    notes, _ = ccs_sta.grid_evidence(*_grid_inputs(point=(0.011, 0.005, 300.0, 0.005), sta_delay_ps=10.0))
    assert "cell_rise 12.00 ps" in notes[0] and "-2.00 ps (-16.67%)" in notes[0]


def test_a_fallback_or_a_missing_figure_at_the_grid_point_fails():
    rows, errors, tables, sta = _grid_inputs(ccs=False)
    notes, problems = ccs_sta.grid_evidence(rows, errors, tables, sta)
    assert notes == [] and len(problems) == 1 and "fell back to the NLDM tables at the grid point" in problems[0]
    for broken in ({}, None, "no table"):
        rows, errors, tables, sta = _grid_inputs()
        if broken == {}:
            sta = {}
        elif broken is None:
            errors = {}
        else:
            tables = {}
        notes, problems = ccs_sta.grid_evidence(rows, errors, tables, sta)
        assert notes == [] and len(problems) == 1 and f"{CORNER}/{CELL}/{ARC}/rise" in problems[0], problems
    # a row left out under ccs_ceff has no grid-point figure and needs none
    rows, errors, tables, sta = _grid_inputs()
    assert ccs_sta.grid_evidence([row(calculator="ccs_ceff")], errors, tables, {}) == ([], [])


def test_the_table_at_the_grid_point_is_read_from_the_written_library(tmp_path):
    import dataclasses
    cell, res, hdr = _cell_and_results()
    hdr = dataclasses.replace(hdr, thresholds={k: v for k in (
        "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
        "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall") for v in [50.0]})
    res["arcs"][ARC]["rise"] = dict(res["arcs"][ARC]["rise"], delay_s=np.array([[1e-11, 2e-11], [3e-11, 4e-11]]))
    corner = {"name": CORNER, "vdd_V": 1.8, "temp_C": 25.0}
    path = liberty.write_library(tmp_path / "lib.lib", "case", hdr, corner, [cell], {CELL: res}, "case")
    assert [g[:5] for g in liberty.timing_groups(liberty.read(path))] == [(CELL, "Y", "A", "negative_unate", "")]
    tables = ccs_sta.library_tables(path, {(CELL, ARC, "rise"), (CELL, ARC, "fall")})
    i1, i2, values = tables[(CELL, ARC, "rise")]
    assert list(i1) == [0.01, 0.1] and list(i2) == [0.001, 0.01]
    assert values == pytest.approx(np.array([[1e-11, 2e-11], [3e-11, 4e-11]]), rel=1e-6)
    with pytest.raises(liberty.LibertyReadError, match="no cell_rise table"):
        ccs_sta.library_tables(path, {(CELL, "B_Y_negative_unate", "rise")})
    with pytest.raises(liberty.LibertyReadError):
        ccs_sta.library_tables(tmp_path / "absent.lib", {(CELL, ARC, "rise")})


def _fake_build(tmp_path, monkeypatch, published_ccs_of_listed=False, grid_ccs=True, release_only_row=False,
                written_miss=False, edge=None, fall_table_ps=104.0, edge_still_written=False, calls=None,
                nldm_ccs=False, edge_group=True):
    """A build folder with the files the gate looks for, the sample cells' drawn points at one corner, inv_1's
    A->Y rise listed under prima at +10 %, and ngspice, OpenSTA and the library reader replaced by stand-ins.
    With edge ({key: value} of an [[edge]] row), inv_1's A->Y fall is listed as an arc edge under prima, and both
    the library with every edge under NLDM and the full library miss by +10 % at its first point (and with
    nldm_ccs, prima takes CCS on the former); with edge_group, the edge's group is listed under prima too. Returns
    run()'s arguments after the build folder."""
    from overtime import direct, sta
    from overtime.characterise import load_cells
    from overtime.corners import cell_set

    cells = load_cells(cell_set("sample"))[1]
    for name in ("models/tt.spice", f"lib/sample/merged/{CORNER}.lib", f"lib/sample/merged_full/{CORNER}.lib",
                 f"lib/sample/merged_nldm/{CORNER}.lib", *(f"netlists/{CORNER}/{c}.sp" for c in cells)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* stand-in\n")
    points = unseen.draw(cells, [CORNER], unseen.load_settings())
    (tmp_path / "points.toml").write_text(unseen.points_text(points, ["case"]))
    # a review point at a corner not run
    (tmp_path / "review.toml").write_text(unseen.points_text(
        [unseen.Point("tt_125C_1v80", CELL, ARC, "fall", "none", 0, 1.3, 0.002, 70.0, 0.001)], ["case"]))
    listed = [p for p in points if (p.cell, p.arc, p.edge) == (CELL, ARC, "rise")]
    falls = [p for p in points if (p.cell, p.arc, p.edge) == (CELL, ARC, "fall")]
    rows = toml_row(error_pct=10.0, error_ps=10.0, point=listed[0].id)
    rows += toml_row(corner="tt_125C_1v80", edge="fall", error_pct=9.0, error_ps=9.0)
    pending = (f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise/prima   prima +10 %\n"
               f"overtime:ccs:tt_125C_1v80/{CELL}/{ARC}/fall/prima   prima +9 %\n")
    if release_only_row:
        other = "sky130_fd_sc_hd__a221oi_1"
        rows += toml_row(cell=other, arc="C1_Y_negative_unate", point=f"{CORNER}/{other}/C1_Y_negative_unate/rise/x/0")
        pending += f"overtime:ccs:{CORNER}/{other}/C1_Y_negative_unate/rise/prima   prima +8 %\n"
    if edge is not None:
        r = dict(row(edge="fall", error_pct=10.0, error_ps=10.0, point=falls[0].id), lumped_table_ps=104.0,
                 lumped_spice_ps=100.0, misses="reduction")
        r.update(edge)
        rows += "[[edge]]\n" + "".join(f"{k} = {v!r}\n".replace("'", '"') for k, v in r.items())
        pending += f"overtime:arc_edge:{CORNER}/{CELL}/{ARC}/fall/prima   written library +10 %\n"
        if edge_group:
            rows += toml_row(edge="fall", error_pct=10.0, error_ps=10.0, point=falls[0].id)
            pending += f"overtime:ccs:{CORNER}/{CELL}/{ARC}/fall/prima   prima +10 %\n"
    (tmp_path / "pending").write_text(pending)
    left_out = write_rows(tmp_path, rows)

    def run_direct(pts, *args):
        return {p.id: {"delay_s": 100e-12, "slew_s": 50e-12} for p in pts}

    def run_corner(pts, cells, library, workdir, calculators=("ccs_ceff", "prima"), timeout_s=0, lumped=False):
        kind = Path(library).parent.name
        if calls is not None:
            calls.extend((kind, c, p.id) for p in pts for c in calculators)
        out = {}
        for p in pts:
            mine = (p.cell, p.arc, p.edge) == (CELL, ARC, "rise")
            for c in calculators:
                miss = mine and c == "prima" and (p.id == listed[0].id or lumped) and (
                    kind == "merged_full" or written_miss)
                miss |= (edge is not None and kind in ("merged_nldm", "merged_full") and not lumped and c == "prima"
                         and p.id == falls[0].id)
                if kind == "merged_nldm":
                    ccs = nldm_ccs and c == "prima"
                elif lumped:
                    ccs = grid_ccs
                else:
                    ccs = kind == "merged_full" or not mine or published_ccs_of_listed
                out[(c, p.id)] = {"delay_s": 110e-12 if miss else 101e-12, "slew_s": 50e-12, "load_F": 0.0,
                                  "ccs": ccs}
        return out

    monkeypatch.setattr(direct, "run_direct", run_direct)
    monkeypatch.setattr(sta, "run_corner", run_corner)
    arc = cells[CELL].arcs[0]
    shape = (len(arc.rise.index_1), len(arc.rise.index_2))
    value = {"rise": 104e-12, "fall": fall_table_ps * 1e-12}

    def library_tables(path, wanted):
        # a listed group or edge is read from the library that still has it
        if Path(path).parent.name != "merged_full":
            raise liberty.LibertyReadError(f"{path}: the stand-in has tables in merged_full alone")
        return {k: (arc.rise.index_1, arc.rise.index_2, np.full(shape, value[k[2]])) for k in wanted}

    monkeypatch.setattr(ccs_sta, "library_tables", library_tables)
    monkeypatch.setattr(ccs_sta, "edges_present", lambda path, wanted: set(wanted) if edge_still_written else set())
    return dict(points_path=tmp_path / "points.toml", review_path=tmp_path / "review.toml", left_out_path=left_out)


def test_the_gate_on_one_corner_judges_its_listed_group_and_times_prima_at_its_grid_point(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert rep.ok, rep.text()
    assert not any("has no unseen point" in e for e in rep.errors)          # the tt_125C_1v80 row is not judged
    # the written library is timed at tt_025C_1v80 too
    assert any(item == f"written:prima:{CORNER}/{CELL}/{ARC}/rise" for item, _, _ in rep.items)
    grid = [n for n in rep.notes if n.startswith("prima at the grid point")]
    assert len(grid) == 1 and "prima 110.00 ps, cell_rise 104.00 ps, prima minus table +6.00 ps" in grid[0], grid


def test_a_listed_group_still_in_the_published_library_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, published_ccs_of_listed=True)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok
    assert any("took CCS under prima on the published library, whose group is left out" in e for e in rep.errors)


def test_a_fallback_at_the_grid_point_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, grid_ccs=False)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok and any("prima fell back to the NLDM tables at the grid point" in e for e in rep.errors)


def test_the_groups_each_calculator_keeps_are_counted():
    points, spice, sta = results([(pt(0, "rise"), 100.0, 104.0), (pt(0, "fall"), 100.0, 106.0),
                                  (pt(1, "fall"), 100.0, 100.0)])
    sta[("prima", pt(0, "rise").id)]["delay_s"] = 96e-12
    sta[("prima", pt(0, "fall").id)]["delay_s"] = 100e-12
    sta[("prima", pt(1, "fall").id)]["ccs"] = False
    rep = ccs_sta.judge(points, spice, sta, [], [CORNER])
    assert "ccs_ceff: 1 of 2 groups within max(5%, 2 ps) on CCS at every point" in rep.notes
    assert "prima: 1 of 2 groups within max(5%, 2 ps) on CCS at every point" in rep.notes


def test_a_review_point_at_a_misspelt_corner_fails_the_gate(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch)
    text = kw["review_path"].read_text()
    kw["review_path"].write_text(text.replace('corner = "tt_125C_1v80"', 'corner = "tt_125C_1v8"'))
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not rep.ok and any("review point names no known corner" in e for e in rep.errors), rep.errors


def test_a_listed_group_of_a_cell_outside_the_set_is_left_to_that_set_s_run(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, release_only_row=True)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert rep.ok, rep.text()


def test_the_rows_of_a_run_are_those_of_its_corners_and_cells():
    rows = [row(), row(corner="tt_125C_1v80"), row(cell="sky130_fd_sc_hd__a221oi_1")]
    assert liberty.rows_of_run(rows, [CORNER], {CELL: None}) == [rows[0]]
    assert liberty.rows_of_run(rows, [CORNER, "tt_125C_1v80"], [CELL, "sky130_fd_sc_hd__a221oi_1"]) == rows
    assert liberty.rows_of_run(rows, [], [CELL]) == []


def test_a_listed_error_moved_by_exactly_0_1_ps_passes_and_one_just_past_it_fails():
    # ngspice at 0 ps keeps the difference exact in floating point
    point = pt(0)
    at = ccs_sta.PointError(point, "prima", ccs_sta.MOVE_S, 0.0, 1, 1, True)
    listed = row(error_ps=0.0, error_pct=math.inf)
    assert at.error_s == ccs_sta.MOVE_S
    assert ccs_sta.listed_moved(listed, at) == []
    for sign in (1, -1):
        past = ccs_sta.PointError(point, "prima", sign * ccs_sta.MOVE_S * (1 + 1e-9), 0.0, 1, 1, True)
        assert any(" ps, listed +0.000 ps" in m for m in ccs_sta.listed_moved(listed, past))
