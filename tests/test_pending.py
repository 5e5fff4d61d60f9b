"""The pending-list screen of .ci/run: gates and the kit-median corner."""
from overtime.checks import pending

CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__xnor2_1"]


def run(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return pending.check(p, CELLS)


def test_corner_and_project_rows_pass(tmp_path):
    rep = run(tmp_path, "# comment\nageing:liberty:tt_125C_1v80_10y_logtime_card/present   not built yet\n"
                        "overtime:cells:sky130_fd_sc_hd__fa_1   not built yet\n")
    assert rep.ok, rep.text()


def test_a_gate_row_fails(tmp_path):
    for key in ("ageing:reference", "ageing:charge:x", "overtime:ccs_sta", "ageing:arcs:idvg/y", "x:paths",
                "x:receiver", "overtime:formulas", "overtime:map", "overtime:formulas:alpha",
                "ageing:map:tt_025C_1v80/x"):
        assert not run(tmp_path, f"{key}   some reason\n").ok, key


def test_every_gate_of_the_architecture_is_refused(tmp_path):
    # architecture section 7: the eight gates, each alone as the CHECK field of a project row
    for gate in ("reference", "ccs_sta", "paths", "idvg", "charge", "receiver", "map", "formulas"):
        rep = run(tmp_path, f"overtime:{gate}   some reason\n")
        assert not rep.ok and "names a gate" in rep.items[0][2], gate
    # a row that only resembles a gate name is not one
    assert run(tmp_path, "overtime:mapping   some reason\n").ok


def test_reference_corner_rows_fail(tmp_path):
    for key in ("ageing:liberty:tt_025C_1v80/present", "ageing:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present",
                "ageing:*"):
        assert not run(tmp_path, f"{key}   dropped\n").ok, key
    # the same cell at another corner is a listed miss, not a dropped reference corner
    assert run(tmp_path, "ageing:liberty:sky130_fd_sc_hd__inv_1/tt_125C_1v80/present   missed by 7 %\n").ok


def test_row_without_reason_fails(tmp_path):
    assert not run(tmp_path, "ageing:liberty:tt_125C_1v80_10y_logtime_card/present\n").ok


def test_missing_file_fails(tmp_path):
    rep = pending.check(tmp_path / "absent", CELLS)
    assert not rep.ok and rep.errors


def test_the_committed_list_passes():
    from pathlib import Path
    from overtime import characterise as ch
    root = Path(__file__).resolve().parent.parent
    assert pending.check(root / "signoff" / "pending", ch.cell_set("sample")).ok
