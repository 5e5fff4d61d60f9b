"""The pending-list screen of .ci/run: gates and the kit-median corner."""
import pytest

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


def test_every_gate_of_the_specification_is_refused(tmp_path):
    # the specification's eight gates, each alone as the CHECK field of a project row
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


def test_a_left_out_ccs_group_or_arc_edge_may_stand_at_the_reference_corner(tmp_path):
    # it keeps its cell there, so the kit median still sees every cell
    for kind in ("ccs", "arc_edge"):
        for calculator in ("prima", "ccs_ceff"):
            key = f"overtime:{kind}:tt_025C_1v80/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/{calculator}"
            rep = run(tmp_path, f"{key}   {calculator} -6.1 %\n")
            assert rep.ok, rep.text()
    # any other row naming a cell at the reference corner is still refused
    assert not run(tmp_path, "overtime:cells:tt_025C_1v80/sky130_fd_sc_hd__inv_1   dropped\n").ok
    assert not run(tmp_path, "ageing:liberty:tt_025C_1v80/sky130_fd_sc_hd__inv_1   dropped\n").ok
    assert not run(tmp_path, "overtime:arc:tt_025C_1v80/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall   dropped\n").ok


@pytest.mark.parametrize("kind", ["ccs", "arc_edge"])
def test_a_ccs_or_arc_edge_row_must_name_one_group_and_calculator(tmp_path, kind):
    head = f"overtime:{kind}:tt_025C_1v80"
    for key in (f"{head}/sky130_fd_sc_hd__inv_1", f"{head}/*/A_Y/fall/prima",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/both/prima",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/x",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/dmp_ceff_elmore",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/Prima",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/*",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/prima/x",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/prima*",
                f"{head}/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/fall/xprima"):
        rep = run(tmp_path, f"{key}   reason\n")
        assert not rep.ok and f"not overtime:{kind}:CORNER/CELL/ARC/EDGE/CALCULATOR" in rep.items[0][2], key


def test_a_left_out_receiver_model_may_stand_at_the_reference_corner(tmp_path):
    key = "overtime:receiver_capacitance:tt_025C_1v80/sky130_fd_sc_hd__inv_1/A/rise"
    assert run(tmp_path, f"{key}   playback lags -2.4 %\n").ok


def test_a_receiver_row_must_name_one_model(tmp_path):
    for key in ("overtime:receiver_capacitance:tt_025C_1v80/sky130_fd_sc_hd__inv_1/A",
                "overtime:receiver_capacitance:tt_025C_1v80/sky130_fd_sc_hd__inv_1/A/both",
                "overtime:receiver_capacitance:tt_025C_1v80/*/A/rise",
                "overtime:receiver_capacitance:tt_125C_1v80/sky130_fd_sc_hd__inv_1/A/rise/x"):
        rep = run(tmp_path, f"{key}   reason\n")
        assert not rep.ok and "not overtime:receiver_capacitance:" in rep.items[0][2], key


def test_row_without_reason_fails(tmp_path):
    assert not run(tmp_path, "ageing:liberty:tt_125C_1v80_10y_logtime_card/present\n").ok


def test_missing_file_fails(tmp_path):
    rep = pending.check(tmp_path / "absent", CELLS)
    assert not rep.ok and rep.errors


def test_the_committed_list_passes():
    from pathlib import Path
    from overtime.corners import cell_set
    root = Path(__file__).resolve().parent.parent
    assert pending.check(root / "signoff" / "pending", cell_set("sample")).ok


def test_the_gate_with_no_check_yet_is_paths():
    from overtime import cli
    assert pending.unbuilt(cli.CHECK_ALL) == ["paths"]


def test_a_gate_run_by_check_all_or_built_elsewhere_is_not_listed_and_any_other_is(monkeypatch):
    from overtime import cli
    assert pending.unbuilt(cli.CHECK_ALL + ("paths",)) == []
    assert pending.unbuilt(("charge", "idvg")) == ["ccs_sta", "map", "paths", "receiver"]
    monkeypatch.setattr(pending, "BUILT_ELSEWHERE", {"reference": "signoff"})
    assert pending.unbuilt(cli.CHECK_ALL) == ["formulas", "paths"]


def test_a_name_that_is_not_a_gate_is_an_error(monkeypatch):
    from overtime import cli
    with pytest.raises(ValueError, match="maps"):
        pending.unbuilt(("charge", "idvg", "maps"))
    monkeypatch.setattr(pending, "BUILT_ELSEWHERE", {"reference": "signoff", "formula": "hand checks"})
    with pytest.raises(ValueError, match="formula,"):
        pending.unbuilt(cli.CHECK_ALL)


def _printed_gates(out):
    lines = out.splitlines()
    start = lines.index("== gates of the specification with no check yet") + 1
    end = lines.index("== gates checked outside `overtime check all`")
    return lines[:start], lines[start:end], lines[end + 1:]


def test_check_pending_prints_the_gates_with_no_check_yet_after_its_rows(capsys, monkeypatch):
    from overtime import cli
    assert cli.main(["check", "pending"]) == 0
    rows, gates, elsewhere = _printed_gates(capsys.readouterr().out)
    assert rows[0] == "== check pending" and any(line.startswith("pending: PASS") for line in rows)
    assert gates == ["paths"]
    assert elsewhere[0] == "reference: signoff's own kit-median check, not the project's"
    assert elsewhere[1].startswith("formulas: ") and len(elsewhere) == 2

    # a check added to `check all` leaves the list with no second edit
    monkeypatch.setattr(cli, "CHECK_ALL", cli.CHECK_ALL + ("paths",))
    assert cli.main(["check", "pending"]) == 0
    assert _printed_gates(capsys.readouterr().out)[1] == ["none"]

    monkeypatch.setattr(cli, "CHECK_ALL", ("charge", "idvg", "maps"))
    assert cli.main(["check", "pending"]) == 1
    assert "ERROR `overtime check all` names maps, which is not a gate" in capsys.readouterr().out


def test_check_all_runs_the_checks_of_check_all_and_no_other(tmp_path, monkeypatch, capsys):
    from overtime import cli
    from overtime.checks import Report, ccs_sta, charge, idvg, receiver
    from overtime.checks import map as cmap

    ran = []

    def passing(name):
        def run(*args, **kwargs):
            ran.append(name)
            rep = Report(name)
            rep.add("stub", True, "")
            return rep
        return run

    monkeypatch.setattr(charge, "check_files", passing("charge"))
    monkeypatch.setattr(idvg, "check", passing("idvg"))
    monkeypatch.setattr(cmap, "check", passing("map"))
    monkeypatch.setattr(ccs_sta, "run", passing("ccs_sta"))
    monkeypatch.setattr(receiver, "run", passing("receiver"))
    assert cli.main(["check", "all", "--build", str(tmp_path)]) == 0
    assert ran == ["charge", "idvg", "map", "ccs_sta", "receiver"]
    ran.clear()
    for name in ("charge", "idvg", "map", "ccs_sta", "receiver"):
        assert cli.main(["check", name, "--build", str(tmp_path)]) == 0
        assert ran == [name]
        ran.clear()
    monkeypatch.setattr(cli, "CHECK_ALL", ("charge", "map"))
    assert cli.main(["check", "all", "--build", str(tmp_path)]) == 0
    assert ran == ["charge", "map"]
    ran.clear()

    # a gate in CHECK_ALL that no branch runs fails `check all` instead of dropping off the unbuilt list
    monkeypatch.setattr(cli, "CHECK_ALL", ("charge", "idvg", "map", "paths"))
    assert cli.main(["check", "all", "--build", str(tmp_path)]) == 1
    assert ran == ["charge", "idvg", "map"]
    assert "ERROR no check runs for paths" in capsys.readouterr().out


def test_the_specification_s_later_items_stand_on_the_committed_list_until_built():
    from pathlib import Path
    text = (Path(__file__).resolve().parent.parent / "signoff" / "pending").read_text()
    keys = {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}
    assert {"overtime:later:hci", "overtime:later:nbti_variability_mc", "overtime:later:kit_ihp-sg13g2",
            "overtime:later:c_extracted_netlists", "overtime:later:scale_out", "overtime:liberty:leakage_power",
            "overtime:liberty:internal_power"} <= keys
