"""Check `charge`: just past 2 % both ways, a garbled and a missing vector (all fail), a written library; one vector
per point of the sibling cell_rise / cell_fall grid; the thinning figures of thinning.csv and its faults."""
import csv
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from overtime.checks import charge

C = 10e-15
VDD = 1.8


def tri(q: float, n: int = 30):
    """A triangle current pulse with charge q (trapezoid-exact on its own points)."""
    t = np.linspace(0, 100e-12, n)
    shape = np.interp(t, [0, 30e-12, 100e-12], [0, 1, 0])
    return t, shape * q / np.trapezoid(shape, t)


@pytest.mark.parametrize("factor,ok", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_just_inside_and_past_the_bound(factor, ok):
    t, i = tri(C * VDD * factor)
    err = charge.vector_error(t, i, C, VDD, rising=True)
    assert abs(err) <= charge.BOUND if ok else abs(err) > charge.BOUND


def test_fall_sign_and_swapped_edge():
    t, i = tri(-C * VDD)
    assert charge.vector_error(t, i, C, VDD, rising=False) == pytest.approx(0, abs=1e-12)
    # a fall vector written as positive is 200 % off
    assert charge.vector_error(t, -i, C, VDD, rising=False) == pytest.approx(2.0)


def test_hand_value():
    # 10 fF x 1.8 V = 18 fC; a rectangle of 0.18 mA over 100 ps holds 18 fC
    t = np.array([0.0, 1e-13, 100e-12, 100.1e-12])
    i = np.array([0.0, 0.18e-3, 0.18e-3, 0.0])
    assert charge.vector_error(t, i, C, VDD, True) == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("t,i", [([0, 1e-12], [1e-3]), ([0, 2e-12, 1e-12], [0, 1, 0]),
                                 ([0, 1e-12, 2e-12], [0, np.nan, 0]), ([0], [0])])
def test_garbled_vectors_raise(t, i):
    with pytest.raises(ValueError):
        charge.vector_error(np.array(t, float), np.array(i, float), C, VDD, True)


# --------------------------------------------------------------------------------------------------
# Liberty files in tmp_path, with a thinning.csv beside
# --------------------------------------------------------------------------------------------------

HEAD = """library ("t") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.8);
  cell ("c") {
    pin ("Y") {
      direction : "output";
%s
    }
  }
}
"""


def vec_text(edge: str, i1: str, i2: str, amp: str | None = None, n: int = 4) -> str:
    """A flat-topped pulse of n time points holding the charge index_2 x 1.8 V (ns, mA, pF) unless amp is given."""
    if amp is None:
        amp = f"{18 * float(i2) * (1 if edge == 'rise' else -1):.7g}"
    times = [0.0] + list(np.linspace(0.0001, 0.1, n - 2)) + [0.1001]
    vals = ["0"] + [amp] * (n - 2) + ["0"]
    return (f'          vector ("ccs_template") {{\n            reference_time : 0.01;\n'
            f'            index_1 ("{i1}");\n            index_2 ("{i2}");\n'
            f'            index_3 ("{", ".join(f"{x:.7g}" for x in times)}");\n'
            f'            values ("{", ".join(vals)}");\n          }}')


def table_text(kind: str, i1: list[str], i2: list[str]) -> str:
    rows = ", ".join('"' + ", ".join(["0.1"] * len(i2)) + '"' for _ in i1)
    return (f'        {kind} ("tmpl") {{\n          index_1 ("{", ".join(i1)}");\n'
            f'          index_2 ("{", ".join(i2)}");\n          values ({rows});\n        }}')


G1, G2 = ["0.01", "0.1"], ["0.005", "0.01"]


def arc(sense="positive_unate", rel="A", when=None, grid=(G1, G2), tables=("rise", "fall"), vectors=None):
    """A timing group: its cell_{edge} tables on grid and its vectors, {edge: [(index_1, index_2, amp, n)]},
    by default one per grid point."""
    if vectors is None:
        vectors = {e: [(a, b, None, 4) for a in grid[0] for b in grid[1]] for e in ("rise", "fall")}
    return {"sense": sense, "rel": rel, "when": when, "grid": grid, "tables": tables, "vectors": vectors}


def lib_text(arcs: list[dict]) -> str:
    body = []
    for a in arcs:
        body += ["      timing () {", f'        related_pin : "{a["rel"]}";', f'        timing_sense : "{a["sense"]}";']
        if a["when"]:
            body.append(f'        when : "{a["when"]}";')
        for e in ("rise", "fall"):
            if e in a["tables"]:
                body.append(table_text(f"cell_{e}", *a["grid"]))
            if a["vectors"].get(e) is not None:
                body.append(f"        output_current_{e} () {{")
                body += [vec_text(e, i1, i2, amp, n) for i1, i2, amp, n in a["vectors"][e]]
                body.append("        }")
        body.append("      }")
    return HEAD % "\n".join(body)


def rows_of(arcs: list[dict], cur=0.004, chg=0.0005) -> list[dict]:
    """One thinning.csv row per written vector."""
    out = []
    for a in arcs:
        for e in ("rise", "fall"):
            for i1, i2, _, n in a["vectors"].get(e) or []:
                out.append({"cell": "c", "pin": "Y", "related_pin": a["rel"], "timing_sense": a["sense"],
                            "when": a["when"] or "", "edge": e, "index_1": i1, "index_2": i2, "points": n,
                            "thin_current_of_peak": cur, "thin_charge_of_total": chg})
    return out


def write_thinning(folder: Path, rows: list[dict], columns=charge.THIN_COLUMNS) -> Path:
    p = folder / "thinning.csv"
    with p.open("w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(columns)
        for r in rows:
            w.writerow([r[k] for k in columns])
    return p


def write_lib(tmp_path: Path, arcs: list[dict], rows: list[dict] | None = None) -> Path:
    p = tmp_path / "t.lib"
    p.write_text(lib_text(arcs))
    write_thinning(tmp_path, rows_of(arcs) if rows is None else rows)
    return p


def write(tmp_path: Path, rise_ma: str, fall_ma: str, drop_fall: bool = False) -> Path:
    """One timing group on a 1 x 1 grid (0.01 ns, 0.01 pF): 0.18 mA over 0.1 ns is 10 fF x 1.8 V."""
    vectors = {"rise": [("0.01", "0.01", rise_ma, 4)], "fall": None if drop_fall else [("0.01", "0.01", fall_ma, 4)]}
    return write_lib(tmp_path, [arc(grid=(["0.01"], ["0.01"]), vectors=vectors)])


def charge_items(rep):
    return [it for it in rep.items if not it[0].endswith(":grid")]


def test_library_passes_and_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18")])
    assert rep.ok and len(charge_items(rep)) == 2, rep.text()
    rep = charge.check_files([write(tmp_path, "0.18", "-0.2")])
    assert not rep.ok


# 0.18 mA x (1 + e) holds a rise error e, -0.18 mA x (1 - e) a fall error e (Liberty's sign)
@pytest.mark.parametrize("rise_ma,rise_error,fall_ma,fall_error", [
    ("0.183582", "+1.990%", "-0.183618", "-2.010%"),
    ("0.176418", "-1.990%", "-0.176382", "+2.010%"),
    ("0.183618", "+2.010%", "-0.183582", "-1.990%"),
    ("0.176382", "-2.010%", "-0.176418", "+1.990%")])
def test_library_just_inside_and_past_the_bound(tmp_path, rise_ma, rise_error, fall_ma, fall_error):
    rep = charge.check_files([write(tmp_path, rise_ma, fall_ma)])
    item = f"{tmp_path.name}/t.lib:c:A->Y:positive_unate:%s:slew=0.01:load=0.01"
    got = {it: (ok, detail) for it, ok, detail in charge_items(rep)}
    for edge, error in (("rise", rise_error), ("fall", fall_error)):
        assert got[item % edge] == (error.endswith("1.990%"), f"charge error {error} (bound 2%)"), rep.text()
    assert not rep.ok and not rep.errors
    low, high = sorted(((rise_error, "rise"), (fall_error, "fall")), key=lambda e: float(e[0][:-1]))
    assert f"charge error from {low[0]} ({item % low[1]}) to {high[0]} ({item % high[1]})" in rep.notes


@pytest.mark.parametrize("rise,fall", [(charge.BOUND, -charge.BOUND), (-charge.BOUND, charge.BOUND)])
def test_library_error_of_exactly_the_bound_passes(tmp_path, monkeypatch, rise, fall):
    # a written 2 % lands a few ulps to either side of the bound, so the errors are set here
    path = write(tmp_path, "0.18", "-0.18")
    past = {rise: np.nextafter(rise, 2 * rise), fall: np.nextafter(fall, 2 * fall)}
    for errors, ok in (((rise, fall), True), ((past[rise], fall), False), ((rise, past[fall]), False)):
        monkeypatch.setattr(charge, "vector_error", lambda t, i, load, vdd, rising: errors[0 if rising else 1])
        rep = charge.check_files([path])
        assert rep.ok == ok and not rep.errors, rep.text()


def test_missing_vector_group_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18", drop_fall=True)])
    assert not rep.ok and rep.errors


def test_garbled_library_fails(tmp_path):
    p = write(tmp_path, "0.18", "-0.18")
    p.write_text(p.read_text()[:-40])
    rep = charge.check_files([p])
    assert not rep.ok and rep.errors


def test_garbled_number_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.1x8")])
    assert not rep.ok and rep.errors


def test_missing_file_and_no_files_fail(tmp_path):
    assert not charge.check_files([tmp_path / "absent.lib"]).ok
    assert not charge.check_files([]).ok


def test_wrong_file_count_fails(tmp_path):
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18")], expected_cells=2)
    assert not rep.ok


def test_note_names_least_and_greatest_in_both_orders(tmp_path):
    for rise, fall in (("0.1818", "-0.1773"), ("0.1773", "-0.1818")):
        rep = charge.check_files([write(tmp_path, rise, fall)])
        errs = sorted(round(charge.vector_error(np.array([0, 1e-13, 1e-10, 1.001e-10]),
                                                np.array([0, float(x) * 1e-3, float(x) * 1e-3, 0]) * s, C, VDD,
                                                s > 0), 4) for x, s in ((rise, 1), (fall.lstrip("-"), -1)))
        notes = [n for n in rep.notes if n.startswith("charge error")]
        assert rep.ok and len(notes) == 1
        note = notes[0]
        assert f"{errs[0]:+.3%}" in note and f"{errs[1]:+.3%}" in note
        assert note.index(f"{errs[0]:+.3%}") < note.index(f"{errs[1]:+.3%}")


# --------------------------------------------------------------------------------------------------
# One vector per point of the sibling cell_rise / cell_fall grid
# --------------------------------------------------------------------------------------------------

def two_arcs(**neg):
    """xnor2-like: two timing groups from pin A, positive_unate and negative_unate, on a 2 x 2 grid."""
    return [arc("positive_unate"), arc("negative_unate", **neg)]


def failed(rep):
    return [(it, d) for it, ok, d in rep.items if not ok]


def test_complete_grid_passes_and_names_the_sense(tmp_path):
    rep = charge.check_files([write_lib(tmp_path, two_arcs())])
    assert rep.ok, rep.text()
    grid = sorted(it for it, ok, _ in rep.items if it.endswith(":grid"))
    assert grid == sorted(f"{tmp_path.name}/t.lib:c:A->Y:{s}:{e}:grid"
                          for s in ("positive_unate", "negative_unate") for e in ("rise", "fall"))
    assert len(charge_items(rep)) == 16


def vectors_but(edge: str, change) -> dict:
    v = {e: [(a, b, None, 4) for a in G1 for b in G2] for e in ("rise", "fall")}
    v[edge] = change(v[edge])
    return v


def test_empty_group_fails(tmp_path):
    rep = charge.check_files([write_lib(tmp_path, two_arcs(vectors=vectors_but("fall", lambda v: [])))])
    f = failed(rep)
    assert not rep.ok and len(f) == 4, rep.text()
    assert all(":negative_unate:fall:" in it and "0 vectors" in d for it, d in f)


def test_one_vector_missing_fails(tmp_path):
    rep = charge.check_files([write_lib(tmp_path, two_arcs(vectors=vectors_but("rise", lambda v: v[:-1])))])
    assert [it for it, _ in failed(rep)] == [f"{tmp_path.name}/t.lib:c:A->Y:negative_unate:rise:slew=0.1:load=0.01:grid"]
    assert not rep.ok


def test_one_vector_extra_fails(tmp_path):
    extra = vectors_but("fall", lambda v: v + [("0.05", "0.01", None, 4)])
    rep = charge.check_files([write_lib(tmp_path, two_arcs(vectors=extra))])
    f = failed(rep)
    assert not rep.ok and len(f) == 1 and ":negative_unate:fall:slew=0.05:load=0.01:grid" in f[0][0], rep.text()
    assert "not on a point of cell_fall" in f[0][1]


def test_one_vector_duplicated_fails(tmp_path):
    dup = vectors_but("rise", lambda v: v + [v[0]])
    rep = charge.check_files([write_lib(tmp_path, two_arcs(vectors=dup))])
    f = failed(rep)
    assert not rep.ok and len(f) == 1 and ":negative_unate:rise:slew=0.01:load=0.005:grid" in f[0][0], rep.text()
    assert "2 vectors" in f[0][1]


def test_two_timing_groups_of_one_arc_fail(tmp_path):
    rep = charge.check_files([write_lib(tmp_path, [arc("negative_unate"), arc("negative_unate")])])
    assert not rep.ok and any("two timing groups" in e for e in rep.errors), rep.text()
    # the same related pin with another sense or another when is another arc
    assert charge.check_files([write_lib(tmp_path, [arc("negative_unate"), arc("negative_unate", when="B")])]).ok


def test_no_cell_rise_fails(tmp_path):
    rep = charge.check_files([write_lib(tmp_path, two_arcs(tables=("fall",)))])
    assert not rep.ok and len(rep.errors) == 1 and "negative_unate" in rep.errors[0] and "cell_rise" in rep.errors[0]


def test_two_output_current_groups_of_one_edge_fail(tmp_path):
    p = write(tmp_path, "0.18", "-0.18")
    text = p.read_text()
    group = re.search(r"        output_current_rise \(\) \{\n.*?\n        \}\n", text, re.S).group(0)
    p.write_text(text.replace(group, group * 2))
    rep = charge.check_files([p])
    assert not rep.ok and any("2 output_current_rise groups (1 wanted)" in e for e in rep.errors), rep.text()


@pytest.mark.parametrize("i1,i2", [("0.01, 0.1", "0.01"), ("0.01", "0.005, 0.01")])
def test_vector_with_two_index_values_fails(tmp_path, i1, i2):
    vectors = {"rise": [(i1, i2, "0.18", 4)], "fall": [("0.01", "0.01", "-0.18", 4)]}
    rep = charge.check_files([write_lib(tmp_path, [arc(grid=(["0.01"], ["0.01"]), vectors=vectors)])])
    assert any("vector index_1/index_2 not single values" in e for e in rep.errors), rep.text()


@pytest.mark.parametrize("value,ok", [("0.010000005", True), ("0.00999998", False), ("0.0100001", False)])
def test_index_match_just_inside_and_past_the_tolerance(tmp_path, value, ok):
    # 5e-7 relative matches the grid's 0.01; 2e-6 and 1e-5 do not
    moved = vectors_but("fall", lambda v: [(value, v[0][1], None, 4)] + v[1:])
    rep = charge.check_files([write_lib(tmp_path, two_arcs(vectors=moved))])
    assert rep.ok == ok, rep.text()


# --------------------------------------------------------------------------------------------------
# thinning.csv
# --------------------------------------------------------------------------------------------------

def one_arc_lib(tmp_path, rows_change=None, points=(4, 4, 4, 4)):
    """One timing group, 2 x 1 grid: rise and fall vectors at slews 0.01 and 0.1 with the given point counts."""
    vectors = {"rise": [("0.01", "0.01", None, points[0]), ("0.1", "0.01", None, points[1])],
               "fall": [("0.01", "0.01", None, points[2]), ("0.1", "0.01", None, points[3])]}
    arcs = [arc("negative_unate", grid=(G1, ["0.01"]), vectors=vectors)]
    rows = rows_of(arcs)
    if rows_change:
        rows = rows_change(rows)
    return write_lib(tmp_path, arcs, rows)


def set_vals(rows, vals):
    for r, (c, q) in zip(rows, vals):
        r["thin_current_of_peak"], r["thin_charge_of_total"] = c, q
    return rows


def test_largest_thinning_errors_in_both_orders(tmp_path):
    name = f"{tmp_path.name}/t.lib:c:A->Y:negative_unate"
    for vals, cur_at, chg_at in (([(0.003, 0.0009), (0.008, 0.0001), (0.001, 0.0002), (0.002, 0.0004)],
                                  "rise:slew=0.1", "rise:slew=0.01"),
                                 ([(0.008, 0.0001), (0.003, 0.0009), (0.002, 0.0004), (0.001, 0.0002)],
                                  "rise:slew=0.01", "rise:slew=0.1")):
        rep = charge.check_files([one_arc_lib(tmp_path, lambda r: set_vals(r, vals))])
        assert rep.ok, rep.text()
        cur = next(n for n in rep.notes if "largest current deviation" in n)
        chg = next(n for n in rep.notes if "largest running-charge deviation" in n)
        assert "0.800% of peak" in cur and f"({name}:{cur_at}:load=0.01)" in cur, cur
        assert "0.090% of the whole charge" in chg and f"({name}:{chg_at}:load=0.01)" in chg, chg


def test_point_count_and_targets_just_past(tmp_path):
    cur = tomllib.loads((Path(__file__).resolve().parent.parent / "params" / "characterise.toml").read_text())["current"]
    tol_peak, tol_q = cur["tolerance_of_peak"], cur["area_tolerance"]
    assert tol_peak != tol_q
    vals = [(tol_peak, tol_q), (tol_peak * 1.001, tol_q * 0.999), (tol_peak * 0.999, tol_q * 1.001),
            (tol_peak * 1.5, tol_q * 2)]
    rep = charge.check_files([one_arc_lib(tmp_path, lambda r: set_vals(r, vals), points=(48, 6, 48, 5))])
    assert rep.ok, rep.text()
    assert any("2 of 4 vectors at 48 points" in n for n in rep.notes), rep.notes
    assert any(f"2 of 4 vectors exceed {tol_peak * 100:g} % of peak in current, 2 exceed {tol_q * 100:g} %" in n
               for n in rep.notes), rep.notes
    # the other way round: the largest count is held by one vector
    rep = charge.check_files([one_arc_lib(tmp_path, points=(5, 6, 7, 4))])
    assert any("1 of 4 vectors at 7 points" in n for n in rep.notes), rep.notes


def test_missing_thinning_csv_fails(tmp_path):
    p = one_arc_lib(tmp_path)
    (tmp_path / "thinning.csv").unlink()
    rep = charge.check_files([p])
    assert not rep.ok and any("thinning.csv missing" in e for e in rep.errors)


@pytest.mark.parametrize("field,value", [("thin_current_of_peak", "0.0x1"), ("thin_charge_of_total", ""),
                                         ("points", "4.5"), ("edge", "up"), ("index_2", "nan"),
                                         ("thin_current_of_peak", "-0.001")])
def test_garbled_row_fails(tmp_path, field, value):
    def change(rows):
        rows[2][field] = value
        return rows
    rep = charge.check_files([one_arc_lib(tmp_path, change)])
    assert not rep.ok and any(e.endswith(f"line 4: bad {field}") for e in rep.errors), rep.text()


def test_wrong_header_and_missing_column_fail(tmp_path):
    p = one_arc_lib(tmp_path)
    f = tmp_path / "thinning.csv"
    good = f.read_text()
    cols = list(charge.THIN_COLUMNS)
    rows = rows_of([arc("negative_unate", grid=(G1, ["0.01"]))])
    write_thinning(tmp_path, rows, columns=cols[:-1])                    # thin_charge_of_total missing
    rep = charge.check_files([p])
    assert not rep.ok and any("header" in e for e in rep.errors), rep.text()
    # every field present, one column renamed; two columns in another order
    for text in (good.replace("thin_current_of_peak", "thin_current", 1),
                 good.replace("index_1,index_2", "index_2,index_1", 1), ""):
        f.write_text(text)
        rep = charge.check_files([p])
        assert not rep.ok and rep.errors, text[:80]
    f.write_text(good)
    assert charge.check_files([p]).ok


def test_unreadable_csv_fails(tmp_path):
    p = one_arc_lib(tmp_path)
    (tmp_path / "thinning.csv").write_bytes(b"\xff\xfe\x00garbage")
    rep = charge.check_files([p])
    assert not rep.ok and any("thinning.csv" in e for e in rep.errors), rep.text()


def test_thinning_csv_with_text_after_a_closing_quote_fails(tmp_path):
    # read leniently, "0.004"0 would pass as 0.0040
    p = one_arc_lib(tmp_path)
    f = tmp_path / "thinning.csv"
    f.write_text(f.read_text().replace(",0.004,", ',"0.004"0,', 1))
    rep = charge.check_files([p])
    assert not rep.ok and any(e.startswith(f"{f}: cannot read") for e in rep.errors), rep.text()


@pytest.mark.parametrize("points,ok", [("2", True), ("1", False)])
def test_row_of_two_points_passes_and_of_one_point_fails(tmp_path, points, ok):
    row = dict(rows_of([arc(grid=(["0.01"], ["0.01"]))])[0], points=points)
    rows, problems = charge.read_thinning(write_thinning(tmp_path, [row]))
    assert (len(rows), problems) == ((1, []) if ok else (0, [f"{tmp_path / 'thinning.csv'} line 2: bad points"]))


def test_short_row_fails(tmp_path):
    p = one_arc_lib(tmp_path)
    f = tmp_path / "thinning.csv"
    f.write_text(f.read_text() + "c,Y,A,negative_unate,,rise,0.01\n")
    rep = charge.check_files([p])
    assert not rep.ok and any("line 6" in e for e in rep.errors), rep.text()


def test_missing_row_fails(tmp_path):
    rep = charge.check_files([one_arc_lib(tmp_path, lambda r: r[:1] + r[2:])])
    assert not rep.ok and rep.errors == [f"{tmp_path.name}/t.lib:c:A->Y:negative_unate:rise:slew=0.1:load=0.01: "
                                         f"0 rows in {tmp_path / 'thinning.csv'} (one wanted)"]


def test_extra_row_fails_and_other_cells_rows_are_not_ours(tmp_path):
    def extra(rows):
        return rows + [dict(rows[0], index_1="0.05")]
    rep = charge.check_files([one_arc_lib(tmp_path, extra)])
    assert not rep.ok and len(rep.errors) == 1 and "line 6: no written vector" in rep.errors[0], rep.text()

    def wrong_sense(rows):
        return rows + [dict(rows[0], timing_sense="positive_unate")]
    assert not charge.check_files([one_arc_lib(tmp_path, wrong_sense)]).ok

    def duplicate(rows):
        return rows + [dict(rows[0])]
    rep = charge.check_files([one_arc_lib(tmp_path, duplicate)])
    assert not rep.ok and any(e.endswith("2 rows in " + str(tmp_path / "thinning.csv") + " (one wanted)")
                              for e in rep.errors), rep.text()

    def other_cell(rows):
        return rows + [dict(rows[0], cell="d")]
    rep = charge.check_files([one_arc_lib(tmp_path, other_cell)])
    assert rep.ok, rep.text()


def test_row_with_wrong_point_count_fails(tmp_path):
    def change(rows):
        rows[1]["points"] = 5
        return rows
    rep = charge.check_files([one_arc_lib(tmp_path, change)])
    assert not rep.ok and any("gives 5 points, the vector has 4" in e for e in rep.errors), rep.text()


def test_missing_targets_fail(tmp_path):
    rep = charge.check_files([one_arc_lib(tmp_path)], params=tmp_path / "absent.toml")
    assert not rep.ok and any("thinning targets" in e for e in rep.errors)
    (tmp_path / "p.toml").write_text("[current]\ntolerance_of_peak = 0.01\n")
    rep = charge.check_files([one_arc_lib(tmp_path)], params=tmp_path / "p.toml")
    assert not rep.ok and any("area_tolerance" in e for e in rep.errors)


def left_out_row(tmp_path, edge):
    return {"corner": tmp_path.name, "cell": "c", "arc": "A_Y_positive_unate", "edge": edge}


def test_a_listed_group_must_be_absent_and_every_other_present(tmp_path):
    # the fall group left out by the list: its absence passes, and only there
    path = write(tmp_path, "0.18", "-0.18", drop_fall=True)
    rep = charge.check_files([path], left_out=[left_out_row(tmp_path, "fall")])
    assert rep.ok, rep.text()
    assert not charge.check_files([path], left_out=[left_out_row(tmp_path, "rise")]).ok
    other_corner = dict(left_out_row(tmp_path, "fall"), corner="tt_125C_1v80")
    assert not charge.check_files([path], left_out=[other_corner]).ok
    # listed but still written
    rep = charge.check_files([write(tmp_path, "0.18", "-0.18")], left_out=[left_out_row(tmp_path, "fall")])
    assert not rep.ok and any("0 wanted" in e for e in rep.errors)


def test_a_cell_whose_every_group_is_left_out_has_no_vector_to_check(tmp_path):
    vectors = {"rise": None, "fall": None}
    path = write_lib(tmp_path, [arc(grid=(["0.01"], ["0.01"]), vectors=vectors)])
    rows = [left_out_row(tmp_path, "rise"), left_out_row(tmp_path, "fall")]
    assert charge.check_files([path], left_out=rows).errors == []
    assert any("no output_current vector" in e for e in charge.check_files([path]).errors)
    assert charge.check_files([path], left_out=rows[:1]).errors
