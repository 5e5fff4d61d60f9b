"""Receiver capacitances from the arc tables to the Liberty file and back: the pin-level table and the timing-level
choice, the writer, the check's readers of the library and of the files beside it, and its plan of playback
points."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, liberty
from overtime.checks import receiver
from overtime.spice import SpiceError

INV = "sky130_fd_sc_hd__inv_1"
CORNER = "tt_025C_1v80"
FF = 1e-15
CAP = corners.load_params()["capacitance"]


@pytest.fixture(scope="module")
def kit_inv():
    hdr, cells = kit.load_cells([INV])
    return hdr, cells[INV]


def test_the_capacitance_point_is_the_one_the_stand_in_axes_hold():
    assert (CAP["slew_ns"], CAP["load_pF"]) == (0.122474, 0.0005)


# --------------------------------------------------------------------------------------------------
# Pin-level table and timing-level choice on a stand-in cell
# --------------------------------------------------------------------------------------------------

# the capacitance point sits at slew index 1 and load index 1
SLEWS = np.array([0.01, 0.122474, 1.5])
LOADS = np.array([0.0001, 0.0005, 0.01])
HDR = kit.Header("1ns", "1V", "1mA", "1nW", "1kohm", (1.0, "pf"),
                 {f"{k}_{e}": v for k, v in (("input_threshold_pct", 50.0), ("output_threshold_pct", 50.0),
                                             ("slew_lower_threshold_pct", 20.0), ("slew_upper_threshold_pct", 80.0))
                  for e in ("rise", "fall")}, 1.0, 1.8, 1.5)


def stand_in(inputs=("A",)) -> kit.Cell:
    """A cell with two negative-unate arcs from A to Y, under B and under !B."""
    grid = kit.Table(SLEWS, LOADS)
    pins = {p: kit.Pin(p, "input") for p in inputs}
    pins["Y"] = kit.Pin("Y", "output", "!A", 0.2, 1.5)
    arcs = [kit.Arc("A", "Y", "negative_unate", "combinational", w, grid, grid) for w in ("B", "!B")]
    return kit.Cell("x", 1.0, pins, [], arcs)


def at_point(values, elsewhere: float) -> np.ndarray:
    """C over the 3 x 3 grid: values (fF, one per slew) in the capacitance point's load column, elsewhere in the
    other columns."""
    c = np.full((3, 3), elsewhere * FF)
    c[:, 1] = np.asarray(values) * FF
    return c


def table(out_edge: str, c1, c2, tag: str) -> dict:
    return {"index_1": SLEWS, "index_2": LOADS, "in_edge": "fall" if out_edge == "rise" else "rise",
            "c1_F": c1, "c2_F": c2,
            "points": [{"state": f"{tag}{i}{j}"} for i in range(3) for j in range(3)]}


def arc_tables(cell: kit.Cell, pairs: list[tuple[np.ndarray, np.ndarray]]) -> dict:
    """Both output edges of arc k carry pairs[k] (C1, C2)."""
    return {a.key: {"arc": a, **{e: table(e, c1, c2, f"{a.when}:") for e in ("rise", "fall")}}
            for a, (c1, c2) in zip(cell.arcs, pairs)}


@pytest.mark.parametrize("heavy", [0, 1])
def test_the_pin_table_is_the_arc_table_of_larger_mean_c1_plus_c2_at_the_capacitance_point_s_load(heavy):
    """At the point's load the heavy table's C1 + C2 is 4 fF at every slew (mean 4), the light one's 3, 3 and 5 fF
    (mean 3.67, largest 5, and the larger C1). The light one is heavier at every other load."""
    cell = stand_in()
    light = (at_point([2.0, 2.0, 4.0], 9.0), at_point([1.0, 1.0, 1.0], 9.0))
    heavier = (at_point([1.0, 1.5, 2.0], 0.5), at_point([3.0, 2.5, 2.0], 0.5))
    arcs = arc_tables(cell, [light, heavier] if heavy == 1 else [heavier, light])
    out = ch.receiver_tables(cell, arcs, HDR, CAP)
    assert set(out) == {("A", "rise"), ("A", "fall")}
    picked = cell.arcs[heavy]
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        rt = out[("A", edge)]
        assert (rt["arc"], rt["out_edge"], rt["load_index"]) == (picked.key, out_edge, 1)
        assert rt["load_F"] == pytest.approx(0.5 * FF, rel=1e-12)
        np.testing.assert_array_equal(rt["index_1"], SLEWS)
        np.testing.assert_allclose(rt["c1_F"] / FF, [1.0, 1.5, 2.0], rtol=1e-12)
        np.testing.assert_allclose(rt["c2_F"] / FF, [3.0, 2.5, 2.0], rtol=1e-12)
        assert rt["states"] == [f"{picked.when}:{i}1" for i in range(3)]


@pytest.mark.parametrize("first", [0, 1])
def test_of_equal_arc_tables_the_pin_table_is_the_first(first):
    cell = stand_in()
    a = (at_point([1.0, 2.0, 3.0], 1.0), at_point([2.0, 2.0, 2.0], 1.0))
    b = (at_point([1.0, 2.0, 3.0], 7.0), at_point([2.0, 2.0, 2.0], 0.1))
    arcs = arc_tables(cell, [a, b])
    if first == 1:
        arcs = dict(reversed(arcs.items()))
    out = ch.receiver_tables(cell, arcs, HDR, CAP)
    assert out[("A", "rise")]["arc"] == out[("A", "fall")]["arc"] == cell.arcs[first].key


def test_an_input_pin_with_no_arc_table_is_an_error():
    cell = stand_in(("A", "C"))
    c = at_point([1.0, 1.0, 1.0], 1.0)
    with pytest.raises(SpiceError, match="x/C: no arc table with a rise input"):
        ch.receiver_tables(cell, arc_tables(cell, [(c, c), (c, c)]), HDR, CAP)


@pytest.mark.parametrize("which", ["c1_F", "c2_F"])
@pytest.mark.parametrize("factor, written", [(1.0201, True), (0.9799, True), (1.0199, False), (0.9801, False)])
def test_a_table_past_two_percent_of_its_pin_table_somewhere_is_written_at_timing_level(which, factor, written):
    """Both arcs hold C1 = 2 fF and C2 = 3 fF everywhere, so the first is the pin table; the second arc's cell_rise
    table has one value off by the factor, at the last slew and the first load (away from the point's column)."""
    cell = stand_in()
    c1, c2 = np.full((3, 3), 2 * FF), np.full((3, 3), 3 * FF)
    arcs = arc_tables(cell, [(c1, c2), (c1, c2)])
    off = cell.arcs[1].key
    arcs[off]["rise"] = table("rise", c1.copy(), c2.copy(), "")
    arcs[off]["rise"][which][2, 0] *= factor
    out = ch.receiver_tables(cell, arcs, HDR, CAP)
    assert out[("A", "fall")]["arc"] == cell.arcs[0].key
    assert arcs[off]["rise"]["receiver_spread"] == pytest.approx(abs(factor - 1), rel=1e-6)
    assert arcs[off]["rise"]["receiver_timing"] is written
    others = [arcs[k][e] for k in arcs for e in ("rise", "fall") if (k, e) != (off, "rise")]
    assert [t["receiver_timing"] for t in others] == [False, False, False]


# --------------------------------------------------------------------------------------------------
# The writer on inv_1, and the check's reader of what it wrote
# --------------------------------------------------------------------------------------------------

C1_FF = {"rise": 2.0, "fall": 3.0}          # by input edge, at slew index 0 and load index 0


def inv_results(hdr: kit.Header, cell: kit.Cell) -> dict:
    """inv_1's tables: C1 = (C1_FF + 0.01 i + 0.1 j) fF at slew index i and load index j, C2 = C1 + 0.5 fF. Both
    tables are past 2 % of their pin table, so both are chosen for the timing level."""
    arc = cell.arcs[0]
    ar = {"arc": arc}
    for out_edge in ("rise", "fall"):
        g = arc.rise if out_edge == "rise" else arc.fall
        in_edge = "fall" if out_edge == "rise" else "rise"
        n1, n2 = len(g.index_1), len(g.index_2)
        c1 = (C1_FF[in_edge] + 0.01 * np.arange(n1)[:, None] + 0.1 * np.arange(n2)[None, :]) * FF
        pts = [{"at": [i, j], "slew_s": g.index_1[i] * hdr.time_s, "load_F": g.index_2[j] * hdr.cap_f,
                "reference_time_s": 3e-11, "i_t": np.array([2e-11, 5e-11, 8e-11]),
                "i_a": np.array([0.0, 1e-4, 0.0]), "state": f"s{i}_{j}"} for i in range(n1) for j in range(n2)]
        d = np.full((n1, n2), 1e-10)
        ar[out_edge] = {"index_1": g.index_1, "index_2": g.index_2, "in_edge": in_edge, "delay_s": d, "trans_s": d,
                        "c1_F": c1, "c2_F": c1 + 0.5 * FF, "points": pts, "states": ["none"]}
    res = {"arcs": {arc.key: ar},
           "pins": {"A": {"capacitance_F": 2e-15, "rise_capacitance_F": 2.1e-15, "fall_capacitance_F": 1.9e-15}}}
    res["receiver"] = ch.receiver_tables(cell, res["arcs"], hdr, CAP)
    assert ar["rise"]["receiver_timing"] and ar["fall"]["receiver_timing"]
    return res


def write(tmp_path, hdr, cell, res, receiver_left_out=frozenset(), name="inv.lib"):
    corner = {"name": CORNER, "temp_C": 25.0, "vdd_V": 1.8}
    return liberty.write_library(tmp_path / name, "overtime_test", hdr, corner, [cell], {cell.name: res},
                                 "test library", frozenset(), receiver_left_out)


def unquoted(v) -> str:
    return str(v).strip().strip('"')


def pin_of(lib, pin: str):
    return next(g for g in lib.get_groups("cell")[0].get_groups("pin") if unquoted(g.args[0]) == pin)


def receiver_names(group) -> list[str]:
    return [g.group_name for g in group.groups if g.group_name.startswith("receiver_capacitance")]


def test_the_pin_level_group_holds_c1_and_c2_of_both_edges_on_a_one_axis_template(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    lib = liberty.read(write(tmp_path, hdr, c, res))
    n = len(c.arcs[0].rise.index_1)
    tmpl = next(g for g in lib.get_groups("lu_table_template") if unquoted(g.args[0]) == f"receiver_cap_template_{n}")
    assert unquoted(tmpl["variable_1"]) == "input_net_transition" and "variable_2" not in tmpl
    (group,) = pin_of(lib, "A").get_groups("receiver_capacitance")
    assert receiver_names(group) == ["receiver_capacitance1_rise", "receiver_capacitance2_rise",
                                     "receiver_capacitance1_fall", "receiver_capacitance2_fall"]
    for t in group.groups:
        assert unquoted(t.args[0]) == f"receiver_cap_template_{n}"
        edge, k = t.group_name[-4:], int(t.group_name[20])
        rt = res["receiver"][("A", edge)]
        np.testing.assert_allclose(liberty.floats(t["index_1"]), rt["index_1"], rtol=1e-6)
        np.testing.assert_allclose(liberty.floats(t["values"]), rt[f"c{k}_F"] / 1e-12, rtol=1e-6)
    # C1 of a rising input at the first slew is 2 fF: 0.002 in the library's pF
    c1_rise = group.get_group("receiver_capacitance1_rise")
    assert liberty.floats(c1_rise["values"])[0] == 0.002


def test_a_timing_level_table_is_written_only_where_chosen_and_named_by_the_input_edge(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    tables = res["arcs"][c.arcs[0].key]
    tables["fall"]["receiver_timing"] = False
    lib = liberty.read(write(tmp_path, hdr, c, res))
    (tg,) = pin_of(lib, "Y").get_groups("timing")
    # negative unate: cell_rise comes from a falling input
    assert receiver_names(tg) == ["receiver_capacitance1_fall", "receiver_capacitance2_fall"]
    grid = c.arcs[0].rise
    for k in (1, 2):
        t = tg.get_group(f"receiver_capacitance{k}_fall")
        assert unquoted(t.args[0]) == liberty.template_name(grid)
        np.testing.assert_allclose(liberty.floats(t["index_2"]), grid.index_2, rtol=1e-6)
        np.testing.assert_allclose(np.asarray(t.get_array("values")), tables["rise"][f"c{k}_F"] / 1e-12, rtol=1e-6)


def test_a_left_out_model_is_written_at_neither_level_and_its_other_edge_stays(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    lib = liberty.read(write(tmp_path, hdr, c, res, frozenset({(INV, "A", "rise")})))
    (group,) = pin_of(lib, "A").get_groups("receiver_capacitance")
    assert receiver_names(group) == ["receiver_capacitance1_fall", "receiver_capacitance2_fall"]
    (tg,) = pin_of(lib, "Y").get_groups("timing")
    assert receiver_names(tg) == ["receiver_capacitance1_fall", "receiver_capacitance2_fall"]
    # a row of another cell leaves this one whole
    lib = liberty.read(write(tmp_path, hdr, c, res, frozenset({("nokit_inv", "A", "rise")})))
    assert len(receiver_names(pin_of(lib, "A").get_groups("receiver_capacitance")[0])) == 4
    assert len(receiver_names(pin_of(lib, "Y").get_groups("timing")[0])) == 4


def test_the_check_reads_back_both_levels_in_si_units(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    got = receiver.library_receivers(write(tmp_path, hdr, c, res))
    key = c.arcs[0].key
    assert set(got["pin"]) == {(INV, "A", "rise"), (INV, "A", "fall")}
    assert set(got["timing"]) == {(INV, key, "rise"), (INV, key, "fall")}
    assert got["caps"] == {(INV, "A"): (pytest.approx(2.1e-15, rel=1e-9), pytest.approx(1.9e-15, rel=1e-9))}
    assert got["related"] == {(INV, key): "A"}
    for edge in ("rise", "fall"):
        rt, t = res["receiver"][("A", edge)], got["pin"][(INV, "A", edge)]
        assert t.index_2 is None
        np.testing.assert_allclose(t.index_1, rt["index_1"] * 1e-9, rtol=1e-6)
        np.testing.assert_allclose(t.c1, rt["c1_F"], rtol=1e-5)
        np.testing.assert_allclose(t.c2, rt["c2_F"], rtol=1e-5)
        tb = res["arcs"][key]["fall" if edge == "rise" else "rise"]
        t = got["timing"][(INV, key, edge)]
        np.testing.assert_allclose(t.index_1, tb["index_1"] * 1e-9, rtol=1e-6)
        np.testing.assert_allclose(t.index_2, tb["index_2"] * 1e-12, rtol=1e-6)
        np.testing.assert_allclose(t.c1, tb["c1_F"], rtol=1e-5)
        np.testing.assert_allclose(t.c2, tb["c2_F"], rtol=1e-5)


# the pin-level C1 of a rising input; no other values line of the library starts with this number
C1_RISE_VALUES = 'values ("0.002, '
C2_RISE_PIN = re.compile(r'\n *receiver_capacitance2_rise \("receiver_cap_template_\d+"\) \{[^}]*\}')


@pytest.mark.parametrize("garble, match", [("no C2", "receiver_capacitance2 missing beside its partner"),
                                            ("short", "receiver_capacitance1_rise has 6 values for axes"),
                                            ("zero", "not a positive capacitance"),
                                            ("negative", "not a positive capacitance"),
                                            ("no rise_capacitance", "lacks rise/fall_capacitance")])
def test_a_garbled_receiver_table_or_pin_is_a_read_error(tmp_path, kit_inv, garble, match):
    hdr, c = kit_inv
    path = write(tmp_path, hdr, c, inv_results(hdr, c))
    text = path.read_text()
    assert text.count(C1_RISE_VALUES) == 1 and len(C2_RISE_PIN.findall(text)) == 1
    receiver.library_receivers(path)
    if garble == "no C2":
        text = C2_RISE_PIN.sub("", text)
    elif garble == "no rise_capacitance":
        assert text.count("rise_capacitance : 0.0021;") == 1
        text = text.replace("rise_capacitance : 0.0021;", "")
    else:
        new = {"short": 'values ("', "zero": 'values ("0, ', "negative": 'values ("-0.002, '}[garble]
        text = text.replace(C1_RISE_VALUES, new)
    path.write_text(text)
    with pytest.raises(liberty.LibertyReadError, match=match):
        receiver.library_receivers(path)


def test_published_against_full_library(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    key = c.arcs[0].key
    listed = {(INV, "A", "rise")}
    full = receiver.library_receivers(write(tmp_path, hdr, c, res, name="full.lib"))
    published = receiver.library_receivers(write(tmp_path, hdr, c, res, frozenset(listed), name="published.lib"))
    assert receiver.published_problems(full, published, listed, "c") == []

    gone = [f"c/{INV}/A/rise (pin level)", f"c/{INV}/{key}/rise (timing level)"]
    assert receiver.published_problems(full, full, listed, "c") == \
        [f"{g}: left out but written in the published library" for g in gone]
    assert receiver.published_problems(full, published, set(), "c") == \
        [f"{g}: not written as in the full library" for g in gone]

    # other values in one pin-level and one timing-level table
    res["receiver"][("A", "fall")]["c1_F"] = res["receiver"][("A", "fall")]["c1_F"] * 1.01
    res["arcs"][key]["rise"]["c2_F"] = res["arcs"][key]["rise"]["c2_F"] * 0.99
    other = receiver.library_receivers(write(tmp_path, hdr, c, res, name="other.lib"))
    assert receiver.published_problems(full, other, set(), "c") == \
        [f"c/{INV}/A/fall (pin level): not written as in the full library",
         f"c/{INV}/{key}/fall (timing level): not written as in the full library"]


# --------------------------------------------------------------------------------------------------
# receiver.csv and points.csv
# --------------------------------------------------------------------------------------------------

def test_receiver_rows_read_back_and_two_arcs_for_one_model_are_an_error(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    path = liberty.write_receiver(tmp_path / "receiver.csv", [c], {INV: res}, hdr)
    rows = receiver.read_pin_rows(path, hdr.cap_f)
    assert set(rows) == {(INV, "A", "rise"), (INV, "A", "fall")}
    for edge in ("rise", "fall"):
        rt = res["receiver"][("A", edge)]
        arc, load, states = rows[(INV, "A", edge)]
        assert (arc, states) == (c.arcs[0].key, rt["states"])
        assert load == pytest.approx(0.5 * FF, rel=1e-9)
    assert rows[(INV, "A", "rise")][2] == [f"s{i}_0" for i in range(len(c.arcs[0].fall.index_1))]

    lines = path.read_text().splitlines()
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join([lines[0].replace("arc,out_edge", "out_edge,arc")] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="header"):
        receiver.read_pin_rows(bad, hdr.cap_f)
    assert lines[2].count(f",{c.arcs[0].key},") == 1
    bad.write_text("\n".join(lines[:2] + [lines[2].replace(f",{c.arcs[0].key},", ",A_Y_positive_unate,")]
                             + lines[3:]) + "\n")
    with pytest.raises(ValueError, match="two arc tables"):
        receiver.read_pin_rows(bad, hdr.cap_f)
    bad.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(ValueError, match="7 fields, not 8"):
        receiver.read_pin_rows(bad, hdr.cap_f)


def test_points_rows_map_to_slew_and_load_indices(tmp_path):
    head = ",".join(liberty.POINTS_COLUMNS)
    rows = [("0.5", "0.01", "B=1"), ("0.01", "0.002", "B=0"), ("0.5", "0.002", "B=1;x"), ("0.01", "0.01", "B=0;x")]
    path = tmp_path / "points.csv"
    path.write_text(head + "\n" + "".join(f"x,Y,A,negative_unate,B,fall,{s},{ld},{st},1e-10,1e-10,{st}\n"
                                          for s, ld, st in rows))
    assert receiver.read_states(path) == {("x", "A_Y_negative_unate_when_B", "fall"): {
        (1, 1): "B=1", (0, 0): "B=0", (1, 0): "B=1;x", (0, 1): "B=0;x"}}
    path.write_text(head.replace("index_1,index_2", "index_2,index_1") + "\n")
    with pytest.raises(ValueError, match="header"):
        receiver.read_states(path)


# --------------------------------------------------------------------------------------------------
# Playback points
# --------------------------------------------------------------------------------------------------

ARC = kit.Arc("A", "Y", "negative_unate", "combinational", None, None, None)
I1 = np.array([10e-12, 30e-12, 100e-12, 400e-12, 1500e-12])
I2 = np.array([0.5, 2.0, 8.0, 40.0]) * FF


def plan_inputs():
    tables = {"pin": {("x", "A", "rise"): receiver.Table(I1, None, np.full(5, 2 * FF), np.full(5, 3 * FF))},
              "timing": {("x", ARC.key, "rise"): receiver.Table(I1, I2, np.full((5, 4), 2 * FF),
                                                                np.full((5, 4), 3 * FF))},
              "caps": {("x", "A"): (2e-15, 2.1e-15)}}
    pin_rows = {("x", "A", "rise"): (ARC.key, 0.5 * FF, [f"p{i}" for i in range(5)])}
    # a rising input makes the negative-unate arc's output fall; the rise table's states must not be taken
    states = {("x", ARC.key, e): {(i, j): f"{e}{i}{j}" for i in range(5) for j in range(4)} for e in ("rise", "fall")}
    return tables, pin_rows, states, {("x", ARC.key): ARC}


def interval(axis, x) -> int:
    """The interval that holds x strictly inside, away from its log and linear midpoints."""
    k = int(np.searchsorted(axis, x)) - 1
    lo, hi = axis[k], axis[k + 1]
    assert lo < x < hi
    assert not math.isclose(x, math.sqrt(lo * hi), rel_tol=1e-3)
    assert not math.isclose(x, 0.5 * (lo + hi), rel_tol=1e-3)
    return k


@pytest.mark.parametrize("fraction", [0.37, 0.63])
def test_playback_points_sit_inside_intervals_and_take_the_nearest_grid_point_s_state(fraction):
    """On a log scale, a point at 0.37 of an interval is nearer its lower end and one at 0.63 nearer its upper end."""
    tables, pin_rows, states, arcs = plan_inputs()
    settings = dict(receiver.load_settings(), interval_fraction=fraction)
    points = receiver.plan("c", tables, pin_rows, states, arcs, settings)
    up = int(fraction > 0.5)          # the nearer end of the interval on a log scale
    pin = [p for p in points if p.level == "pin"]
    assert [interval(I1, p.slew_s) for p in pin] == [0, 1, 3]
    for p in pin:
        assert (p.arc, p.load_F, p.edge) == (ARC.key, 0.5 * FF, "rise")
        assert p.state == f"p{interval(I1, p.slew_s) + up}"
    timing = [p for p in points if p.level == "timing"]
    at = [(interval(I1, p.slew_s), interval(I2, p.load_F)) for p in timing]
    assert sorted(at) == [(0, 2), (1, 1), (3, 0)]
    for p, (i, j) in zip(timing, at):
        assert (p.arc, p.pin, p.edge) == (ARC.key, "A", "rise")
        assert p.state == f"fall{i + up}{j + up}"


def test_a_pin_level_table_without_its_receiver_row_is_an_error():
    tables, _, states, arcs = plan_inputs()
    with pytest.raises(ValueError, match="no row in the receiver file"):
        receiver.plan("c", tables, {}, states, arcs, receiver.load_settings())


# --------------------------------------------------------------------------------------------------
# The committed lists and settings
# --------------------------------------------------------------------------------------------------

ROW = """
[[model]]
corner = "tt_125C_1v80"
cell = "sky130_fd_sc_hd__inv_1"
pin = "A"
edge = "{edge}"
error_pct = {error_pct}
point = "tt_125C_1v80/sky130_fd_sc_hd__inv_1/A/rise/pin/0"
"""


def left_out_file(tmp_path, text: str):
    p = tmp_path / "receiver_left_out.toml"
    p.write_text(text)
    return p


def test_the_committed_receiver_left_out_list_loads():
    assert isinstance(liberty.load_receiver_left_out(), list)


def test_receiver_left_out_rows_load_and_an_empty_file_gives_none(tmp_path):
    rows = liberty.load_receiver_left_out(left_out_file(tmp_path, ROW.format(edge="rise", error_pct=-2.5)
                                                        + ROW.format(edge="fall", error_pct=3)))
    assert [(r["edge"], r["error_pct"]) for r in rows] == [("rise", -2.5), ("fall", 3)]
    assert liberty.receiver_left_out_at(rows, "tt_125C_1v80") == {(INV, "A", "rise"), (INV, "A", "fall")}
    assert liberty.receiver_left_out_at(rows, CORNER) == frozenset()
    assert liberty.load_receiver_left_out(left_out_file(tmp_path, "# none\n")) == []


@pytest.mark.parametrize("text, match", [
    (ROW.format(edge="rise", error_pct=-2.5) + 'arc = "A_Y_negative_unate"\n', "keys"),
    (ROW.format(edge="rise", error_pct=-2.5).replace('pin = "A"\n', ""), "keys"),
    (ROW.format(edge="both", error_pct=-2.5), "edge 'both'"),
    (ROW.format(edge="rise", error_pct='"-2.5"'), "error_pct is not a float"),
    (ROW.format(edge="rise", error_pct=-2.5) + ROW.format(edge="rise", error_pct=-3.1), "listed twice"),
])
def test_a_garbled_receiver_left_out_row_is_an_error(tmp_path, text, match):
    with pytest.raises(ValueError, match=match):
        liberty.load_receiver_left_out(left_out_file(tmp_path, text))


def test_a_missing_receiver_left_out_list_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        liberty.load_receiver_left_out(tmp_path / "absent.toml")


def settings_file(tmp_path, old: str = "", new: str = ""):
    text = receiver.SETTINGS.read_text()
    assert text.count(old) == 1 or not old
    p = tmp_path / "receiver.toml"
    p.write_text(text.replace(old, new) if old else text)
    return p


@pytest.mark.parametrize("new, ok", [("interval_fraction = 0.37", True), ("interval_fraction = 0.999", True),
                                     ("interval_fraction = 0.5", False), ("interval_fraction = 1.0", False),
                                     ("interval_fraction = 0.0", False), ("", False)])
def test_receiver_settings_need_every_key_and_a_fraction_inside_and_off_the_midpoint(tmp_path, new, ok):
    p = settings_file(tmp_path, "interval_fraction = 0.37", new)
    if ok:
        assert receiver.load_settings(p)["interval_fraction"] == float(new.split("=")[1])
    else:
        with pytest.raises(ValueError):
            receiver.load_settings(p)


def test_missing_receiver_settings_are_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        receiver.load_settings(tmp_path / "absent.toml")


def test_openstas_reads_both_levels_with_no_warning(tmp_path, kit_inv):
    from overtime.checks import map as cmap

    hdr, cell = kit_inv
    path = write(tmp_path, hdr, cell, inv_results(hdr, cell))
    text = path.read_text()
    assert "receiver_capacitance2_fall (\"delay_template" in text and "receiver_capacitance () {" in text
    ok, detail = cmap.read_in_sta(path, tmp_path / "sta", {cell.name})
    assert ok, detail


def test_a_library_without_receiver_tables_declares_no_receiver_template(tmp_path, kit_inv):
    hdr, cell = kit_inv
    res = inv_results(hdr, cell)
    both = frozenset((cell.name, "A", edge) for edge in ("rise", "fall"))
    assert "receiver_cap_template" not in write(tmp_path, hdr, cell, res, both).read_text()
    one = write(tmp_path, hdr, cell, res, frozenset({(cell.name, "A", "rise")}), name="one.lib").read_text()
    assert one.count('lu_table_template ("receiver_cap_template_') == 1


def test_an_input_pin_without_its_pin_table_in_the_full_library_is_reported(tmp_path, kit_inv):
    hdr, cell = kit_inv
    res = inv_results(hdr, cell)
    full = receiver.library_receivers(write(tmp_path, hdr, cell, res))
    assert receiver.coverage_problems(full, {cell.name: ["A"]}, CORNER) == []
    part = receiver.library_receivers(write(tmp_path, hdr, cell, res, frozenset({(cell.name, "A", "fall")}),
                                            name="part.lib"))
    problems = receiver.coverage_problems(part, {cell.name: ["A"]}, CORNER)
    assert len(problems) == 1 and f"{cell.name}/A fall" in problems[0]
    assert len(receiver.coverage_problems(full, {cell.name: ["A", "B"]}, CORNER)) == 2


def test_a_timing_level_table_of_an_edge_left_out_whole_must_be_gone_from_the_published_library(tmp_path, kit_inv):
    hdr, c = kit_inv
    res = inv_results(hdr, c)
    key = c.arcs[0].key
    full = receiver.library_receivers(write(tmp_path, hdr, c, res, name="full.lib"))
    corner = {"name": CORNER, "temp_C": 25.0, "vdd_V": 1.8}

    # inv_1 is negative unate: its falling output edge carries the rising input's timing-level table
    path = liberty.write_library(tmp_path / "edge.lib", "overtime_test", hdr, corner, [c], {c.name: res},
                                 "test library", frozenset(), frozenset(), frozenset({(INV, key, "fall")}))
    published = receiver.library_receivers(path)
    gone = {(INV, key, "rise")}
    assert receiver.published_problems(full, published, set(), "c", gone) == []
    assert receiver.published_problems(full, published, set(), "c") == \
        [f"c/{INV}/{key}/rise (timing level): not written as in the full library"]
    assert receiver.published_problems(full, full, set(), "c", gone) == \
        [f"c/{INV}/{key}/rise (timing level): left out but written in the published library"]
    assert receiver.published_problems(full, published, set(), "c", {(INV, key, "fall")}) != []
