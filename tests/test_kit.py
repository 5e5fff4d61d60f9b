"""Kit reader: clear errors on a missing kit or file, functions, side states, trimmed model include (the kit copies
of tests/cases/kit/ are read in test_kit_cases.py)."""
import subprocess

import pytest

from overtime import kit

XNOR = "sky130_fd_sc_hd__xnor2_1"


def test_wrong_kit_name_is_a_clear_error():
    with pytest.raises(kit.KitError, match="kit 'nokit' not found"):
        kit.kit_liberty_path("nokit")


def test_missing_kit_liberty_is_a_clear_error(tmp_path):
    with pytest.raises(kit.KitError, match="kit Liberty missing"):
        kit.read_kit_liberty([XNOR], tmp_path / "absent.lib")


def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_spice_path()


def test_unknown_cell_is_an_error():
    with pytest.raises(kit.KitError, match="not in kit Liberty"):
        kit.read_kit_liberty(["sky130_fd_sc_hd__nocell_1"])


def test_header_and_arcs_of_xnor2():
    hdr, cells = kit.load_cells([XNOR])
    assert hdr.time_unit == "1ns" and hdr.cap_unit == (1.0, "pf") and hdr.current_unit == "1mA"
    assert hdr.thresholds["slew_lower_threshold_pct_rise"] == 20 and hdr.slew_derate == 1.0
    assert hdr.default_max_transition == 1.5
    c = cells[XNOR]
    assert c.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert sorted((a.related_pin, a.sense) for a in c.arcs) == [
        ("A", "negative_unate"), ("A", "positive_unate"), ("B", "negative_unate"), ("B", "positive_unate")]
    a = c.arcs[0]
    assert len(a.rise.index_1) == 7 and len(a.rise.index_2) == 7
    assert a.rise.index_1[0] == pytest.approx(0.01) and a.rise.index_2[-1] == pytest.approx(0.06959, rel=1e-3)
    assert c.pins["Y"].max_capacitance == pytest.approx(0.06959, rel=1e-3)


@pytest.mark.parametrize("expr,vals,want", [
    ("(!A&!B) | (A&B)", {"A": 0, "B": 0}, 1), ("(!A&!B) | (A&B)", {"A": 1, "B": 0}, 0),
    ("(!A) | (!B)", {"A": 1, "B": 1}, 0), ("A B + C'", {"A": 1, "B": 0, "C": 1}, 0),
    ("A ^ B", {"A": 1, "B": 0}, 1), ("!(A | B) & C", {"A": 0, "B": 0, "C": 1}, 1)])
def test_eval_function(expr, vals, want):
    assert kit.eval_function(expr, vals) == want


@pytest.mark.parametrize("expr", ["A & (B", "A &", "A $ B", "Q"])
def test_garbled_function_fails(expr):
    with pytest.raises(kit.KitError):
        kit.eval_function(expr, {"A": 1, "B": 0})


def test_side_states():
    _, cells = kit.load_cells([XNOR, "sky130_fd_sc_hd__nand2_1"])
    x = cells[XNOR]
    by = {(a.related_pin, a.sense): kit.side_states(x, a) for a in x.arcs}
    assert by[("A", "negative_unate")] == [{"B": 0}]
    assert by[("A", "positive_unate")] == [{"B": 1}]
    n = cells["sky130_fd_sc_hd__nand2_1"]
    assert [kit.side_states(n, a) for a in n.arcs] == [[{"B": 1}], [{"A": 1}]]


def _deck(tmp_path, include: str) -> str:
    return f"""* inverter step through a load, to compare model includes
{include}
.include {tmp_path}/inv.sp
.option reltol=1e-4
.temp 25
VPWR VPWR 0 1.8
VGND VGND 0 0
VPB VPB 0 1.8
VNB VNB 0 0
VA A 0 PWL(0 0 20p 0 120p 1.8)
X1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
C1 Y 0 10f
.tran 0.5p 600p
.meas tran tpd trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.end
"""


def test_trimmed_include_matches_full_section(tmp_path):
    sub, _ = kit.read_subckt("sky130_fd_sc_hd__inv_1")
    (tmp_path / "inv.sp").write_text(sub)
    (tmp_path / "tt.spice").write_text(kit.trimmed_models(kit.device_types(sub)))
    res = {}
    for name, inc in (("trim", f".include {tmp_path}/tt.spice"),
                      ("full", f".lib {kit.combined_lib_path()} tt")):
        (tmp_path / f"{name}.sp").write_text(_deck(tmp_path, inc))
        out = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True,
                             timeout=300).stdout
        line = [ln for ln in out.splitlines() if ln.strip().startswith("tpd")]
        assert line, out[-2000:]
        res[name] = line[0].split("=")[1].split()[0]
    # the same delay to ngspice's printed precision
    assert res["trim"] == res["full"], res


def test_transition_grid_unlike_delay_grid_is_an_error(tmp_path):
    src = kit.kit_liberty_path().read_text()
    head = src[: src.index("\n    cell (")]
    start = src.index('\n    cell ("sky130_fd_sc_hd__inv_1")')
    end = src.index("\n    cell (", start + 10)
    cell = src[start:end]
    k = cell.index("rise_transition")
    j = cell.index("index_1(", k)
    bad = cell[:j] + 'index_1("0.0100000000, 0.0200000000, 0.0531329300, 0.1224745000, 0.2823108000, ' \
        '0.6507428000, 1.5000000000");' + cell[cell.index("\n", j):]
    p = tmp_path / "bad.lib"
    p.write_text(head + bad + "\n}\n")
    with pytest.raises(kit.KitError, match="different axes"):
        kit.read_kit_liberty(["sky130_fd_sc_hd__inv_1"], p)
