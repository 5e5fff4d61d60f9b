"""Slowest side state, deck rendering, and the Liberty writer read back."""
import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, liberty, netlist


def test_pick_slowest_both_orders():
    a = np.array([[1.0, 5.0], [3.0, 2.0]])
    b = np.array([[2.0, 4.0], [3.5, 1.0]])
    np.testing.assert_array_equal(ch.pick_slowest([a, b]), [[1, 0], [1, 0]])
    np.testing.assert_array_equal(ch.pick_slowest([b, a]), [[0, 1], [0, 1]])


def test_pick_slowest_takes_the_first_of_equal_values():
    a = np.array([1.0, 5.0])
    np.testing.assert_array_equal(ch.pick_slowest([a, a.copy(), a + 1.0]), [2, 2])
    np.testing.assert_array_equal(ch.pick_slowest([a, a.copy()], "transition"), [0, 0])


def test_pick_slowest_rejects_nan_and_empty():
    with pytest.raises(ValueError, match="delay is not finite"):
        ch.pick_slowest([np.array([1.0, np.nan]), np.array([1.0, 2.0])])
    with pytest.raises(ValueError, match="transition is not finite"):
        ch.pick_slowest([np.array([1.0, 2.0]), np.array([np.inf, 2.0])], "transition")
    with pytest.raises(ValueError):
        ch.pick_slowest([])


def test_unknown_set_and_corner_fail():
    with pytest.raises(FileNotFoundError):
        corners.cell_set("nokit")
    with pytest.raises(KeyError):
        corners.corner(corners.load_params(), "nokit_025C_1v80")


def test_a_cell_without_a_netlist_is_refused_before_anything_is_written(tmp_path):
    inv, nand = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
    with pytest.raises(ValueError, match=f"no netlist given for tt_025C_1v80/{nand}$"):
        ch.characterise_corners(["tt_025C_1v80"], [inv, nand], tmp_path, {"tt_025C_1v80": {inv: tmp_path / "a.sp"}})
    with pytest.raises(ValueError, match=f"for tt_025C_1v80/{inv}, tt_025C_1v80/{nand}$"):
        ch.characterise_corners(["tt_025C_1v80"], [inv, nand], tmp_path, {"tt_125C_1v80": {inv: tmp_path / "a.sp"}})
    with pytest.raises(ValueError, match=f"no netlist given for tt_025C_1v80/{nand}$"):
        ch.characterise("tt_025C_1v80", [inv, nand], tmp_path, {inv: tmp_path / "a.sp"})
    assert list(tmp_path.iterdir()) == []


def test_deck_for_negative_unate_fall(tmp_path):
    hdr, cells = kit.load_cells(["sky130_fd_sc_hd__xnor2_1"])
    c = cells["sky130_fd_sc_hd__xnor2_1"]
    arc = next(a for a in c.arcs if a.related_pin == "A" and a.sense == "negative_unate")
    params = corners.load_params()
    models = netlist.write_models(tmp_path, cells)
    net = netlist.write_netlist(tmp_path, "tt_025C_1v80", c)
    assert net.read_text() == c.subckt                      # the kit's subckt, unchanged
    job = ch.table_job(ch.TableTask("tt_025C_1v80", c.name, arc, "fall", {"B": 0}), hdr, c, params, models, net)
    d = job.deck
    assert "Vin A 0 PWL(0 0 2e-11 0 3.66667e-11 1.8)" in d      # output falls: input rises
    assert "VB B 0 0\n" in d
    assert "trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1" in d
    assert "trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1" in d  # 80 % then 20 % on a fall
    assert d.count("alter @vin[pwl]") == 49
    # the full ramp of the slowest slew: 1.5 ns / 0.6 = 2.5 ns
    assert "alter @vin[pwl] = [ 0 0 2e-11 0 2.52e-09 1.8 ]" in d
    assert job.spec["in_edge"] == "rise" and job.spec["out_edge"] == "fall"


@pytest.mark.parametrize("out_edge, in_edge, far", [("rise", "fall", 0.2), ("fall", "rise", 0.8)])
def test_the_far_threshold_of_the_receiver_capacitances_is_the_input_edge_s_last_slew_threshold(tmp_path, out_edge,
                                                                                                in_edge, far):
    hdr, cells = ch.load_cells(["sky130_fd_sc_hd__inv_1"])
    c = cells["sky130_fd_sc_hd__inv_1"]
    arc = c.arcs[0]
    assert arc.sense == "negative_unate"
    job = ch.table_job(ch.TableTask("tt_025C_1v80", c.name, arc, out_edge, {}), hdr, c, corners.load_params(),
                       tmp_path / "tt.spice", tmp_path / "inv.sp")
    assert job.spec["in_edge"] == in_edge
    assert job.spec["in_far_frac"] == pytest.approx(far, rel=1e-12)


def _fake_results(cell: kit.Cell, hdr: kit.Header):
    out = {"arcs": {}, "pins": {}}
    for p in cell.inputs:
        out["pins"][p] = {"capacitance_F": 2e-15, "rise_capacitance_F": 2.1e-15, "fall_capacitance_F": 1.9e-15}
    for arc in cell.arcs:
        ar = {"arc": arc}
        for e, sign in (("rise", 1), ("fall", -1)):
            g = arc.rise if e == "rise" else arc.fall
            pts = []
            for s in g.index_1:
                for ld in g.index_2:
                    pts.append({"slew_s": s * 1e-9, "load_F": ld * 1e-12, "reference_time_s": 2e-11 + s * 1e-9 / 1.2,
                                "i_t": np.array([2e-11, 5e-11, 8e-11]), "i_a": sign * np.array([0.0, 1e-4, 0.0]),
                                "state": "B=0"})
            shape = (len(g.index_1), len(g.index_2))
            d = np.add.outer(g.index_1, g.index_2) * 1e-9 + (1e-12 if e == "rise" else 0)
            ar[e] = {"index_1": g.index_1, "index_2": g.index_2, "delay_s": d, "trans_s": 2 * d,
                     "in_edge": ch.TableTask("", cell.name, arc, e, {}).in_edge, "c1_F": np.full(shape, 2e-15),
                     "c2_F": np.full(shape, 3e-15), "points": pts, "states": ["B=0"]}
            assert d.shape == shape
        out["arcs"][arc.key] = ar
    out["receiver"] = ch.receiver_tables(cell, out["arcs"], hdr, corners.load_params()["capacitance"])
    return out


def test_liberty_written_and_read_back(tmp_path):
    hdr, cells = kit.load_cells(["sky130_fd_sc_hd__xnor2_1"])
    c = cells["sky130_fd_sc_hd__xnor2_1"]
    res = {c.name: _fake_results(c, hdr)}
    corner = {"name": "tt_125C_1v80", "temp_C": 125.0, "vdd_V": 1.8}
    p = liberty.write_library(tmp_path / "x.lib", "overtime_test", hdr, corner, [c], res, "test library")
    lib = liberty.read(p)
    u = liberty.units(lib)
    assert u == {"time_s": 1e-9, "current_A": 1e-3, "cap_F": 1e-12, "vdd_V": 1.8}
    assert float(lib["nom_temperature"]) == 125.0
    cell = lib.get_groups("cell")[0]
    pa = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == "A"][0]
    assert float(pa["rise_capacitance"]) == pytest.approx(0.0021)      # pF
    y = [g for g in cell.get_groups("pin") if str(g.args[0]).strip('"') == "Y"][0]
    tgs = y.get_groups("timing")
    assert len(tgs) == 4
    t0 = tgs[0]
    cr = t0.get_group("cell_rise")
    vals = np.asarray(cr.get_array("values"))
    g = c.arcs[0].rise
    # values in ns: index_1[2] + index_2[5] (+ 1 ps on rise)
    assert vals[2, 5] == pytest.approx(g.index_1[2] + g.index_2[5] + 1e-3, rel=1e-6)
    vec = t0.get_groups("output_current_fall")[0].get_groups("vector")[0]
    assert liberty.floats(vec["values"])[1] == pytest.approx(-0.1)       # -1e-4 A in mA
    assert liberty.floats(vec["index_3"])[1] == pytest.approx(0.05)      # 50 ps in ns
    assert float(vec["reference_time"]) == pytest.approx(0.02 + 0.01 / 1.2, rel=1e-5)      # six digits
    text = p.read_text()
    assert "voltage_map (VDD, 1.8);" in text and 'default_operating_conditions : "tt_125C_1v80";' in text


def test_non_unate_arc_is_refused():
    from dataclasses import replace
    from overtime.spice import SpiceError
    _, cells = kit.load_cells(["sky130_fd_sc_hd__inv_1"])
    arc = replace(cells["sky130_fd_sc_hd__inv_1"].arcs[0], sense="non_unate")
    with pytest.raises(SpiceError, match="non_unate"):
        ch.TableTask("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", arc, "rise", {}).in_edge
