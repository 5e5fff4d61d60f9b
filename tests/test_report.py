"""The method comparison (card minus source at the same side state) and the points file it reads."""
import csv

import pytest

from overtime import liberty, report

HEAD = liberty.POINTS_COLUMNS


def _write(path, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(HEAD)
        for r in rows:
            w.writerow(r)
    return path


def _row(cell, edge, i1, i2, state, delay_ps, trans_ps=20.0):
    return [cell, "Y", "A", "negative_unate", "", edge, i1, i2, state, f"{delay_ps * 1e-12:.9g}",
            f"{trans_ps * 1e-12:.9g}", state]


def _pts(tmp_path, name, delays, states=None):
    states = states or ["none"] * len(delays)
    rows = [_row("c", "rise", "0.01", str(k), s, d) for k, (d, s) in enumerate(zip(delays, states))]
    return report.read_points(_write(tmp_path / name, rows))


def test_card_minus_source_by_hand(tmp_path):
    card = _pts(tmp_path, "card.csv", [110.0, 205.0, 300.5])
    src = _pts(tmp_path, "src.csv", [100.0, 200.0, 300.0])
    fresh = _pts(tmp_path, "fresh.csv", [90.0, 190.0, 280.0])
    s = report.method_difference(card, src, fresh)
    # differences 10, 5, 0.5 ps; relative 10 %, 2.5 %, 0.1667 %
    assert s["points"] == 3 and s["skipped_state"] == 0
    assert s["median_ps"] == pytest.approx(5.0, abs=1e-9)
    assert s["min_ps"] == pytest.approx(0.5, abs=1e-9) and s["max_ps"] == pytest.approx(10.0, abs=1e-9)
    assert s["max_pct"] == pytest.approx(10.0, abs=1e-9) and s["min_pct"] == pytest.approx(100 * 0.5 / 300, abs=1e-9)
    # ageing shifts: source 10, 10, 20 ps; card 20, 15, 20.5 ps
    assert s["ageing_source_median_ps"] == pytest.approx(10.0, abs=1e-9)
    assert s["ageing_card_max_ps"] == pytest.approx(20.5, abs=1e-9)
    # the sign: source minus card is the negative
    r = report.method_difference(src, card, fresh)
    assert r["max_ps"] == pytest.approx(-0.5, abs=1e-9) and r["min_ps"] == pytest.approx(-10.0, abs=1e-9)


def test_points_of_different_side_states_are_not_compared(tmp_path):
    card = _pts(tmp_path, "card.csv", [110.0, 900.0], ["B=0", "B=1"])
    src = _pts(tmp_path, "src.csv", [100.0, 200.0], ["B=0", "B=0"])
    s = report.method_difference(card, src)
    assert s["points"] == 1 and s["skipped_state"] == 1 and s["max_ps"] == pytest.approx(10.0, abs=1e-9)
    only_diff = _pts(tmp_path, "other.csv", [110.0, 900.0], ["B=1", "B=1"])
    with pytest.raises(ValueError, match="same side state"):
        report.method_difference(only_diff, src)


def test_a_point_missing_from_one_corner_is_an_error(tmp_path):
    card = _pts(tmp_path, "card.csv", [110.0, 205.0])
    src = _pts(tmp_path, "src.csv", [100.0])
    with pytest.raises(ValueError, match="different points"):
        report.method_difference(card, src)


def test_points_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.read_points(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("cell,pin\nc,Y\n")
    with pytest.raises(ValueError, match="header"):
        report.read_points(bad)
    short = _write(tmp_path / "short.csv", [_row("c", "rise", "0.01", "0", "none", 1.0)[:-1]])
    with pytest.raises(ValueError, match="fields"):
        report.read_points(short)
    rep = _write(tmp_path / "rep.csv", [_row("c", "rise", "0.01", "0", "none", 1.0)] * 2)
    with pytest.raises(ValueError, match="repeated"):
        report.read_points(rep)
    empty = _write(tmp_path / "empty.csv", [])
    with pytest.raises(ValueError, match="no point"):
        report.read_points(empty)


def test_points_written_by_the_characteriser_read_back_at_their_grid_point(tmp_path):
    import numpy as np

    from overtime import kit
    hdr, cells = kit.load_cells(["sky130_fd_sc_hd__inv_1"])
    c = cells["sky130_fd_sc_hd__inv_1"]
    import dataclasses
    # a fall grid of 4 slews by 3 loads (not square), so that index_1 and index_2 cannot stand for each other
    arc = dataclasses.replace(c.arcs[0], fall=kit.Table(np.array([0.01, 0.05, 0.2, 1.5]),
                                                        np.array([0.0005, 0.003, 0.02])))
    ar = {"arc": arc}
    for e in ("rise", "fall"):
        g = arc.rise if e == "rise" else arc.fall
        n1, n2 = len(g.index_1), len(g.index_2)
        # every value differs: delay = 1 ps x (10 i + j) (+ 500 ps on fall), transition = 2 x delay
        d = (np.add.outer(10.0 * np.arange(n1), np.arange(n2)) + (500.0 if e == "fall" else 0.0)) * 1e-12
        pts = [{"at": [i, j], "state": "none", "transition_state": "none"} for i in range(n1) for j in range(n2)]
        ar[e] = {"index_1": g.index_1, "index_2": g.index_2, "delay_s": d, "trans_s": 2 * d, "points": pts}
    res = {c.name: {"arcs": {arc.key: ar}}}
    pts = report.read_points(liberty.write_points(tmp_path / liberty.POINTS_FILE, [c], res, hdr))
    g = arc.fall
    key = (c.name, arc.pin, arc.related_pin, arc.sense, arc.when or "", "fall", liberty._n(g.index_1[3]),
           liberty._n(g.index_2[1]))
    assert pts[key]["delay_s"] == pytest.approx((500.0 + 31.0) * 1e-12, rel=1e-9, abs=0)
    assert pts[key]["transition_s"] == pytest.approx(2 * (500.0 + 31.0) * 1e-12, rel=1e-9, abs=0)
    assert len(pts) == 7 * 7 + 4 * 3


def test_per_cent_figures_leave_out_delays_under_the_floor(tmp_path):
    # source 10 ps (under the 40 ps floor) and exactly 40 ps (at it): only the second gives a per-cent figure
    card = _pts(tmp_path, "card.csv", [20.0, 42.0])
    src = _pts(tmp_path, "src.csv", [10.0, 40.0])
    s = report.method_difference(card, src)
    assert s["points"] == 2 and s["rel_points"] == 1
    assert s["max_ps"] == pytest.approx(10.0, abs=1e-9)
    assert s["max_pct"] == pytest.approx(5.0, abs=1e-9) and s["min_pct"] == pytest.approx(5.0, abs=1e-9)
