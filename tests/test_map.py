"""Check `map`: a small hand-written NLDM library maps the case designs and reads clean in OpenSTA; a missing,
truncated or STA-warning library, a broken design, a leftover internal gate, a missing tool and a time-out fail."""
from pathlib import Path

import pytest

from overtime.checks import map as cmap

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = sorted((ROOT / "tests/cases/map").glob("*.v"))
CORNER = "tt_025C_1v80"

_IDX1 = '"0.01, 0.1, 0.5"'
_IDX2 = '"0.001, 0.01, 0.05"'
_DELAY = '"0.02, 0.03, 0.05", "0.03, 0.04, 0.06", "0.04, 0.06, 0.08"'
_SLEW = '"0.03, 0.05, 0.09", "0.04, 0.06, 0.10", "0.05, 0.08, 0.12"'


def _table(kind: str, values: str) -> str:
    return f'      {kind} ("tpl") {{ index_1 ({_IDX1}); index_2 ({_IDX2}); values ({values}); }}\n'


def _cell(name: str, inputs: list[str], function: str, sense: str) -> str:
    s = f'  cell ("sky130_fd_sc_hd__{name}") {{\n    area : 3.75;\n'
    for p in inputs:
        s += f'    pin ("{p}") {{ direction : "input"; capacitance : 0.002; }}\n'
    s += f'    pin ("Y") {{\n      direction : "output";\n      function : "{function}";\n'
    for p in inputs:
        s += (f'    timing () {{\n      related_pin : "{p}";\n      timing_sense : "{sense}";\n'
              + _table("cell_rise", _DELAY) + _table("cell_fall", _DELAY)
              + _table("rise_transition", _SLEW) + _table("fall_transition", _SLEW) + "    }\n")
    return s + "    }\n  }\n"


def fixture_lib(inv_sense: str = "negative_unate") -> str:
    """inv/nand2/nor2 and a buffer (ABC's mapper needs one), NLDM only, 3x3 tables (ABC rejects 2x2)."""
    return ('library ("fixture") {\n  delay_model : "table_lookup";\n  time_unit : "1ns";\n'
            '  voltage_unit : "1V";\n  current_unit : "1mA";\n  leakage_power_unit : "1nW";\n'
            '  pulling_resistance_unit : "1kohm";\n  capacitive_load_unit (1, pf);\n'
            '  nom_process : 1;\n  nom_temperature : 25;\n  nom_voltage : 1.8;\n'
            '  lu_table_template ("tpl") {\n    variable_1 : "input_net_transition";\n'
            f'    variable_2 : "total_output_net_capacitance";\n    index_1 ({_IDX1});\n    index_2 ({_IDX2});\n  }}\n'
            + _cell("inv_1", ["A"], "!A", inv_sense)
            + _cell("buf_1", ["A"], "A", "positive_unate")
            + _cell("nand2_1", ["A", "B"], "!(A&B)", "negative_unate")
            + _cell("nor2_1", ["A", "B"], "!(A|B)", "negative_unate") + "}\n")


def merged(tmp_path: Path, text: str) -> Path:
    d = tmp_path / "merged"
    d.mkdir()
    (d / f"{CORNER}.lib").write_text(text)
    return d


def items(rep, word: str):
    return [(ok, d) for it, ok, d in rep.items if word in it]


def test_case_designs_exist():
    assert {p.stem for p in DESIGNS} == {"adder4", "mux4"}


def test_fixture_maps_both_designs_and_reads_clean(tmp_path):
    rep = cmap.check(merged(tmp_path, fixture_lib()), [CORNER], DESIGNS, tmp_path / "work")
    assert rep.ok, rep.text()
    assert len(rep.items) == 3
    for d in DESIGNS:
        net = (tmp_path / "work" / CORNER / f"{d.stem}.mapped.v").read_text()
        assert "sky130_fd_sc_hd__" in net and "$_" not in net


def test_missing_library_is_an_error(tmp_path):
    d = tmp_path / "merged"
    d.mkdir()
    rep = cmap.check(d, [CORNER], DESIGNS, tmp_path / "work")
    assert not rep.ok and any("missing" in e for e in rep.errors)


def test_truncated_library_fails(tmp_path):
    text = fixture_lib()
    rep = cmap.check(merged(tmp_path, text[: len(text) * 2 // 3]), [CORNER], DESIGNS, tmp_path / "work")
    assert not rep.ok
    assert not any(ok for ok, _ in items(rep, "yosys"))
    assert not any(ok for ok, _ in items(rep, "OpenSTA"))


def test_design_with_syntax_error_fails(tmp_path):
    bad = tmp_path / "broken.v"
    bad.write_text("module broken (input a, output y)\n  assign y = ~a\nendmodule\n")
    rep = cmap.check(merged(tmp_path, fixture_lib()), [CORNER], [bad], tmp_path / "work")
    assert not rep.ok
    [(ok, detail)] = items(rep, "broken")
    assert not ok and "yosys exit" in detail


def test_sta_warning_fails_the_read_item(tmp_path):
    rep = cmap.check(merged(tmp_path, fixture_lib(inv_sense="bogus_unate")), [CORNER], DESIGNS[:1],
                     tmp_path / "work")
    [(ok, detail)] = items(rep, "OpenSTA")
    assert not ok and "timing_sense" in detail
    assert not rep.ok


def test_leftover_internal_gate_and_unknown_line_are_seen():
    net = ("module t(a, y);\n  input a;\n  wire a;\n  output y;\n  wire y;\n"
           "  \\$_NOT_  _1_ (\n    .A(a),\n    .Y(y)\n  );\n"
           "  sky130_fd_sc_hd__inv_1 _2_ (\n    .A(a),\n    .Y(y)\n  );\n"
           "  always @(posedge a) begin end\nendmodule\n")
    counts, bad = cmap.netlist_cells(net, "t")
    assert counts == {"$_NOT_": 1, "sky130_fd_sc_hd__inv_1": 1}
    assert bad == ["always @(posedge a) begin end"]
    assert cmap.netlist_cells(net, "other")[1] == ["no module other"]


def test_missing_tool_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(cmap.shutil, "which", lambda t: None if t == "yosys" else "/bin/true")
    rep = cmap.check(merged(tmp_path, fixture_lib()), [CORNER], DESIGNS, tmp_path / "work")
    assert not rep.ok and "yosys not found on PATH" in rep.errors


@pytest.mark.parametrize("corners,designs", [([], DESIGNS), ([CORNER], []), ([CORNER], [Path("/nonexistent/x.v")])])
def test_nothing_to_check_is_an_error(tmp_path, corners, designs):
    rep = cmap.check(merged(tmp_path, fixture_lib()), corners, designs, tmp_path / "work")
    assert not rep.ok and rep.errors


def test_time_out_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(cmap, "TIMEOUT_S", 0.001)
    rep = cmap.check(merged(tmp_path, fixture_lib()), [CORNER], DESIGNS[:1], tmp_path / "work")
    assert not rep.ok and any("timed out" in e for e in rep.errors)


def test_the_library_with_every_group_is_read_too(tmp_path):
    full = tmp_path / "merged_full"
    rep = cmap.check(merged(tmp_path, fixture_lib()), [CORNER], DESIGNS[:1], tmp_path / "work", full)
    assert not rep.ok and any("merged_full" in e and "missing" in e for e in rep.errors)
    full.mkdir()
    (full / f"{CORNER}.lib").write_text(fixture_lib(inv_sense="bogus_unate"))
    (tmp_path / "x").mkdir()
    rep = cmap.check(merged(tmp_path / "x", fixture_lib()), [CORNER], DESIGNS[:1], tmp_path / "work", full)
    assert items(rep, "read_liberty of merged_full") and not items(rep, "read_liberty of merged_full")[0][0]
    (full / f"{CORNER}.lib").write_text(fixture_lib())
    (tmp_path / "y").mkdir()
    rep = cmap.check(merged(tmp_path / "y", fixture_lib()), [CORNER], DESIGNS[:1], tmp_path / "work", full)
    assert rep.ok and items(rep, "read_liberty of merged_full")[0][0]
