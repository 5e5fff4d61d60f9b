"""The side-state screen study and screen.csv counts, and the kit median per cell from signoff's reference entries."""
import csv

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import liberty, report

PS = 1e-12
INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


# --------------------------------------------------------------------------------------------------
# Screen study
# --------------------------------------------------------------------------------------------------

def _states() -> dict[str, np.ndarray]:
    # a 3 x 4 grid: b is slower than a at (0, 1) by 0.5 ps and at (2, 3) by 0.75 ps, c at (1, 2) by 1.234 ps
    a = np.add.outer(10.0 * np.arange(1, 4), np.arange(4)) * PS
    b, c = a - 1.0 * PS, a - 2.0 * PS
    b[0, 1], b[2, 3] = a[0, 1] + 0.5 * PS, a[2, 3] + 0.75 * PS
    c[1, 2], c[2, 3] = a[1, 2] + 1.234 * PS, a[2, 3] + 0.25 * PS
    return {"a": a, "b": b, "c": c}


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_screen_risk_by_hand_in_both_orders(order):
    delays = {k: _states()[k] for k in order}
    s = report.screen_risk(delays, ["a"], 5)
    assert (s["states"], s["points"], s["missed_points"]) == (3, 12, 3)
    assert s["largest_miss_s"] == pytest.approx(1.234 * PS, rel=0, abs=1e-18)
    assert s["largest_at"] == (1, 2)
    # 5 screen points x 3 states + 12 points x 1 kept state, against 12 x 3
    assert (s["state_points_screened"], s["state_points_full"]) == (27, 36)

    two = report.screen_risk(delays, ["b", "a"], 5)
    assert two["missed_points"] == 1 and two["largest_at"] == (1, 2)
    assert two["largest_miss_s"] == pytest.approx(1.234 * PS, rel=0, abs=1e-18)
    assert two["state_points_screened"] == 5 * 3 + 12 * 2


def test_keeping_every_state_misses_nothing():
    s = report.screen_risk(_states(), ["c", "a", "b"], 5)
    assert s["missed_points"] == 0 and s["largest_miss_s"] == 0.0
    assert s["state_points_screened"] == 5 * 3 + 12 * 3


@pytest.mark.parametrize("change, kept, match", [
    ({}, ["x"], "not all among"),
    ({}, ["a", "x"], "not all among"),
    ({}, [], "not all among"),
    ({"b": np.full((3, 4), np.nan)}, ["a"], "not finite"),
    ({"b": np.zeros((4, 3))}, ["a"], None),
])
def test_screen_risk_refuses_a_stray_kept_state_no_kept_state_a_nan_or_another_shape(change, kept, match):
    with pytest.raises(ValueError, match=match):
        report.screen_risk(_states() | change, kept, 5)


# --------------------------------------------------------------------------------------------------
# screen.csv
# --------------------------------------------------------------------------------------------------

CORNER = "tt_025C_1v80"
ARC = "B1_Y_negative_unate"


def _write(path, head, rows):
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(head)
        w.writerows(rows)
    return path


def test_screen_file_written_by_the_characteriser_reads_back(tmp_path):
    rows = [ch.ScreenRow(CORNER, NAND, ARC, "fall", "A1=1,A2=0", (0, 3), 0.01, 0.224314, 5.1234567891e-11, True),
            ch.ScreenRow(CORNER, NAND, ARC, "rise", "A1=0,A2=1", (2, 1), 1.5, 0.0105904, 4.2e-11, False)]
    got = report.read_screen(liberty.write_screen(tmp_path / "screen.csv", rows))
    assert got == [{"cell": NAND, "arc": ARC, "edge": "fall", "state": "A1=1,A2=0", "index_1": "0.01",
                    "index_2": "0.224314", "delay_s": 5.12345679e-11, "kept": "yes"},
                   {"cell": NAND, "arc": ARC, "edge": "rise", "state": "A1=0,A2=1", "index_1": "1.5",
                    "index_2": "0.0105904", "delay_s": 4.2e-11, "kept": "no"}]


def test_screen_file_missing_or_garbled_fails(tmp_path):
    good = [NAND, ARC, "fall", "A1=1", "0.01", "0.0005", "5e-11", "yes"]
    with pytest.raises(FileNotFoundError):
        report.read_screen(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="header"):
        report.read_screen(_write(tmp_path / "head.csv", liberty.SCREEN_COLUMNS[:-1], [good[:-1]]))
    # the delay left out, so that the row still ends in a kept field
    with pytest.raises(ValueError, match="7 fields, not 8"):
        report.read_screen(_write(tmp_path / "short.csv", liberty.SCREEN_COLUMNS, [good[:6] + ["yes"]]))
    for kept in ("1", "Yes", ""):
        with pytest.raises(ValueError, match="not a screen row"):
            report.read_screen(_write(tmp_path / "kept.csv", liberty.SCREEN_COLUMNS, [good[:-1] + [kept]]))


def test_screen_counts_by_hand():
    def rows(edge, state, kept, points):
        return [{"cell": NAND, "arc": ARC, "edge": edge, "state": state, "kept": kept}] * points

    # rise: two states at 5 points, one kept, on a 49-point grid; fall: three states at 4 points, one kept, on 30
    screened = (rows("rise", "s1", "yes", 5) + rows("rise", "s2", "no", 5) + rows("fall", "s1", "no", 4)
                + rows("fall", "s2", "yes", 4) + rows("fall", "s3", "no", 4))
    grids = {(NAND, ARC, "rise"): 49, (NAND, ARC, "fall"): 30}
    got = report.screen_counts(screened, grids)
    assert got == {"tables": 2, "state_points": 22, "states": 5, "kept": 2, "kept_points": 49 + 30,
                   "every_points": 2 * 49 + 3 * 30}
    with pytest.raises(KeyError, match="no grid"):
        report.screen_counts(screened, {(NAND, ARC, "rise"): 49})


def test_screening_text_prints_a_row_per_edge_and_corner():
    study = {"rise": report.screen_risk(_states(), ["a"], 5),
             "fall": report.screen_risk(_states(), ["a", "b", "c"], 5)}
    counts = {CORNER: {"tables": 2, "state_points": 22, "states": 5, "kept": 2, "kept_points": 79,
                       "every_points": 188}}
    spread = {"rise": (0.5 * PS, 2.0 * PS), "fall": (0.25 * PS, 3.0 * PS)}
    text = report.screening_text(study, NAND, "B1", CORNER, counts, spread, "overtime report screening")
    lines = text.splitlines()
    assert "| rise | 3 | 1 (a) | 0.50 to 2.00 | 12 | 3 | 1.234 | 27 / 36 |" in lines
    assert "| fall | 3 | 3 (a; b; c) | 0.25 to 3.00 | 12 | 0 | 0.000 | 51 / 36 |" in lines
    assert f"| {CORNER} | 2 | 22 | 5 | 2 | 79 / 188 |" in lines
    # two headings, two edges and one corner
    assert len([x for x in lines if x.startswith("| ")]) == 2 + 2 + 1


# --------------------------------------------------------------------------------------------------
# Kit median per cell
# --------------------------------------------------------------------------------------------------

def _entry(cell, own_ps, kit_ps):
    return [cell, "A_Y", "combinational", "cell_rise", "0 1", f"{own_ps:g}", f"{kit_ps:g}"]


# inv_1: 10 %, 5 %, 30 %; nand2_1: 20 %, 10 %
ENTRIES = [_entry(NAND, 40, 50), _entry(INV, 110, 100), _entry(INV, 95, 100), _entry(NAND, 55, 50),
           _entry(INV, 130, 100)]


def test_reference_header_is_signoffs():
    assert report.REFERENCE_COLUMNS == ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]


@pytest.mark.parametrize("entries", [ENTRIES, ENTRIES[::-1]])
def test_kit_median_per_cell_by_hand_in_both_orders(tmp_path, entries):
    rows = report.read_reference(_write(tmp_path / "reference.csv", report.REFERENCE_COLUMNS, entries))
    assert rows[0]["own_ps"] == float(entries[0][5]) and rows[0]["kit_ps"] == float(entries[0][6])
    got = report.kit_median_per_cell(rows)
    assert list(got) == [INV, NAND]
    # an odd count takes the middle entry, an even count the mean of the two
    assert got[INV]["entries"] == 3 and got[NAND]["entries"] == 2
    assert got[INV]["median_pct"] == pytest.approx(10.0, abs=1e-9)
    assert got[INV]["max_pct"] == pytest.approx(30.0, abs=1e-9)
    assert got[NAND]["median_pct"] == pytest.approx(15.0, abs=1e-9)
    assert got[NAND]["max_pct"] == pytest.approx(20.0, abs=1e-9)


def test_a_kit_value_of_zero_counts_as_one_femtosecond():
    got = report.kit_median_per_cell([{"cell": INV, "table": "cell_fall", "own_ps": 0.002, "kit_ps": 0.0}])
    assert got[INV]["median_pct"] == pytest.approx(200.0, rel=1e-9)


def test_reference_file_missing_or_garbled_fails(tmp_path):
    head = report.REFERENCE_COLUMNS
    with pytest.raises(FileNotFoundError):
        report.read_reference(tmp_path / "absent.csv")
    with pytest.raises(ValueError, match="header"):
        report.read_reference(_write(tmp_path / "head.csv", liberty.SCREEN_COLUMNS, [_entry(INV, 1, 1) + ["no"]]))
    with pytest.raises(ValueError, match="fields"):
        report.read_reference(_write(tmp_path / "short.csv", head, [_entry(INV, 1, 1)[:-1]]))
    with pytest.raises(ValueError, match="could not convert"):
        report.read_reference(_write(tmp_path / "text.csv", head, [_entry(INV, 1, 1)[:-1] + ["n/a"]]))
    with pytest.raises(ValueError, match="no entry"):
        report.read_reference(_write(tmp_path / "none.csv", head, []))
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError, match="header"):
        report.read_reference(tmp_path / "empty.csv")


def test_reference_text_prints_a_row_per_cell_and_all():
    rows = [{"cell": r[0], "table": r[3], "own_ps": float(r[5]), "kit_ps": float(r[6])} for r in ENTRIES]
    every = report.kit_median_per_cell([dict(r, cell="all") for r in rows])["all"]
    text = report.reference_text(report.kit_median_per_cell(rows), every, CORNER, "overtime report reference")
    table = [x for x in text.splitlines() if x.startswith("| ") and not x.startswith("| cell")]
    assert table == ["| inv_1 | 3 | 10.00 | 30.00 |", "| nand2_1 | 2 | 15.00 | 20.00 |", "| all | 5 | 10.00 | 30.00 |"]
    one = report.reference_text({INV: {"entries": 1, "median_pct": 1.234, "max_pct": 12.345}}, every, CORNER, "x")
    assert "| inv_1 | 1 | 1.23 | 12.35 |" in one.splitlines()


def test_constraint_entries_do_not_enter_the_kit_median():
    got = report.kit_median_per_cell([{"cell": "c", "table": "cell_rise", "own_ps": 110.0, "kit_ps": 100.0},
                                      {"cell": "c", "table": "rise_constraint", "own_ps": 300.0, "kit_ps": 100.0},
                                      {"cell": "c", "table": "fall_constraint", "own_ps": 250.0, "kit_ps": 100.0}])
    assert got["c"]["entries"] == 1 and got["c"]["median_pct"] == pytest.approx(10.0, rel=1e-9)
