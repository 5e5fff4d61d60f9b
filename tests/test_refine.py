"""Grid refinement (*overtime-ccs: method*, "Grid refinement"): the points between the grid points, the half-bound
test, the splits, the rounds, and the refined axes as the characteriser reads them."""
import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, refine

I1 = [0.1, 0.3, 0.7]            # two slew intervals
I2 = [1.0, 2.0, 5.0]            # two load intervals


def test_between_points_are_interval_midpoints_and_cell_centres():
    pts = refine.between_points(I1, I2)
    assert (0.2, 1.0, ("slew", 0)) in pts and (0.5, 5.0, ("slew", 1)) in pts
    assert (0.1, 1.5, ("load", 0)) in pts and (0.7, 3.5, ("load", 1)) in pts
    assert (0.5, 3.5, ("both", 1, 1)) in pts
    assert len(pts) == 2 * 3 + 2 * 3 + 2 * 2
    # added values keep the kit's six significant digits
    assert refine.midpoint(0.650743, 1.5) == 1.07537


def test_the_bound_is_5_percent_or_2_ps_whichever_is_larger():
    assert refine.bound(100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert refine.bound(10e-12) == pytest.approx(2e-12, rel=1e-12, abs=0)
    assert refine.bound(-100e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)


def _grid():
    # every corner differs and the table is bilinear: v = 10 ps x (1 + slew) x load + 3 ps x slew
    return np.array([[1e-11 * (1 + a) * b + 3e-12 * a for b in I2] for a in I1])


def test_a_point_just_past_half_the_bound_misses_and_one_just_inside_does_not():
    g = _grid()
    # at the centre (0.5, 3.5): interpolation gives 10 x 1.5 x 3.5 + 1.5 = 54 ps; half the bound is 1 ps (2 ps / 2,
    # as 5 % of 54 ps is 2.7 ps: half of that is 1.35 ps)
    ip = refine.interp.bilinear(I1, I2, g, 0.5, 3.5)
    assert ip == pytest.approx(54e-12, rel=1e-12, abs=0)
    half = 0.5 * 0.05 * 54e-12
    inside = [(0.5, 3.5, ("both", 1, 1), 54e-12 * 1.0249)]      # 2.49 % off: inside half the 5 %
    assert refine.misses(I1, I2, g, inside) == []
    past = [(0.5, 3.5, ("both", 1, 1), 54e-12 * 1.0262)]        # 2.62 % off (of the simulated value): past it
    (m,) = refine.misses(I1, I2, g, past)
    assert m[2] == ("both", 1, 1) and abs(m[3] - m[4]) > half
    below = [(0.5, 3.5, ("both", 1, 1), 54e-12 * 0.974)]        # and below the interpolation
    assert len(refine.misses(I1, I2, g, below)) == 1


def test_splits_follow_the_kind_of_point_that_missed_in_either_order():
    slew = (0.2, 1.0, ("slew", 0), 1.0, 2.0)
    load = (0.7, 3.5, ("load", 1), 1.0, 2.0)
    centre_other = (0.5, 1.5, ("both", 1, 0), 1.0, 2.0)      # neither of its intervals split: both are
    centre_covered = (0.2, 3.5, ("both", 0, 1), 1.0, 2.0)    # slew 0 and load 1 already split: nothing more
    for order in ([slew, load, centre_other, centre_covered], [centre_covered, centre_other, load, slew]):
        assert refine.splits(order, 3, 3) == ({0, 1}, {1, 0})
    assert refine.splits([centre_covered, slew], 3, 3) == ({0}, set())
    assert refine.splits([], 3, 3) == (set(), set())
    with pytest.raises(ValueError):
        refine.splits([(0.9, 1.0, ("slew", 2), 1.0, 2.0)], 3, 3)       # no third interval on a 3-point axis


def test_split_axis_adds_the_midpoints_of_the_chosen_intervals_only():
    assert refine.split_axis([0.1, 0.3, 0.7], {1}) == [0.1, 0.3, 0.5, 0.7]
    assert refine.split_axis([0.1, 0.3, 0.7], {0, 1}) == [0.1, 0.2, 0.3, 0.5, 0.7]
    assert refine.split_axis([0.1, 0.3, 0.7], set()) == [0.1, 0.3, 0.7]


def test_an_axis_is_split_up_to_the_most_points_and_not_past_them():
    a13 = [float(k) for k in range(13)]
    a14 = [float(k) for k in range(14)]
    n1, n2 = refine.next_axes(a13, I2, {0}, {1})          # 13 + 1 = 14 points: allowed
    assert len(n1) == 14 and n1[1] == 0.5 and n2 == [1.0, 2.0, 3.5, 5.0]
    n1, n2 = refine.next_axes(a14, I2, {0}, {1})          # 14 + 1 = 15: that axis stays, the other is split
    assert n1 == a14 and n2 == [1.0, 2.0, 3.5, 5.0]
    n1, n2 = refine.next_axes(I1, a14, {1}, {0, 1})
    assert n1 == [0.1, 0.3, 0.5, 0.7] and n2 == a14


# --------------------------------------------------------------------------------------------------
# The axes file as the characteriser reads it
# --------------------------------------------------------------------------------------------------

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


def _block(cell, arc, edge, i1, i2):
    def row(xs):
        return "[" + ", ".join(repr(float(x)) for x in xs) + "]"
    return (f'[[table]]\ncell = "{cell}"\narc = "{arc}"\nedge = "{edge}"\n'
            f"index_1 = {row(i1)}\nindex_2 = {row(i2)}\n")


def _axes(tmp_path, i1, i2, edge="fall", twice=False, arc="A_Y_negative_unate"):
    p = tmp_path / "axes.toml"
    p.write_text("# test axes\n" + _block(INV, arc, edge, i1, i2) * (2 if twice else 1))
    return p


def test_refined_axes_replace_the_kit_grid_of_that_table_only(tmp_path):
    _, cells = kit.load_cells([INV])
    g = cells[INV].arcs[0].fall
    i1 = sorted(list(g.index_1) + [1.07537])
    p = _axes(tmp_path, i1, list(g.index_2))
    hdr, got = ch.load_cells([INV], p)
    arc = got[INV].arcs[0]
    assert list(arc.fall.index_1) == pytest.approx(i1, rel=1e-12) and len(arc.fall.index_1) == 8
    assert len(arc.rise.index_1) == 7                       # the rise table keeps the kit's axes
    # the capacitance point is found by value on the refined axis (the kit's fourth slew, first load)
    assert ch.capacitance_point(arc.fall, hdr, corners.load_params()["capacitance"]) == (3, 0)
    no_cap = kit.Table(np.array([0.01, 0.2]), np.array([0.0005, 0.01]))
    with pytest.raises(ch.SpiceError):
        ch.capacitance_point(no_cap, hdr, corners.load_params()["capacitance"])


def test_axes_that_drop_a_kit_point_or_are_garbled_are_errors(tmp_path):
    _, cells = kit.load_cells([INV])
    g = cells[INV].arcs[0].fall
    drop = list(g.index_1)[:-1] + [1.4]
    with pytest.raises(ValueError, match="drop a kit point"):
        ch.load_cells([INV], _axes(tmp_path, drop, list(g.index_2)))
    with pytest.raises(ValueError, match="twice"):
        ch.load_axes(_axes(tmp_path, list(g.index_1), list(g.index_2), twice=True))
    with pytest.raises(ValueError, match="increase"):
        ch.load_axes(_axes(tmp_path, list(g.index_1)[::-1], list(g.index_2)))
    with pytest.raises(ValueError, match="neither rise nor fall"):
        ch.load_axes(_axes(tmp_path, list(g.index_1), list(g.index_2), edge="up"))
    with pytest.raises(ValueError, match="name no table"):
        ch.load_cells([INV], _axes(tmp_path, list(g.index_1), list(g.index_2), arc="B_Y_negative_unate"))
    assert ch.load_axes(tmp_path / "absent.toml") == {}
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[table]]\ncell = \n")
    with pytest.raises(ValueError):
        ch.load_axes(garbled)


def test_refinement_starts_from_both_edges_of_every_arc_on_their_own_axes(tmp_path):
    # the inverter's fall and the nand's B rise refined, so that each edge's axes differ from the other edge's
    _, kit_cells = kit.load_cells([INV, NAND])
    inv = kit_cells[INV].arcs[0].fall
    nand_b = next(arc for arc in kit_cells[NAND].arcs if arc.related_pin == "B").rise
    inv_slews = sorted(list(inv.index_1) + [refine.midpoint(0.650743, 1.5)])
    nand_loads = sorted(list(nand_b.index_2) + [refine.midpoint(0.0632852, 0.166636)])
    axes = tmp_path / "axes.toml"
    axes.write_text(_block(INV, "A_Y_negative_unate", "fall", inv_slews, inv.index_2)
                    + _block(NAND, "B_Y_negative_unate", "rise", nand_b.index_1, nand_loads))
    _, cells = ch.load_cells([INV, NAND], axes)

    tables = refine.start_tables([cells[INV], cells[NAND]])
    arcs = [(INV, "A_Y_negative_unate"), (NAND, "A_Y_negative_unate"), (NAND, "B_Y_negative_unate")]
    assert sorted(tables) == sorted((cell, arc, edge) for cell, arc in arcs for edge in ("rise", "fall"))
    for (cell, arc, edge), ts in tables.items():
        assert (ts.cell, ts.arc.key, ts.edge) == (cell, arc, edge)
        own = getattr(ts.arc, edge)
        assert ts.i1 == pytest.approx(list(own.index_1), rel=1e-12, abs=0)
        assert ts.i2 == pytest.approx(list(own.index_2), rel=1e-12, abs=0)
        assert ts.values == {} and not ts.done and ts.missed == []

    # each edge on its own axes, the refined one and the kit's
    assert len(tables[(INV, "A_Y_negative_unate", "fall")].i1) == 8
    assert len(tables[(INV, "A_Y_negative_unate", "rise")].i1) == 7
    assert len(tables[(NAND, "B_Y_negative_unate", "rise")].i2) == 8
    assert len(tables[(NAND, "B_Y_negative_unate", "fall")].i2) == 7


BENT = (INV, "A_Y_negative_unate", "fall")


def refine_closed_forms(tmp_path, monkeypatch):
    """refine() with its simulation replaced by closed forms, no ngspice: delay 10 + 20 x slew + 100 x load ps
    (bilinear, so interpolation is exact) in every table but inv_1's fall table, which adds 40 x slew^2 ps. Its
    widest slew interval (0.650743 to 1.5 ns) then misses by 40 x 0.849^2 / 4 = 7.2 ps against half a 2 ps
    bound, so that table, and only that one, gains slew points."""
    def simulate(points, tables, corner, *args):
        out = {}
        for key, pts in points.items():
            bend = 40.0 if tables[key].key == BENT else 0.0
            out[key] = {(x, y): (1e-12 * (10 + 20 * x + 100 * y + bend * x * x), 1e-12 * (10 + 30 * x))
                        for x, y in pts}
        return out

    monkeypatch.setattr(refine, "_simulate", simulate)
    monkeypatch.setattr(refine, "write_models", lambda build, cells: build / "tt.spice")
    nets = {"tt_025C_1v80": {cell: tmp_path / f"{cell}.sp" for cell in (INV, NAND)}}
    return refine.refine(["tt_025C_1v80"], [INV, NAND], tmp_path, nets, 1, log=lambda line: None)


def test_refinement_loop_splits_only_the_table_that_misses_and_keeps_every_cell(tmp_path, monkeypatch):
    tables, rounds = refine_closed_forms(tmp_path, monkeypatch)

    kit_cells = kit.load_cells([INV, NAND])[1]
    assert set(tables) == set(refine.start_tables([kit_cells[INV], kit_cells[NAND]]))
    assert {key[0] for key in tables} == {INV, NAND}
    for key, ts in tables.items():
        g = getattr(next(a for a in kit_cells[key[0]].arcs if a.key == key[1]), key[2])
        assert ts.done and not ts.missed, key
        assert ts.i2 == [float(x) for x in g.index_2], key
        if key == BENT:
            assert len(ts.i1) > len(g.index_1) and set(map(float, g.index_1)) < set(ts.i1)
        else:
            assert ts.i1 == [float(x) for x in g.index_1], key
    assert rounds[0].startswith("round 1: 6 tables judged, 1 refined")


# The bent table settles in round 3, or stops at 7 slews (the kit's: no split fits) or after a single round; the
# others settle in round 1. A finished table is judged in no later round.
@pytest.mark.parametrize("max_rounds, max_points, rounds, missed", [
    (3, 14, ["round 1: 6 tables judged, 1 refined, 5 settled", "round 2: 1 tables judged, 1 refined, 5 settled",
             "round 3: 1 tables judged, 0 refined, 6 settled"], False),
    (3, 7, ["round 1: 6 tables judged, 0 refined, 5 settled"], True),
    (1, 14, ["round 1: 6 tables judged, 1 refined, 5 settled"], True)])
def test_a_finished_table_is_not_refined_again(tmp_path, monkeypatch, max_rounds, max_points, rounds, missed):
    monkeypatch.setattr(refine, "MAX_ROUNDS", max_rounds)
    monkeypatch.setattr(refine, "MAX_POINTS", max_points)
    tables, got = refine_closed_forms(tmp_path, monkeypatch)
    assert got == rounds
    assert all(ts.done for ts in tables.values())
    assert [key for key, ts in tables.items() if ts.missed] == ([BENT] if missed else [])


def test_refinement_without_a_cell_s_netlist_is_refused(tmp_path, monkeypatch):
    inv, nand = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
    monkeypatch.setattr(refine, "write_models", lambda build, cells: build / "tt.spice")
    nets = {"tt_025C_1v80": {inv: tmp_path / f"{inv}.sp"}}
    with pytest.raises(ValueError, match="no netlist"):
        refine.refine(["tt_025C_1v80"], [inv, nand], tmp_path, nets, 1, log=lambda line: None)


def test_each_corner_is_simulated_in_the_side_states_its_screen_kept(tmp_path, monkeypatch):
    """Two corners whose screens keep a made-up state of their own per table: every simulation of a corner (the
    grid, the round and the last judgement of the bent table) gets that corner's states."""
    cool, hot = "tt_025C_1v80", "tt_125C_1v80"
    kept, calls = {}, []

    def screen(groups, *args):
        kept.update({key: [{"A": n}] for n, key in enumerate(groups)})
        return kept, []

    def simulate(points, tables, corner, hdr, cells, params, models, netlists, build, workers, states):
        calls.append((corner, states))
        return {key: {(x, y): (1e-12 * (10 + 20 * x + 100 * y + (40.0 * x * x if key == BENT else 0.0)),
                               1e-12 * (10 + 30 * x)) for x, y in pts} for key, pts in points.items()}

    monkeypatch.setattr(refine, "MAX_ROUNDS", 1)
    monkeypatch.setattr(ch, "screen", screen)
    monkeypatch.setattr(refine, "_simulate", simulate)
    monkeypatch.setattr(refine, "write_models", lambda build, cells: build / "tt.spice")
    nets = {cn: {cell: tmp_path / cn / f"{cell}.sp" for cell in (INV, NAND)} for cn in (cool, hot)}
    tables, _ = refine.refine([cool, hot], [INV, NAND], tmp_path, nets, 1, log=lambda line: None)
    assert tables[BENT].missed
    assert {key[0] for key in kept} == {cool, hot} and len(kept) == 2 * len(tables)
    assert [corner for corner, _ in calls] == [cool, hot] * 3
    for corner, states in calls:
        assert states == {key[1:]: st for key, st in kept.items() if key[0] == corner}


def test_the_refine_command_refines_only_the_cells_asked_for(tmp_path, monkeypatch):
    from overtime import cli

    got = {}

    def netlists(params, corners, cells, *args):
        got["nets"] = cells
        return {}

    def run(corners, cells, *args, **kw):
        got["refine"] = cells
        return {}, []

    def merge(text, old, cells):
        got["merge"] = (text, cells)
        return text

    monkeypatch.setattr(cli, "corner_netlists", netlists)
    monkeypatch.setattr(refine, "refine", run)
    monkeypatch.setattr(refine, "axes_text", lambda tables, corners, command, rounds: command)
    monkeypatch.setattr(refine, "merge_axes", merge)
    monkeypatch.setattr(refine, "write_axes", lambda text, out, candidate, cells: got.update(write=cells))
    argv = ["refine", "--set", "sample", "--out", str(tmp_path / "axes.toml"), "--build", str(tmp_path)]
    assert cli.main(argv + ["--cell", NAND, "--cell", INV]) == 0
    # in the set's order
    assert got["nets"] == got["refine"] == got["write"] == [INV, NAND]
    assert got["merge"] == (f"overtime refine --set sample --cell {NAND} --cell {INV}", [INV, NAND])

    got.clear()
    assert cli.main(argv + ["--cell", INV, "--cell", "sky130_fd_sc_hd__nokit_1"]) == 1
    assert got == {}
