"""The ccs_sta gate's drafts, its notes, the pending screen on indented rows and the writer's receiver rows."""
import argparse
import tomllib

from overtime import liberty, unseen
from overtime.checks import ccs_sta, pending
from tests.test_ccs_sta import ARC, CELL, CORNER, _fake_build, pt, row
from tests.test_ccs_written import figure, stub_characterise

GROUP = f"{CORNER}/{CELL}/{ARC}"
OTHER = "tt_125C_1v80"                  # a corner of the parameters that the fake build's rows already name


def _draft(tmp_path, kw, corners=(CORNER,)):
    """The gate run with --draft-left-out: (report, the draft's TOML rows, its pending lines)."""
    draft = tmp_path / "draft.toml"
    rep = ccs_sta.run("sample", list(corners), tmp_path, tmp_path / "pending", draft=draft, **kw)
    rows = tomllib.loads(draft.read_text())
    return rep, rows, (tmp_path / "draft.toml.pending").read_text().splitlines()


def test_the_draft_times_a_drafted_group_on_the_nldm_library_and_every_other_group_on_its_ccs_model(
        tmp_path, monkeypatch):
    """In the fake build, prima misses inv_1 A->Y rise by +10 % on its CCS model (merged_full) and every group is
    within the bound on merged_nldm. The draft leaves that group's output_current out, so its written library is
    NLDM, which passes: the draft holds the [[group]] row and no [[edge]] row."""
    kw = _fake_build(tmp_path, monkeypatch)
    rep, rows, lines = _draft(tmp_path, kw)
    assert [(r["cell"], r["arc"], r["edge"], r["calculator"]) for r in rows["group"]] == [(CELL, ARC, "rise",
                                                                                           "prima")]
    assert "edge" not in rows, rows
    assert [line.split()[0] for line in lines] == [f"overtime:ccs:{GROUP}/rise/prima"]


def test_the_draft_at_two_corners_lists_the_first_corner_s_edge_with_its_lumped_figure(tmp_path, monkeypatch):
    """The fake build at tt_025C_1v80 and tt_125C_1v80 (in that order), with prima missing inv_1 A->Y rise by +10 %
    at tt_025C_1v80 on its CCS model and on the NLDM library alike (written_miss): the draft lists the group and
    the edge, the edge with the lumped-load figure at its worst point (the stand-in table gives 104 ps, ngspice
    100 ps: a reduction miss)."""
    kw = _fake_build(tmp_path, monkeypatch, written_miss=True)
    from overtime.characterise import load_cells
    from overtime.corners import cell_set
    cells = load_cells(cell_set("sample"))[1]
    for name in (f"lib/sample/merged/{OTHER}.lib", f"lib/sample/merged_full/{OTHER}.lib",
                 f"lib/sample/merged_nldm/{OTHER}.lib", *(f"netlists/{OTHER}/{c}.sp" for c in cells)):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* stand-in\n")
    points = unseen.draw(cells, [CORNER, OTHER], unseen.load_settings())
    kw["points_path"].write_text(unseen.points_text(points, ["case"]))
    first = next(p for p in points if (p.corner, p.cell, p.arc, p.edge) == (CORNER, CELL, ARC, "rise"))

    rep, rows, lines = _draft(tmp_path, kw, (CORNER, OTHER))
    assert [(r["corner"], r["edge"], r["calculator"]) for r in rows["group"]] == [(CORNER, "rise", "prima")]
    assert [(r["corner"], r["cell"], r["arc"], r["edge"], r["calculator"], r["point"], r["lumped_table_ps"],
             r["lumped_spice_ps"], r["misses"]) for r in rows["edge"]] == [
        (CORNER, CELL, ARC, "rise", "prima", first.id, 104.0, 100.0, "reduction")]
    assert f"overtime:arc_edge:{GROUP}/rise/prima" in [line.split()[0] for line in lines]


def test_a_listed_edge_at_a_corner_whose_written_library_is_not_timed_is_noted(tmp_path, monkeypatch):
    """inv_1 A->Y fall is listed as an arc edge at tt_025C_1v80, and the set's written_corners name only a corner
    that is not run: the edge is not timed on the written library, and the report says so."""
    kw = _fake_build(tmp_path, monkeypatch, edge={})
    settings = unseen.load_settings()
    settings = dict(settings, written_corners={"sample": ["tt_125C_1v80_10y_logtime_card"], "release": "every"})
    monkeypatch.setattr(unseen, "load_settings", lambda *args: settings)
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", **kw)
    assert not any(item.startswith("written:") for item, _, _ in rep.items), rep.text()
    assert (f"listed edges at {CORNER} not timed here (the written library is timed at no corner for the set "
            "sample)") in rep.notes, rep.notes


def test_an_indented_arc_edge_row_at_the_reference_corner_is_still_an_arc_edge_row(tmp_path):
    """The screen reads an indented row by its first field, as it does a comment or a ccs row; an arc-edge row at
    the reference corner keeps its cell there and passes, indented or not, and a malformed one is refused for its
    form."""
    key = f"overtime:arc_edge:tt_025C_1v80/{CELL}/{ARC}/fall/prima"
    for text in (f"{key}   prima -6.1 %\n", f"  {key}   prima -6.1 %\n", f"\t{key}   prima -6.1 %\n"):
        p = tmp_path / "pending"
        p.write_text(text)
        rep = pending.check(p, [CELL])
        assert rep.ok, (text, rep.text())
    p.write_text(f"  overtime:arc_edge:tt_025C_1v80/{CELL}/{ARC}/fall   no calculator\n")
    rep = pending.check(p, [CELL])
    assert not rep.ok and "not overtime:arc_edge:CORNER/CELL/ARC/EDGE/CALCULATOR" in rep.items[0][2], rep.text()


def test_characterise_leaves_a_listed_receiver_model_out_of_the_merged_library_too(tmp_path, monkeypatch):
    """A receiver row for inv_1 pin A rise at tt_025C_1v80: the per-cell and the merged library both lose the
    pin-level rise model and keep the fall one; merged_full keeps both."""
    from overtime import cli
    stub_characterise(monkeypatch, receivers=[
        {"corner": CORNER, "cell": CELL, "pin": "A", "edge": "rise", "error_pct": 3.0, "point": "x"}])
    args = argparse.Namespace(set="sample", corner=[CORNER], build=str(tmp_path), jobs=1)
    assert cli.cmd_characterise(args) == 0

    lib = tmp_path / "lib" / "sample"
    model = 'receiver_capacitance1_{} ("receiver_cap_template'
    for path in (lib / CORNER / f"{CELL}.lib", lib / "merged" / f"{CORNER}.lib"):
        text = path.read_text()
        assert model.format("rise") not in text and text.count(model.format("fall")) == 1, path
    full = (lib / "merged_full" / f"{CORNER}.lib").read_text()
    assert full.count(model.format("rise")) == 1 and full.count(model.format("fall")) == 1


def test_an_edge_row_carries_both_lumped_figures_to_a_thousandth_of_a_ps():
    """The lumped figures of a drafted edge row are rounded as its errors are, to 0.001 ps: 106.1234 ps and
    100.1234 ps are listed as 106.123 and 100.123."""
    p = pt(1, "fall")
    errors = {(calc, (CORNER, CELL, ARC, "fall")): [ccs_sta.PointError(pt(k, "fall"), calc, ps * 1e-12, 100e-12,
                                                                       1, 1, False) for k, ps in enumerate(values)]
              for calc, values in (("ccs_ceff", (101.0, 104.0)), ("prima", (101.0, 110.0)))}
    rows = ccs_sta.draft_edge_rows(errors, {p.id: figure(p, 106.1234, 100.1234)})
    assert rows == [dict(row(edge="fall", error_pct=10.0, error_ps=10.0, point=p.id), lumped_table_ps=106.123,
                         lumped_spice_ps=100.123, misses="table")]


def test_no_draft_is_written_when_the_written_library_cannot_be_judged(tmp_path, monkeypatch):
    kw = _fake_build(tmp_path, monkeypatch, written_miss=True)

    def no_run(p, tables, spice):
        raise KeyError(f"{p.id}: no ngspice result at the lumped load")
    monkeypatch.setattr(ccs_sta, "lumped_figure", no_run)
    draft = tmp_path / "draft.toml"
    rep = ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", draft=draft, **kw)
    assert not rep.ok and not draft.exists() and not (tmp_path / "draft.toml.pending").exists()
    assert any("no draft written" in e for e in rep.errors) and any("lumped load" in e for e in rep.errors)

    monkeypatch.undo()
    kw = _fake_build(tmp_path, monkeypatch, written_miss=True)
    ccs_sta.run("sample", [CORNER], tmp_path, tmp_path / "pending", draft=draft, **kw)
    assert "[[edge]]" in draft.read_text()
