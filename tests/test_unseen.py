"""Unseen points: the draw, the committed file and the screen that keeps it off the grid."""
import dataclasses

import numpy as np
import pytest

from overtime import kit, unseen
from overtime.characterise import load_cells
from overtime.corners import cell_set, load_params

GRID = kit.Table(np.array([0.01, 0.05, 0.2, 1.5]), np.array([0.0005, 0.002, 0.01, 0.08]))
SETTINGS = {"points_per_arc": 4, "seed": 7, "rpi_min_ohm": 50.0, "rpi_max_ohm": 2000.0, "c2_share_min": 0.2,
            "c2_share_max": 0.8, "off_grid_fraction": 0.02}
GROUP = ("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", "A_Y_negative_unate", "rise", "none")


def point(**kw):
    base = dict(zip(("corner", "cell", "arc", "edge", "state"), GROUP))
    base.update(index=0, slew_ns=0.032, c2_pF=0.001, rpi_ohm=300.0, c1_pF=0.002)
    base.update(kw)
    return unseen.Point(**base)


def test_a_group_draws_inside_the_axes_off_the_grid_with_both_end_intervals():
    pts = unseen.draw_group(GROUP, GRID, SETTINGS)
    assert len(pts) == 4 and [p.index for p in pts] == [0, 1, 2, 3]
    assert GRID.index_1[0] < pts[0].slew_ns < GRID.index_1[1]
    assert GRID.index_1[-2] < pts[1].slew_ns < GRID.index_1[-1]
    assert GRID.index_2[-2] < pts[1].load_pF <= GRID.index_2[-1]
    for p in pts:
        assert unseen.point_problems(p, GRID, SETTINGS) == []
        assert p.c2_pF >= GRID.index_2[0] and p.c1_pF > 0 and 50 <= p.rpi_ohm <= 2000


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


def test_select_refuses_a_missing_group_a_short_group_and_a_point_on_the_grid():
    hdr, cells = load_cells(["sky130_fd_sc_hd__inv_1"])
    pts = unseen.draw(cells, ["tt_025C_1v80"], SETTINGS)
    assert len(unseen.select(pts, cells, ["tt_025C_1v80"], SETTINGS)) == 8
    with pytest.raises(ValueError, match="fewer than 4"):
        unseen.select(pts[1:], cells, ["tt_025C_1v80"], SETTINGS)
    with pytest.raises(ValueError, match="fewer than 4"):
        unseen.select(pts, cells, ["tt_025C_1v80", "tt_125C_1v80"], SETTINGS)
    grid = cells["sky130_fd_sc_hd__inv_1"].arcs[0].rise
    on_grid = [dataclasses.replace(p, slew_ns=float(grid.index_1[3])) if p.index == 2 and p.edge == "rise" else p
               for p in pts]
    with pytest.raises(ValueError, match="grid index or midpoint"):
        unseen.select(on_grid, cells, ["tt_025C_1v80"], SETTINGS)
    # no point left in the first slew interval, then none in the last
    first, last = float(grid.index_1[1]), float(grid.index_1[-2])
    moved = [dataclasses.replace(p, slew_ns=first * 1.05) if p.slew_ns < first and p.edge == "rise" else p
             for p in pts]
    with pytest.raises(ValueError, match="first or the last slew interval"):
        unseen.select(moved, cells, ["tt_025C_1v80"], SETTINGS)
    moved = [dataclasses.replace(p, slew_ns=last * 0.95) if p.slew_ns > last and p.edge == "rise" else p
             for p in pts]
    with pytest.raises(ValueError, match="first or the last slew interval"):
        unseen.select(moved, cells, ["tt_025C_1v80"], SETTINGS)


def test_the_committed_points_serve_every_built_corner_and_sample_cell():
    corners = [c["name"] for c in load_params()["corner"]]
    cells = load_cells(cell_set("sample"))[1]
    settings = unseen.load_settings()
    pts = unseen.select(unseen.read_points(), cells, corners, settings)
    assert len(pts) >= 4 * len(unseen.groups(cells, corners))
    # drawn by its command with today's settings: drawing again gives the same points
    assert sorted(pts, key=lambda p: p.id) == sorted(unseen.draw(cells, corners, settings), key=lambda p: p.id)


def test_settings_out_of_range_fail(tmp_path):
    base = ("points_per_arc = 4\nseed = 1\nrpi_min_ohm = 50.0\nrpi_max_ohm = 2000.0\nc2_share_min = 0.2\n"
            "c2_share_max = 0.8\noff_grid_fraction = 0.02\n")
    f = tmp_path / "unseen.toml"
    f.write_text(base)
    assert unseen.load_settings(f)["points_per_arc"] == 4
    for old, new in (("points_per_arc = 4", "points_per_arc = 3"), ("rpi_min_ohm = 50.0", "rpi_min_ohm = 2000.0"),
                     ("rpi_min_ohm = 50.0", "rpi_min_ohm = 0.0"), ("c2_share_max = 0.8", "c2_share_max = 1.0"),
                     ("c2_share_min = 0.2", "c2_share_min = 0.0"), ("c2_share_min = 0.2", "c2_share_min = 0.8")):
        f.write_text(base.replace(old, new))
        with pytest.raises(ValueError):
            unseen.load_settings(f)


def test_a_group_with_an_empty_name_fails(tmp_path):
    f = tmp_path / "points.toml"
    f.write_text('[[group]]\ncorner = ""\ncell = "x"\narc = "A_Y"\nedge = "rise"\nstate = "none"\n'
                 'points = [ { slew_ns = 0.1, c2_pF = 0.001, rpi_ohm = 100, c1_pF = 0.001 } ]\n')
    with pytest.raises(ValueError, match="lacks corner"):
        unseen.read_points(f)
