"""The ccs_sta gate's judgement, its left-out list and the writer that honours it."""
import math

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
    return ccs_sta.judge(*results(pairs, **kw), list(left_out))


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


def test_a_missing_result_is_an_error():
    points, spice, sta = results([(pt(0), 100.0, 100.0), (pt(1), 100.0, 100.0)])
    del sta[("prima", pt(1).id)]
    rep = ccs_sta.judge(points, spice, sta, [])
    assert not rep.ok and any("no OpenSTA result under prima" in e for e in rep.errors)
    points, spice, sta = results([(pt(0), 100.0, 100.0)])
    rep = ccs_sta.judge(points, {}, sta, [])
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


def test_a_listed_group_passes_only_while_it_still_misses_by_the_listed_error():
    assert judge([(pt(0), 100.0, 108.0)], [row()]).ok
    # now within the bound: the list is stale
    rep = judge([(pt(0), 100.0, 104.0)], [row(error_pct=4.0, error_ps=4.0)])
    assert not rep.ok and "take it off the list" in rep.text()
    # moved by more than 0.1 ps, or by more than 0.1 % of the listed per cent
    assert not judge([(pt(0), 100.0, 108.0)], [row(error_ps=7.89)]).ok
    assert judge([(pt(0), 100.0, 108.0)], [row(error_ps=7.91)]).ok
    assert not judge([(pt(0), 100.0, 108.0)], [row(error_pct=7.99)]).ok
    assert judge([(pt(0), 100.0, 108.0)], [row(error_pct=7.9925)]).ok
    assert not judge([(pt(0), 100.0, 108.0)], [row(error_pct=8.01, error_ps=8.0)]).ok
    # the other calculator of a listed group is a figure, not an item
    rep = judge([(pt(0), 100.0, 108.0)], [row()])
    assert [item.split(":")[0] for item, _, _ in rep.items] == ["prima"]
    assert any(n.startswith("ccs_ceff:") and "left out under prima" in n for n in rep.notes)


def test_a_listed_group_at_exactly_its_bound_now_passes_and_is_stale():
    rep = judge([(pt(0), 0.0, 2.0)], [row(error_pct=math.inf, error_ps=2.0)])
    assert not rep.ok and "take it off the list" in rep.text()


def test_the_figures_per_calculator_and_corner_name_each_calculators_own_worst_point():
    points, spice, sta = results([(pt(0), 100.0, 104.0), (pt(1), 100.0, 101.0)])
    sta[("prima", pt(1).id)]["delay_s"] = 103e-12
    sta[("ccs_ceff", pt(0).id)]["delay_s"] = 100e-12
    rep = ccs_sta.judge(points, spice, sta, [])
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
    for cell in cell_set("sample"):
        net = tmp_path / "netlists" / CORNER / f"{cell}.sp"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(f".subckt {cell}\n.ends\n")
    pending = tmp_path / "pending"
    pending.write_text("\n# a comment\n\n")
    rep = ccs_sta.run("sample", [CORNER], tmp_path, pending, left_out_path=write_rows(tmp_path, "# none\n"))
    assert not rep.ok and any("1 file(s) missing" in e and f"merged/{CORNER}.lib" in e for e in rep.errors), rep.text()


def test_a_listed_group_without_points_is_an_error():
    rep = judge([(pt(0), 100.0, 100.0)], [row(arc="B_Y_negative_unate")])
    assert not rep.ok and any("has no unseen point" in e for e in rep.errors)


def test_listed_groups_and_pending_rows_match_one_to_one():
    key = f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise"
    assert ccs_sta.pending_problems([row()], f"# c\n\n{key}   prima +8 %\n") == []
    assert ccs_sta.pending_problems([row()], "overtime:cells:x   y\n") == [f"{key} is left out but has no row on "
                                                                          "signoff/pending"]
    assert ccs_sta.pending_problems([], f"{key}   prima +8 %\n") == [f"signoff/pending row {key} names no "
                                                                     "left-out group"]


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
    with pytest.raises(FileNotFoundError):
        liberty.load_left_out(tmp_path / "absent.toml")
    for bad in (toml_row(edge="both"), toml_row().replace('calculator = "prima"\n', ""),
                toml_row() + "extra = 1\n", toml_row(error_ps="8"), toml_row() + toml_row()):
        with pytest.raises(ValueError):
            liberty.load_left_out(write_rows(tmp_path, bad))
    assert liberty.left_out_at([row()], CORNER) == {(CELL, ARC, "rise")}
    assert liberty.left_out_at([row()], "tt_125C_1v80") == frozenset()


def test_the_committed_list_reads_and_matches_signoff_pending():
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    rows = liberty.load_left_out()
    assert ccs_sta.pending_problems(rows, (root / "signoff" / "pending").read_text()) == []


def _cell_and_results():
    import numpy as np
    grid = kit.Table(np.array([0.01, 0.1]), np.array([0.001, 0.01]))
    arc = kit.Arc("A", "Y", "negative_unate", "combinational", None, grid, grid)
    cell = kit.Cell(CELL, 3.75, {"A": kit.Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
                                 "Y": kit.Pin("Y", "output", "!A", 0.1, 1.5, "VPWR", "VGND")}, [], [arc])
    pts = [{"reference_time_s": 1e-11, "slew_s": 1e-11, "load_F": 1e-15, "i_t": [1e-11, 2e-11], "i_a": [1e-5, 2e-5],
            "thin_error_of_peak": 0.001, "thin_error_of_charge": 0.0001}]
    table = {"index_1": grid.index_1, "index_2": grid.index_2, "delay_s": np.full((2, 2), 1e-11),
             "trans_s": np.full((2, 2), 2e-11), "points": pts}
    res = {"pins": {"A": {"capacitance_F": 1e-15, "rise_capacitance_F": 1e-15, "fall_capacitance_F": 1e-15}},
           "arcs": {arc.key: {"arc": arc, "rise": table, "fall": table}}}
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


def test_the_draft_lists_each_missing_group_once_under_its_worse_calculator():
    def err(calc, index, edge, spice_ps, sta_ps):
        return ccs_sta.PointError(pt(index, edge), calc, sta_ps * 1e-12, spice_ps * 1e-12, 1, 1, True)
    rise = (CORNER, CELL, ARC, "rise")
    fall = (CORNER, CELL, ARC, "fall")
    for a, b in (((100.0, 107.0), (100.0, 112.0)), ((100.0, 112.0), (100.0, 107.0))):
        errors = {("ccs_ceff", rise): [err("ccs_ceff", 0, "rise", *a)], ("prima", rise): [err("prima", 0, "rise", *b)],
                  ("ccs_ceff", fall): [err("ccs_ceff", 0, "fall", 100.0, 104.0)],
                  ("prima", fall): [err("prima", 0, "fall", 100.0, 96.0)]}
        rows = ccs_sta.draft_rows(errors)
        assert len(rows) == 1 and rows[0]["edge"] == "rise"
        assert rows[0]["calculator"] == ("prima" if b[1] > a[1] else "ccs_ceff") and rows[0]["error_pct"] == 12.0
        toml, pending = ccs_sta.draft_text(rows, errors)
        assert pending.startswith(f"overtime:ccs:{CORNER}/{CELL}/{ARC}/rise   ")
        assert "+12.00 %" in pending and "worst +7.00 %" in pending


def test_the_thinning_file_has_no_row_for_a_left_out_group(tmp_path):
    import csv
    cell, res, hdr = _cell_and_results()
    path = liberty.write_thinning(tmp_path / "thinning.csv", [cell], {CELL: res}, hdr, frozenset({(CELL, ARC, "fall")}))
    rows = list(csv.DictReader(path.open()))
    assert [r["edge"] for r in rows] == ["rise"]
    path = liberty.write_thinning(tmp_path / "thinning.csv", [cell], {CELL: res}, hdr)
    assert [r["edge"] for r in csv.DictReader(path.open())] == ["rise", "fall"]
