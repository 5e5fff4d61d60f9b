"""Unseen points: the draw, the committed file and the screen that keeps it off the grid."""
import dataclasses

import numpy as np
import pytest

from overtime import kit, unseen
from overtime.characterise import load_cells
from overtime.corners import cell_set, load_params

GRID = kit.Table(np.array([0.01, 0.05, 0.2, 1.5]), np.array([0.0005, 0.002, 0.01, 0.08]))
SETTINGS = {"points_per_arc": 8, "seed": 7, "rpi_min_ohm": 50.0, "rpi_max_ohm": 2000.0, "c2_share_min": 0.2,
            "c2_share_max": 0.8, "c2_share_max_light": 0.95, "off_grid_fraction": 0.02,
            "shielded_points_per_arc": 1, "top_rpi_ohm": [1000.0, 1500.0, 2000.0], "top_load_fraction": 0.975}
GROUP = ("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", "A_Y_negative_unate", "rise", "none")


def point(**kw):
    base = dict(zip(("corner", "cell", "arc", "edge", "state"), GROUP))
    base.update(index=0, slew_ns=0.032, c2_pF=0.001, rpi_ohm=300.0, c1_pF=0.002)
    base.update(kw)
    return unseen.Point(**base)


def test_a_group_draws_one_point_in_each_corner_cell_then_anywhere_off_the_grid():
    pts = unseen.draw_group(GROUP, GRID, SETTINGS)[:8]
    assert [p.index for p in pts] == list(range(8))
    i1, i2 = GRID.index_1, GRID.index_2
    first_slew, last_slew = (i1[0], i1[1]), (i1[-2], i1[-1])
    first_load, last_load = (i2[0], i2[1]), (i2[-2], i2[-1])
    for p, (slews, loads) in zip(pts, ((first_slew, first_load), (first_slew, last_load), (last_slew, first_load),
                                       (last_slew, last_load))):
        assert slews[0] < p.slew_ns < slews[1] and loads[0] < p.load_pF <= loads[1], p
    for p in pts:
        assert unseen.point_problems(p, GRID, SETTINGS) == []
        assert p.c2_pF >= GRID.index_2[0] and p.c1_pF > 0 and 50 <= p.rpi_ohm <= 2000


def test_the_shielded_points_follow_with_a_fast_input_a_last_interval_load_c2_at_its_least_share_and_rpi_at_most():
    pts = unseen.draw_group(GROUP, GRID, {**SETTINGS, "shielded_points_per_arc": 2})
    assert [p.index for p in pts] == list(range(13))
    # the first nine are a draw with one shielded point, so a second shielded point moves none of them
    assert pts[:9] == unseen.draw_group(GROUP, GRID, SETTINGS)[:9]
    for p in pts[8:10]:
        assert 0.01 < p.slew_ns < 0.05 and 0.01 < p.load_pF <= 0.08, p
        assert p.rpi_ohm == 2000.0 and abs(p.c2_pF / p.load_pF - 0.2) < 1e-5, p
        assert unseen.point_problems(p, GRID, SETTINGS) == [] and unseen.shielded_problems(p, GRID, SETTINGS) == []
    # a last load interval whose top is below index_2[0] / c2_share_min holds no shielded point
    low = kit.Table(GRID.index_1, np.array([0.0005, 0.001, 0.0015, 0.0024]))
    with pytest.raises(ValueError, match=r"sky130_fd_sc_hd__inv_1/A_Y_negative_unate/rise/none: the last load "
                                         r"interval cannot hold a shielded point"):
        unseen.draw_group(GROUP, low, SETTINGS)
    # nor one that ends exactly there
    edge = kit.Table(GRID.index_1, np.array([0.0005, 0.001, 0.0015, 0.0005 / 0.2]))
    with pytest.raises(ValueError, match="cannot hold a shielded point"):
        unseen.draw_group(GROUP, edge, SETTINGS)
    # above that load it does: 0.0005 / 0.2 = 0.0025 pF
    assert unseen.draw_group(GROUP, kit.Table(GRID.index_1, np.array([0.0005, 0.001, 0.0015, 0.0026])),
                             SETTINGS)[8].load_pF > 0.0025


def test_the_top_points_follow_one_per_rpi_at_the_top_of_the_last_load_interval():
    pts = unseen.draw_group(GROUP, GRID, SETTINGS)
    assert [p.index for p in pts] == list(range(12))
    top = pts[9:]
    assert [p.rpi_ohm for p in top] == [1000.0, 1500.0, 2000.0]
    for p in top:
        # 0.975 of index_2[-1] = 0.08 pF, c2 at 0.2 of it, a slew in the first slew interval
        assert 0.01 < p.slew_ns < 0.05 and (p.c2_pF, p.c1_pF) == (0.0156, 0.0624), p
        assert unseen.point_problems(p, GRID, SETTINGS) == []
        assert unseen.top_problems(p, GRID, SETTINGS, p.rpi_ohm) == []
    # each draws its own slew
    assert len({p.slew_ns for p in top}) == 3
    # the rpi list's order is the points' order
    other = unseen.draw_group(GROUP, GRID, {**SETTINGS, "top_rpi_ohm": [2000.0, 1000.0]})
    assert [p.rpi_ohm for p in other[9:]] == [2000.0, 1000.0] and other[:9] == pts[:9]


@pytest.mark.parametrize("last", [0.076,     # the last interval's midpoint is at the top load, 0.078 pF
                                  0.0735,    # the midpoint, 0.07675 pF, within 2 % of it
                                  0.0766,    # index_2[-2] within 2 % of it
                                  0.0785])   # above it, so the top load is not in the last interval
def test_a_top_load_that_is_not_off_the_grid_in_the_last_interval_is_named(last):
    # the top points alone: so narrow a last interval holds no other point off the grid
    grid = kit.Table(GRID.index_1, np.array([0.0005, 0.002, last, 0.08]))
    with pytest.raises(ValueError, match=r"inv_1/A_Y_negative_unate/rise/none: the top load 0.078 pF is not off "
                                         r"the grid"):
        unseen.draw_top(GROUP, grid, SETTINGS, np.random.default_rng(1), 9)
    # just clear of the midpoint (index_2[-2] 0.0725 pF, the midpoint 0.07625 pF)
    got = unseen.draw_top(GROUP, kit.Table(GRID.index_1, np.array([0.0005, 0.002, 0.0725, 0.08])), SETTINGS,
                          np.random.default_rng(1), 9)
    assert [p.index for p in got] == [9, 10, 11]


def test_a_top_point_off_its_place_is_named():
    good = point(index=9, slew_ns=0.032, c2_pF=0.0156, rpi_ohm=1500.0, c1_pF=0.0624)
    assert unseen.top_problems(good, GRID, SETTINGS, 1500.0) == []
    for bad, why in ((dataclasses.replace(good, slew_ns=0.0511), "slew"),             # second slew interval
                     (dataclasses.replace(good, slew_ns=0.0099), "slew"),
                     (dataclasses.replace(good, c2_pF=0.0152, c1_pF=0.0608), "load"),   # 76 fF, in the interval
                     (dataclasses.replace(good, c2_pF=0.016, c1_pF=0.064), "load"),     # 80 fF, index_2[-1]
                     (dataclasses.replace(good, c2_pF=0.01561), "share"),
                     (dataclasses.replace(good, rpi_ohm=2000.0), "rpi")):
        problems = unseen.top_problems(bad, GRID, SETTINGS, 1500.0)
        assert problems and why in " ".join(problems), (bad, problems)
    # within the rounding of c2 and c1 to six digits, and just past it
    assert unseen.top_problems(dataclasses.replace(good, c1_pF=0.0624005), GRID, SETTINGS, 1500.0) == []
    assert "load" in " ".join(unseen.top_problems(dataclasses.replace(good, c1_pF=0.0624012), GRID, SETTINGS,
                                                  1500.0))


def test_a_shielded_point_off_its_corner_is_named():
    good = point(index=8, slew_ns=0.032, c2_pF=0.008, rpi_ohm=2000.0, c1_pF=0.032)
    assert unseen.shielded_problems(good, GRID, SETTINGS) == []
    for bad, why in ((dataclasses.replace(good, slew_ns=0.0511), "slew"),             # second slew interval
                     (dataclasses.replace(good, slew_ns=0.0099), "slew"),
                     (dataclasses.replace(good, c2_pF=0.0016, c1_pF=0.0064), "load"),   # 8 fF, the interval before
                     (dataclasses.replace(good, c2_pF=0.0164, c1_pF=0.0656), "load"),   # 82 fF, past index_2[-1]
                     (dataclasses.replace(good, c2_pF=0.00801), "share"),               # 0.2002 of the total
                     (dataclasses.replace(good, c2_pF=0.00799), "share"),               # 0.1998
                     (dataclasses.replace(good, rpi_ohm=1999.0), "rpi")):
        problems = unseen.shielded_problems(bad, GRID, SETTINGS)
        assert problems and why in " ".join(problems), (bad, problems)
    # within the rounding of c2 and c1 to six digits, and just past it (a share of 0.200012)
    assert unseen.shielded_problems(dataclasses.replace(good, c2_pF=0.0080002), GRID, SETTINGS) == []
    assert "share" in " ".join(unseen.shielded_problems(dataclasses.replace(good, c2_pF=0.0080008), GRID, SETTINGS))
    # the top of the last interval is in it, its bottom is not
    assert unseen.shielded_problems(dataclasses.replace(good, c2_pF=0.016, c1_pF=0.064), GRID, SETTINGS) == []
    assert "load" in " ".join(unseen.shielded_problems(dataclasses.replace(good, c2_pF=0.002, c1_pF=0.008), GRID,
                                                        SETTINGS))


def test_a_light_load_cell_takes_c2_up_to_its_own_share_and_a_cell_too_narrow_is_an_error_naming_the_group():
    # a first load interval of 0.5 to 0.58 fF cannot hold c2 >= 0.5 fF at a share of 0.8 (total >= 0.625 fF)
    narrow = kit.Table(GRID.index_1, np.array([0.0005, 0.00058, 0.01, 0.08]))
    pts = unseen.draw_group(GROUP, narrow, SETTINGS)
    for p in (pts[0], pts[2]):
        assert p.load_pF < 0.00058 and p.c2_pF >= 0.0005 and 0.8 < p.c2_pF / p.load_pF <= 0.95 + 1e-5
    with pytest.raises(ValueError, match="tt_025C_1v80/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/rise/none: "
                                         r"corner cell \(0, 0\) cannot hold a point"):
        unseen.draw_group(GROUP, narrow, {**SETTINGS, "c2_share_max_light": 0.85})
    # just wide enough at 0.95: 0.5 / 0.95 = 0.526 fF, so an interval ending at 0.52 fF holds no point
    with pytest.raises(ValueError, match="cannot hold a point"):
        unseen.draw_group(GROUP, kit.Table(GRID.index_1, np.array([0.0005, 0.00052, 0.01, 0.08])), SETTINGS)


def test_the_draw_is_fixed_by_the_seed_and_the_group_alone():
    a = unseen.draw_group(GROUP, GRID, SETTINGS)
    assert unseen.draw_group(GROUP, GRID, SETTINGS) == a
    assert unseen.draw_group(GROUP, GRID, {**SETTINGS, "seed": 8}) != a
    other = GROUP[:3] + ("fall", "none")
    assert [dataclasses.astuple(p)[5:] for p in unseen.draw_group(other, GRID, SETTINGS)] != \
        [dataclasses.astuple(p)[5:] for p in a]


def test_a_point_on_the_grid_or_a_midpoint_or_outside_is_refused():
    assert unseen.point_problems(point(), GRID, SETTINGS) == []
    for bad, why in ((point(slew_ns=0.05), "slew"), (point(slew_ns=0.03), "slew"),                          # the midpoint of 0.01 and 0.05
                     (point(slew_ns=0.0307), None),
                     (point(slew_ns=0.125), "slew"),                         # the midpoint of 0.05 and 0.2
                     (point(slew_ns=0.0099), "outside"), (point(slew_ns=1.51), "outside"),
                     (point(c2_pF=0.00049), "c2"), (point(c1_pF=0.0), "c2"),
                     (point(c2_pF=0.05, c1_pF=0.0301), "c2"),               # c2 + c1 just past index_2[-1]
                     (point(c2_pF=0.001, c1_pF=0.001), "load"),             # total on the grid
                     (point(rpi_ohm=49.9), "rpi"), (point(rpi_ohm=2000.1), "rpi")):
        problems = unseen.point_problems(bad, GRID, SETTINGS)
        if why is None:
            assert problems == []
        else:
            assert problems and why in " ".join(problems), (bad, problems)
    # just inside every limit
    assert unseen.point_problems(point(c2_pF=0.0005, c1_pF=0.0013, rpi_ohm=50.0), GRID, SETTINGS) == []
    assert unseen.point_problems(point(c2_pF=0.05, c1_pF=0.0276, rpi_ohm=2000.0), GRID, SETTINGS) == []


def test_off_grid_is_judged_against_the_fraction():
    assert not unseen.off_grid(0.0509, GRID.index_1, 0.02)
    assert unseen.off_grid(0.0511, GRID.index_1, 0.02)
    assert not unseen.off_grid(0.0491, GRID.index_1, 0.02)
    assert unseen.off_grid(0.0489, GRID.index_1, 0.02)


def test_states_round_trip_and_garbled_ones_fail():
    assert unseen.parse_state(unseen.state_label({"B": 1, "A": 0})) == {"A": 0, "B": 1}
    assert unseen.parse_state("none") == {} and unseen.state_label({}) == "none"
    for bad in ("B", "B=2", "B=1,B=0", "=1"):
        with pytest.raises(ValueError):
            unseen.parse_state(bad)


def test_the_file_round_trips(tmp_path):
    pts = unseen.draw_group(GROUP, GRID, SETTINGS)
    f = tmp_path / "points.toml"
    f.write_text(unseen.points_text(pts, ["a header"]))
    assert unseen.read_points(f) == pts


def test_a_garbled_or_missing_file_fails(tmp_path):
    f = tmp_path / "points.toml"
    with pytest.raises(FileNotFoundError):
        unseen.read_points(f)
    head = '[[group]]\ncorner = "c"\ncell = "x"\narc = "A_Y"\nedge = "rise"\nstate = "none"\n'
    for body in ('points = [ { slew_ns = 0.1, c2_pF = 0.001, rpi_ohm = 100 } ]',
                 'points = [ { slew_ns = 0.1, c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001, x = 1 } ]',
                 'points = [ { slew_ns = "0.1", c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001 } ]',
                 'points = [ { slew_ns = nan, c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001 } ]',
                 'points = [ { slew_ns = 0.1, c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001 '):
        f.write_text(head + body + "\n")
        with pytest.raises(ValueError):
            unseen.read_points(f)
    f.write_text(head.replace("rise", "up") + 'points = []\n')
    with pytest.raises(ValueError, match="edge"):
        unseen.read_points(f)
    f.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no points"):
        unseen.read_points(f)


def _moved(p, grid, cell):
    """p moved off the given corner cell into the next interval, on the slew axis (cell (0 or -1, None)) or on
    the load axis (cell (None, 0 or -1)), off every grid index and midpoint."""
    i1, i2 = grid.index_1, grid.index_2
    if cell[0] is not None:
        return dataclasses.replace(p, slew_ns=float(i1[1] * 1.1 if cell[0] == 0 else i1[-2] * 0.9))
    load = float(i2[1] * 1.1 if cell[1] == 0 else i2[-2] * 0.9)
    return dataclasses.replace(p, c2_pF=load / 2, c1_pF=load / 2)


def test_select_refuses_a_missing_group_a_short_group_and_a_point_on_the_grid():
    hdr, cells = load_cells(["sky130_fd_sc_hd__inv_1"])
    pts = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    assert len(unseen.select(pts, cells, ["tt_025C_1v80"], SETTINGS)) == 24
    with pytest.raises(ValueError, match="fewer than 12"):
        unseen.select(pts[1:], cells, ["tt_025C_1v80"], SETTINGS)
    with pytest.raises(ValueError, match="fewer than 12"):
        unseen.select(pts, cells, ["tt_025C_1v80", "tt_125C_1v80"], SETTINGS)
    # a group that lost its shielded point
    with pytest.raises(ValueError, match="fewer than 12"):
        unseen.select([p for p in pts if not (p.index == 8 and p.edge == "fall")], cells, ["tt_025C_1v80"], SETTINGS)
    grid = cells["sky130_fd_sc_hd__inv_1"].arcs[0].rise
    on_grid = [dataclasses.replace(p, slew_ns=float(grid.index_1[3])) if p.index == 5 and p.edge == "rise" else p
               for p in pts]
    with pytest.raises(ValueError, match="grid index or midpoint"):
        unseen.select(on_grid, cells, ["tt_025C_1v80"], SETTINGS)


def test_select_refuses_a_shielded_point_that_is_no_longer_shielded():
    cells = load_cells(["sky130_fd_sc_hd__inv_1"])[1]
    pts = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    softer = [dataclasses.replace(p, rpi_ohm=1000.0) if p.index == 8 and p.edge == "rise" else p for p in pts]
    with pytest.raises(ValueError, match="rise/none/8: not shielded: rpi 1000.0 ohm"):
        unseen.select(softer, cells, ["tt_025C_1v80"], SETTINGS)
    # the same rpi on a point drawn anywhere is no fault
    anywhere = [dataclasses.replace(p, rpi_ohm=2000.0) if p.index == 7 and p.edge == "rise" else p for p in pts]
    assert len(unseen.select(anywhere, cells, ["tt_025C_1v80"], SETTINGS)) == 24


def test_select_refuses_a_top_point_at_another_rpi_and_a_point_beyond_the_group():
    cells = load_cells(["sky130_fd_sc_hd__inv_1"])[1]
    pts = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    # the 1000 and 1500 ohm points swapped
    swapped = [dataclasses.replace(p, rpi_ohm={1000.0: 1500.0, 1500.0: 1000.0}[p.rpi_ohm])
               if p.index in (9, 10) and p.edge == "fall" else p for p in pts]
    with pytest.raises(ValueError, match=r"fall/none/9: not a top point: rpi 1500.0 ohm, not 1000.0 ohm"):
        unseen.select(swapped, cells, ["tt_025C_1v80"], SETTINGS)
    # a thirteenth point, a copy of a drawn one
    extra = [p for p in pts if p.edge == "rise" and p.index == 5][0]
    with pytest.raises(ValueError, match=r"rise/none/12: beyond the group's 12 points"):
        unseen.select(pts + [dataclasses.replace(extra, index=12)], cells, ["tt_025C_1v80"], SETTINGS)


@pytest.mark.parametrize("cell, axis", [((0, 0), (0, None)), ((0, 0), (None, 0)), ((0, -1), (0, None)),
                                        ((0, -1), (None, -1)), ((-1, 0), (-1, None)), ((-1, 0), (None, 0)),
                                        ((-1, -1), (-1, None)), ((-1, -1), (None, -1))])
def test_select_refuses_a_group_with_a_corner_cell_left_empty(cell, axis):
    cells = load_cells(["sky130_fd_sc_hd__inv_1"])[1]
    grid = cells["sky130_fd_sc_hd__inv_1"].arcs[0].rise
    pts = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    moved = [_moved(p, grid, axis) if p.edge == "rise" and unseen.in_cell(p, grid, cell) else p for p in pts]
    assert moved != pts
    with pytest.raises(ValueError, match=rf"no point in corner cell \({cell[0]}, {cell[1]}\)"):
        unseen.select(moved, cells, ["tt_025C_1v80"], SETTINGS)


def test_a_review_point_keeps_the_axis_and_pi_net_rules_but_not_the_grid_rule():
    cells = load_cells(["sky130_fd_sc_hd__inv_1"])[1]
    grid = cells["sky130_fd_sc_hd__inv_1"].arcs[0].rise
    drawn = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    on_grid = point(index=0, slew_ns=float(grid.index_1[3]), c2_pF=0.001, c1_pF=float(grid.index_2[4]) - 0.001,
                    review=True)
    assert on_grid.id.endswith("/rise/none/review0")
    got = unseen.select(drawn + [on_grid], cells, ["tt_025C_1v80"], SETTINGS)
    assert got[-1] == on_grid and len(got) == 25
    # outside the slew axis, c2 below index_2[0], a total past index_2[-1]
    for bad in (dataclasses.replace(on_grid, slew_ns=float(grid.index_1[-1]) * 1.01),
                dataclasses.replace(on_grid, c2_pF=float(grid.index_2[0]) * 0.99),
                dataclasses.replace(on_grid, c1_pF=float(grid.index_2[-1]))):
        with pytest.raises(ValueError, match="review0"):
            unseen.select(drawn + [bad], cells, ["tt_025C_1v80"], SETTINGS)
    with pytest.raises(ValueError, match="names no group"):
        unseen.select(drawn + [dataclasses.replace(on_grid, arc="B_Y_negative_unate")], cells, ["tt_025C_1v80"],
                      SETTINGS)
    # a corner or cell not run is not selected
    for other in (dataclasses.replace(on_grid, corner="tt_125C_1v80"), dataclasses.replace(on_grid, cell="x")):
        assert unseen.select(drawn + [other], cells, ["tt_025C_1v80"], SETTINGS) == drawn


def test_the_committed_review_points_read_as_review_points():
    pts = unseen.read_points(unseen.REVIEW_POINTS, review=True)
    assert [p.id for p in pts[:9]] == [
        "tt_125C_1v80/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/rise/none/review0",
        "tt_125C_1v80_10y_powerlaw_source/sky130_fd_sc_hd__nor2_1/B_Y_negative_unate/fall/A=0/review0",
        "tt_025C_1v80/sky130_fd_sc_hd__o21ai_4/B1_Y_negative_unate/rise/A1=1,A2=0/review0",
        "tt_025C_1v80/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/rise/none/review0",
        "tt_125C_1v80/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/rise/none/review0",
        "tt_125C_1v80_10y_logtime_source/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/rise/none/review0",
        "tt_125C_1v80_10y_logtime_source/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/fall/none/review0",
        "tt_125C_1v80_10y_dcworst_card/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/rise/none/review0",
        "tt_125C_1v80_10y_logtime_card/sky130_fd_sc_hd__o21ai_4/B1_Y_negative_unate/rise/A1=1,A2=0/review0"]
    assert (pts[0].slew_ns, pts[0].c2_pF, pts[0].rpi_ohm, pts[0].c1_pF) == (1.452803, 0.001701938, 67.37265,
                                                                          0.001058244)
    assert (pts[2].slew_ns, pts[2].c2_pF, pts[2].rpi_ohm, pts[2].c1_pF) == (0.010551097, 0.003578968, 1349.974,
                                                                          0.009388508)
    assert pts[2].side == {"A1": 1, "A2": 0}
    # the shielded ones: c2 at 0.2 of the total load, rpi from 1.5 to 2 kohm, a slew below 20 ps
    assert (pts[3].slew_ns, pts[3].c2_pF, pts[3].rpi_ohm, pts[3].c1_pF) == (0.0138, 0.0924, 1553, 0.3694)
    assert all(abs(p.c2_pF / p.load_pF - 0.2) < 1e-3 and 1500 <= p.rpi_ohm <= 2000 and p.slew_ns < 0.02
               for p in pts[3:])
    # then four on clkbuf_8's falling output at each of six corners: 909.128 fF (index_2[-1]) at 1.5 and 2 kohm,
    # 0.85 and 0.5 of it at 1.5 kohm
    corners = ["tt_025C_1v80", "tt_125C_1v80", "tt_125C_1v80_10y_powerlaw_source", "tt_125C_1v80_10y_powerlaw_card",
               "tt_125C_1v80_10y_dcworst_source", "tt_125C_1v80_10y_dcworst_card"]
    assert [p.id for p in pts[9:]] == [f"{c}/sky130_fd_sc_hd__clkbuf_8/A_X_positive_unate/fall/none/review{k}"
                                       for c in corners for k in range(4)]
    got = [(p.rpi_ohm, round(p.load_pF * 1e3, 3)) for p in pts[9:13]]
    assert got == [(1500, 909.128), (2000, 909.128), (1500, 772.759), (1500, 454.564)]
    assert all(p.slew_ns == 0.0152 and abs(p.c2_pF / p.load_pF - 0.2) < 1e-6 for p in pts[9:])
    assert all((q.slew_ns, q.c2_pF, q.rpi_ohm, q.c1_pF) == (p.slew_ns, p.c2_pF, p.rpi_ohm, p.c1_pF)
               for p, q in zip(pts[9:13] * 6, pts[9:]))
    assert all(p.review for p in pts) and not any(p.review for p in unseen.read_points())


def test_the_committed_points_serve_every_built_corner_and_sample_cell():
    corners = [c["name"] for c in load_params()["corner"]]
    cells = load_cells(cell_set("sample"))[1]
    settings = unseen.load_settings()
    pts = unseen.select(unseen.read_all(), cells, corners, settings)
    drawn = [p for p in pts if not p.review]
    assert len(drawn) == 12 * len(unseen.groups(cells, corners)) and len(pts) == len(drawn) + 33
    # drawn by its command with today's settings: drawing again gives the same points
    assert sorted(drawn, key=lambda p: p.id) == sorted(unseen.draw(cells, corners, settings), key=lambda p: p.id)


def test_settings_out_of_range_fail(tmp_path):
    base = ("points_per_arc = 8\nseed = 1\nrpi_min_ohm = 50.0\nrpi_max_ohm = 2000.0\nc2_share_min = 0.2\n"
            "c2_share_max = 0.8\nc2_share_max_light = 0.95\noff_grid_fraction = 0.02\nshielded_points_per_arc = 1\n"
            "top_rpi_ohm = [1000.0, 1500.0, 2000.0]\ntop_load_fraction = 0.975\n")
    f = tmp_path / "unseen.toml"
    f.write_text(base)
    assert unseen.load_settings(f)["points_per_arc"] == 8
    f.write_text(base.replace("c2_share_max_light = 0.95", "c2_share_max_light = 0.8"))
    assert unseen.load_settings(f)["c2_share_max_light"] == 0.8
    # both ends of the rpi range are inside it, and a fraction just below 1 - off_grid_fraction is allowed
    f.write_text(base.replace("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [50.0, 2000.0]"))
    assert unseen.load_settings(f)["top_rpi_ohm"] == [50.0, 2000.0]
    f.write_text(base.replace("top_load_fraction = 0.975", "top_load_fraction = 0.9799"))
    assert unseen.load_settings(f)["top_load_fraction"] == 0.9799
    for old, new in (("points_per_arc = 8", "points_per_arc = 7"), ("rpi_min_ohm = 50.0", "rpi_min_ohm = 2000.0"),
                     ("rpi_min_ohm = 50.0", "rpi_min_ohm = 0.0"), ("c2_share_max = 0.8", "c2_share_max = 1.0"),
                     ("c2_share_min = 0.2", "c2_share_min = 0.0"), ("c2_share_min = 0.2", "c2_share_min = 0.8"),
                     ("c2_share_max_light = 0.95", "c2_share_max_light = 0.79"),
                     ("c2_share_max_light = 0.95", "c2_share_max_light = 1.0"),
                     ("shielded_points_per_arc = 1", "shielded_points_per_arc = 0"),
                     ("shielded_points_per_arc = 1", "shielded_points_per_arc = 1.0"),
                     ("shielded_points_per_arc = 1", "shielded_points_per_arc = true"),
                     ("shielded_points_per_arc = 1", ""),
                     # one rpi, a repeated one, one past either end of the range, a name, no list
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [1000.0]"),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [1000.0, 1000.0]"),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [1000.0, 2000.01]"),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [49.99, 1000.0]"),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", 'top_rpi_ohm = [1000.0, "2000"]'),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", "top_rpi_ohm = [1000.0, { ohm = 2000.0 }]"),
                     ("top_rpi_ohm = [1000.0, 1500.0, 2000.0]", ""),
                     # at 1 - off_grid_fraction the load is on the grid's margin
                     ("top_load_fraction = 0.975", "top_load_fraction = 0.98"),
                     ("top_load_fraction = 0.975", "top_load_fraction = 0.0"),
                     ("top_load_fraction = 0.975", "top_load_fraction = true"),
                     ("top_load_fraction = 0.975", "")):
        f.write_text(base.replace(old, new))
        with pytest.raises(ValueError):
            unseen.load_settings(f)


def test_a_group_with_an_empty_name_fails(tmp_path):
    f = tmp_path / "points.toml"
    f.write_text('[[group]]\ncorner = ""\ncell = "x"\narc = "A_Y"\nedge = "rise"\nstate = "none"\n'
                 'points = [ { slew_ns = 0.1, c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001 } ]\n')
    with pytest.raises(ValueError, match="lacks corner"):
        unseen.read_points(f)


def _axes_with(slew_ns: float) -> str:
    """params/axes.toml with slew_ns added to index_1 of inv_1's A->Y rise table."""
    import re
    from overtime.characterise import AXES
    text = AXES.read_text()
    head = 'cell = "sky130_fd_sc_hd__inv_1"\narc = "A_Y_negative_unate"\nedge = "rise"\nindex_1 = ['
    start = text.index(head) + len(head)
    end = text.index("]", start)
    values = sorted([float(x) for x in re.split(r",\s*", text[start:end])] + [slew_ns])
    return text[:start] + ", ".join(f"{x:.6g}" for x in values) + text[end:]


def _drawn_slew() -> float:
    return next(p.slew_ns for p in unseen.read_points() if p.corner == "tt_025C_1v80" and p.index == 5
                and p.cell == "sky130_fd_sc_hd__inv_1" and p.edge == "rise")


def test_refine_writes_its_axes_only_where_the_unseen_points_still_serve_them(tmp_path):
    from overtime import refine
    from overtime.characterise import AXES
    out, candidate = tmp_path / "axes.toml", tmp_path / "refine" / "axes.toml"
    refine.write_axes(AXES.read_text(), out, candidate, ["sky130_fd_sc_hd__inv_1"])
    assert out.read_text() == AXES.read_text()
    out.unlink()
    with pytest.raises(ValueError, match="grid index or midpoint"):
        refine.write_axes(_axes_with(_drawn_slew()), out, candidate, ["sky130_fd_sc_hd__inv_1"])
    assert not out.exists() and candidate.read_text() == _axes_with(_drawn_slew())


def test_the_refine_command_keeps_the_old_axes_when_a_drawn_point_lands_on_the_new_grid(tmp_path, monkeypatch):
    from overtime import cli, refine
    out = tmp_path / "axes.toml"
    out.write_text("# the axes before\n")
    monkeypatch.setattr(cli, "corner_netlists", lambda *args: {})
    monkeypatch.setattr(refine, "refine", lambda *args, **kw: ({}, []))
    for text, rc, kept in ((_axes_with(_drawn_slew()), 1, "# the axes before\n"),
                           (_axes_with(0.16), 0, _axes_with(0.16))):
        monkeypatch.setattr(refine, "axes_text", lambda *args, t=text: t)
        assert cli.main(["refine", "--set", "sample", "--out", str(out), "--build", str(tmp_path)]) == rc
        assert out.read_text() == kept


def test_a_review_point_naming_an_unknown_corner_or_cell_is_an_error():
    good = point(review=True)
    assert unseen.review_problems([good, point(corner="nocorner")], ["tt_025C_1v80"], [good.cell]) == []
    assert unseen.review_problems([point(corner="tt_025C_1v8", review=True)], ["tt_025C_1v80"], [good.cell]) == [
        "tt_025C_1v8/sky130_fd_sc_hd__inv_1/A_Y_negative_unate/rise/none/review0: review point names no known corner"]
    assert "no known cell" in unseen.review_problems([point(cell="sky130_fd_sc_hd__inv_2", review=True)],
                                                     ["tt_025C_1v80"], [good.cell])[0]
