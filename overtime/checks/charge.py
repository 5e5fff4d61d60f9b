"""Check `charge`: the integral of every written output_current vector against C_load x VDD. The whole swing is the
reference, so a vector that starts late or stops short fails. Bound: 2 % (the specification's).

Also checked: each timing group's output_current_rise / output_current_fall holds exactly one vector per
(index_1, index_2) point of the same group's cell_rise / cell_fall table. Reported, not judged: the thinning
error of every vector, from the characteriser's `thinning.csv` beside the Liberty files (a missing or garbled
file, or one whose rows and the written vectors do not match one to one, is an error)."""
from __future__ import annotations

import csv
import math
import tomllib
from pathlib import Path

import numpy as np

from .. import kit, liberty
from ..corners import PARAMS, load_params
from . import Report

BOUND = 0.02
# index values of a vector and of the sibling cell_rise / cell_fall table are the same number written twice
INDEX_RTOL = 1e-6

THIN_FILE = liberty.THINNING_FILE
THIN_COLUMNS = tuple(liberty.THINNING_COLUMNS)      # the writer's columns, in its order


def vector_error(times: np.ndarray, currents: np.ndarray, load: float, vdd: float, rising: bool) -> float:
    """Relative error of the vector's charge (trapezoid) against load x vdd, signed as Liberty's convention
    wants (positive into the load for rise, negative for fall). Inputs in consistent units (s, A, F, V)."""
    t = np.asarray(times, dtype=float)
    i = np.asarray(currents, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != i.size:
        raise ValueError(f"vector has {t.size} times and {i.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("vector holds a non-finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("vector times do not increase")
    if load <= 0 or vdd <= 0:
        raise ValueError("load and VDD must be positive")
    q = float(np.trapezoid(i, t))
    want = load * vdd * (1 if rising else -1)
    return (q - want) / abs(want)


def _close(a: float, b: float) -> bool:
    return abs(a - b) <= INDEX_RTOL * max(abs(a), abs(b))


def _grid_items(rep: Report, arc_item: str, edge: str, i1: np.ndarray, i2: np.ndarray,
                points: list[tuple[float, float]]) -> None:
    """One failed item per grid point without a vector or with more than one, and per vector off the grid;
    one passing item when the vectors and the cell_{edge} grid match one to one."""
    count = np.zeros((i1.size, i2.size), dtype=int)
    bad = 0
    for s, c in points:
        a = [k for k, x in enumerate(i1) if _close(s, x)]
        b = [k for k, x in enumerate(i2) if _close(c, x)]
        if not a or not b:
            rep.add(f"{arc_item}:{edge}:slew={s:g}:load={c:g}:grid", False,
                    f"vector not on a point of cell_{edge} (index_1 {s:g} {'on' if a else 'off'} its axis, "
                    f"index_2 {c:g} {'on' if b else 'off'} its axis)")
            bad += 1
            continue
        count[a[0], b[0]] += 1
    for p in range(i1.size):
        for q in range(i2.size):
            if count[p, q] != 1:
                rep.add(f"{arc_item}:{edge}:slew={i1[p]:g}:load={i2[q]:g}:grid", False,
                        f"{count[p, q]} vectors at this point of cell_{edge} (one wanted)")
                bad += 1
    if not bad:
        rep.add(f"{arc_item}:{edge}:grid", True,
                f"{len(points)} vectors, one per point of cell_{edge} ({i1.size} x {i2.size})")


def check_library(path: Path, rep: Report, left_out: frozenset = frozenset()) -> list[dict]:
    """Add one item per output_current vector of the file (its charge) and the grid items of each timing group
    and edge; a timing group or edge that cannot be checked is an error. Returns one record per vector:
    key (cell, pin, related_pin, timing_sense, when, edge), index_1, index_2 (library units), points, error,
    item."""
    lib = liberty.read(path)
    u = liberty.units(lib)
    seen: list[dict] = []
    expected = 0
    where = f"{path.parent.name}/{path.name}"
    arcs_here: set[tuple] = set()
    for cname, pname, rel, sense, when, tg in liberty.timing_groups(lib):
        arc_item = f"{where}:{cname}:{rel}->{pname}:{sense}" + (f":when={when}" if when else "")
        if (cname, pname, rel, sense, when) in arcs_here:
            rep.errors.append(f"{arc_item}: two timing groups with the same related_pin, timing_sense and when")
            continue
        arcs_here.add((cname, pname, rel, sense, when))
        arc_key = kit.Arc(rel, pname, sense, "", when or None, None, None).key
        for edge in ("rise", "fall"):
            groups = tg.get_groups(f"output_current_{edge}")
            wanted = 0 if (cname, arc_key, edge) in left_out else 1
            if len(groups) != wanted:
                rep.errors.append(f"{arc_item}: {len(groups)} output_current_{edge} groups ({wanted} wanted"
                                  + (", left out by params/ccs_left_out.toml)" if not wanted else ")"))
                continue
            if not wanted:
                continue
            expected += 1
            points = []
            for vec in groups[0].get_groups("vector"):
                s = liberty.floats(vec["index_1"])
                c = liberty.floats(vec["index_2"])
                t = liberty.floats(vec["index_3"])
                i = liberty.floats(vec["values"])
                if s.size != 1 or c.size != 1:
                    raise liberty.LibertyReadError(f"{arc_item}: vector index_1/index_2 not single values")
                err = vector_error(t * u["time_s"], i * u["current_A"], c[0] * u["cap_F"], u["vdd_V"],
                                   edge == "rise")
                item = f"{arc_item}:{edge}:slew={s[0]:g}:load={c[0]:g}"
                rep.add(item, abs(err) <= BOUND, f"charge error {err:+.3%} (bound {BOUND:.0%})")
                seen.append({"key": (cname, pname, rel, sense, when, edge), "index_1": float(s[0]),
                             "index_2": float(c[0]), "points": int(t.size), "error": err, "item": item})
                points.append((float(s[0]), float(c[0])))
            tables = tg.get_groups(f"cell_{edge}")
            if len(tables) != 1:
                rep.errors.append(f"{arc_item}: {len(tables)} cell_{edge} tables (one wanted), so the "
                                  f"output_current_{edge} vectors have no grid to match")
                continue
            try:
                i1 = liberty.floats(tables[0].get("index_1"))
                i2 = liberty.floats(tables[0].get("index_2"))
            except liberty.LibertyReadError as e:
                rep.errors.append(f"{arc_item}: cell_{edge} index_1/index_2: {e}")
                continue
            if i1.size == 0 or i2.size == 0:
                rep.errors.append(f"{arc_item}: cell_{edge} has an empty axis")
                continue
            _grid_items(rep, arc_item, edge, i1, i2, points)
    if not seen and (expected or not left_out):
        rep.errors.append(f"{path}: no output_current vector")
    return seen


# --------------------------------------------------------------------------------------------------
# thinning.csv: reported figures
# --------------------------------------------------------------------------------------------------

def thinning_targets(path: Path = PARAMS) -> tuple[float, float]:
    """The characteriser's thinning targets: ([current] tolerance_of_peak, [current] area_tolerance)."""
    p = Path(path)
    cur = load_params(p).get("current", {})
    out = []
    for k in ("tolerance_of_peak", "area_tolerance"):
        if k not in cur:
            raise KeyError(f"{p}: [current] lacks {k}")
        out.append(float(cur[k]))
    return out[0], out[1]


def read_thinning(path: Path) -> tuple[list[dict], list[str]]:
    """Rows of a thinning.csv and the problems found (a row with a problem is not returned)."""
    p = Path(path)
    if not p.is_file():
        return [], [f"{p} missing"]
    try:
        with p.open(newline="") as fh:
            rows = list(csv.reader(fh, strict=True))
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        return [], [f"{p}: cannot read: {e}"]
    if not rows:
        return [], [f"{p}: empty (no header)"]
    if tuple(rows[0]) != THIN_COLUMNS:
        return [], [f"{p}: header {','.join(rows[0])!r}, expected {','.join(THIN_COLUMNS)!r}"]
    out, problems = [], []
    for n, r in enumerate(rows[1:], 2):
        if len(r) != len(THIN_COLUMNS):
            problems.append(f"{p} line {n}: {len(r)} fields, {len(THIN_COLUMNS)} expected")
            continue
        d = dict(zip(THIN_COLUMNS, r))
        bad = [k for k in ("cell", "pin", "related_pin", "timing_sense") if not d[k]]
        if d["edge"] not in ("rise", "fall"):
            bad.append("edge")
        vals = {}
        for k in ("index_1", "index_2", "thin_current_of_peak", "thin_charge_of_total"):
            try:
                vals[k] = float(d[k])
            except ValueError:
                bad.append(k)
                continue
            if not math.isfinite(vals[k]) or vals[k] < 0 or (k.startswith("index") and vals[k] == 0):
                bad.append(k)
        try:
            vals["points"] = int(d["points"])
            if vals["points"] < 2:
                bad.append("points")
        except ValueError:
            bad.append("points")
        if bad:
            problems.append(f"{p} line {n}: bad {', '.join(bad)}")
            continue
        d.update(vals)
        d["line"] = n
        d["key"] = (d["cell"], d["pin"], d["related_pin"], d["timing_sense"], d["when"], d["edge"])
        out.append(d)
    return out, problems


def thinning_report(rep: Report, by_folder: dict[Path, list[dict]], targets: tuple[float, float]) -> None:
    """Match every vector to exactly one row of its folder's thinning.csv (and every row of a checked cell to a
    vector; errors otherwise) and note the largest thinning errors, the vectors at the largest point count and
    how many exceed the characteriser's targets."""
    tol_peak, tol_charge = targets
    matched: list[tuple[dict, dict]] = []
    for folder, vectors in by_folder.items():
        rows, problems = read_thinning(folder / THIN_FILE)
        rep.errors += problems
        if not rows and problems:
            continue
        cells = {v["key"][0] for v in vectors}
        index: dict[tuple, list[dict]] = {}
        for r in rows:
            index.setdefault(r["key"], []).append(r)
        used: set[int] = set()
        for v in vectors:
            hits = [r for r in index.get(v["key"], [])
                    if _close(r["index_1"], v["index_1"]) and _close(r["index_2"], v["index_2"])]
            if len(hits) != 1:
                rep.errors.append(f"{v['item']}: {len(hits)} rows in {folder / THIN_FILE} (one wanted)")
                continue
            r = hits[0]
            used.add(id(r))
            if r["points"] != v["points"]:
                rep.errors.append(f"{v['item']}: {folder / THIN_FILE} line {r['line']} gives {r['points']} points, "
                                  f"the vector has {v['points']}")
                continue
            matched.append((v, r))
        for r in rows:
            if r["cell"] in cells and id(r) not in used:
                rep.errors.append(f"{folder / THIN_FILE} line {r['line']}: no written vector "
                                  f"({','.join(r['key'])}, index_1 {r['index_1']:g}, index_2 {r['index_2']:g})")
    if not matched:
        return
    cur = max(matched, key=lambda m: m[1]["thin_current_of_peak"])
    chg = max(matched, key=lambda m: m[1]["thin_charge_of_total"])
    most = max(r["points"] for _, r in matched)
    n = len(matched)
    rep.notes.append(f"thinning: largest current deviation {cur[1]['thin_current_of_peak']:.3%} of peak "
                     f"({cur[0]['item']})")
    rep.notes.append(f"thinning: largest running-charge deviation {chg[1]['thin_charge_of_total']:.3%} of the "
                     f"whole charge ({chg[0]['item']})")
    rep.notes.append(f"thinning: {sum(1 for _, r in matched if r['points'] == most)} of {n} vectors at "
                     f"{most} points, the largest count seen")
    rep.notes.append(f"thinning: {sum(1 for _, r in matched if r['thin_current_of_peak'] > tol_peak)} of {n} "
                     f"vectors exceed {tol_peak * 100:g} % of peak in current, "
                     f"{sum(1 for _, r in matched if r['thin_charge_of_total'] > tol_charge)} exceed "
                     f"{tol_charge * 100:g} % of the whole charge in running charge (the characteriser's targets)")


def check_files(files: list[Path], expected_cells: int | None = None, params: Path = PARAMS,
                left_out: list[dict] = ()) -> Report:
    """The charge of every vector of the files; a group on the left-out list (params/ccs_left_out.toml rows) must
    be absent from its corner's files (the corner is the files' folder name), every other group present."""
    rep = Report("charge")
    if not files:
        rep.errors.append("no Liberty file to check")
        return rep
    if expected_cells is not None and len(files) != expected_cells:
        rep.errors.append(f"{len(files)} Liberty files found, {expected_cells} expected")
    seen: list[dict] = []
    by_folder: dict[Path, list[dict]] = {}
    for f in files:
        f = Path(f)
        by_folder.setdefault(f.parent, [])
        try:
            got = check_library(f, rep, liberty.left_out_at(list(left_out), f.parent.name))
            seen += got
            by_folder[f.parent] += got
        except (liberty.LibertyReadError, ValueError, KeyError) as e:
            rep.errors.append(f"{f}: {e}")
    if seen:
        lo = min(seen, key=lambda v: v["error"])
        hi = max(seen, key=lambda v: v["error"])
        rep.notes.append(f"charge error from {lo['error']:+.3%} ({lo['item']}) to {hi['error']:+.3%} ({hi['item']})")
    try:
        targets = thinning_targets(params)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        rep.errors.append(f"thinning targets: {e}")
        return rep
    thinning_report(rep, by_folder, targets)
    return rep
