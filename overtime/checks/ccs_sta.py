"""The `ccs_sta` gate: OpenSTA's delay at the driver pin under the CCS calculators, on a pi net at points the tables
never saw, against direct ngspice runs of the same netlist (*overtime-ccs: method*, "CCS timing at unseen
points")."""
from __future__ import annotations

import dataclasses
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import Report
from ..refine import BOUND_FRAC, BOUND_S, bound
from ..unseen import Point

CALCULATORS = ("ccs_ceff", "prima")
MOVE_S = 0.1e-12                 # a listed group's error may move this much ...
MOVE_FRAC = 0.001                # ... or this share of the value listed
PENDING_PREFIX = "overtime:ccs:"


@dataclass
class PointError:
    point: Point
    calculator: str
    sta_s: float
    spice_s: float
    sta_slew_s: float
    spice_slew_s: float
    ccs: bool

    @property
    def error_s(self) -> float:
        return self.sta_s - self.spice_s

    @property
    def error_frac(self) -> float:
        return self.error_s / abs(self.spice_s) if self.spice_s else math.copysign(math.inf, self.error_s)

    @property
    def ratio(self) -> float:
        """The delay error over its bound, max(5 %, 2 ps) of the simulated delay."""
        return abs(self.error_s) / bound(self.spice_s)

    @property
    def slew_frac(self) -> float:
        return (self.sta_slew_s - self.spice_slew_s) / abs(self.spice_slew_s)

    def text(self) -> str:
        return (f"{self.error_frac:+.2%} ({self.error_s * 1e12:+.2f} ps: OpenSTA {self.sta_s * 1e12:.2f} ps, "
                f"ngspice {self.spice_s * 1e12:.2f} ps) at {self.point.id} (slew {self.point.slew_ns:g} ns, "
                f"c2 {self.point.c2_pF * 1e3:.4g} fF, rpi {self.point.rpi_ohm:g} ohm, c1 {self.point.c1_pF * 1e3:.4g} "
                f"fF); slew error {self.slew_frac:+.2%}")


def worst(errors: list[PointError]) -> PointError:
    """The point whose delay error is largest against its bound (the first of equal ones)."""
    if not errors:
        raise ValueError("no point to pick the worst from")
    best = errors[0]
    for e in errors[1:]:
        if e.ratio > best.ratio:
            best = e
    return best


def group_key(p: Point) -> tuple[str, str, str, str]:
    return p.corner, p.cell, p.arc, p.edge


def pending_key(key: tuple[str, str, str, str]) -> str:
    return PENDING_PREFIX + "/".join(key)


def listed_moved(row: dict, e: PointError) -> list[str]:
    """How a listed group's worst error differs from its row: more than MOVE_S in ps or MOVE_FRAC of the listed
    per cent."""
    out = []
    if abs(e.error_s - row["error_ps"] * 1e-12) > MOVE_S:
        out.append(f"error {e.error_s * 1e12:+.3f} ps, listed {row['error_ps']:+.3f} ps")
    if abs(100 * e.error_frac - row["error_pct"]) > MOVE_FRAC * abs(row["error_pct"]):
        out.append(f"error {100 * e.error_frac:+.3f} %, listed {row['error_pct']:+.3f} %")
    return out


def collect(points: list[Point], spice: dict[str, dict], sta: dict[tuple[str, str], dict],
            calculators: tuple[str, ...] = CALCULATORS) -> tuple[dict[tuple, list[PointError]], list[str]]:
    """The point errors per (calculator, group), and a line for each point without its ngspice or OpenSTA
    result."""
    missing = []
    errors: dict[tuple, list[PointError]] = {}
    for p in points:
        ref = spice.get(p.id)
        if ref is None:
            missing.append(f"{p.id}: no ngspice result")
            continue
        for calc in calculators:
            got = sta.get((calc, p.id))
            if got is None:
                missing.append(f"{p.id}: no OpenSTA result under {calc}")
                continue
            errors.setdefault((calc, group_key(p)), []).append(
                PointError(p, calc, float(got["delay_s"]), float(ref["delay_s"]), float(got["slew_s"]),
                           float(ref["slew_s"]), bool(got["ccs"])))
    return errors, missing


def judge(points: list[Point], spice: dict[str, dict], sta: dict[tuple[str, str], dict], left_out: list[dict],
          corners: list[str], calculators: tuple[str, ...] = CALCULATORS) -> Report:
    """One item per calculator and (corner, cell, arc, output edge): every point took the CCS branch and the worst
    delay error is within max(5 %, 2 ps); for a group on the left-out list (measured on a library that still has
    it), the listed calculator still misses and the error has not moved. Only the rows of the corners run are
    judged. A point without its ngspice or OpenSTA result is an error."""
    rep = Report("ccs_sta")
    rows = {(r["corner"], r["cell"], r["arc"], r["edge"]): r for r in left_out if r["corner"] in corners}
    errors, rep.errors = collect(points, spice, sta, calculators)
    for (calc, key), errs in sorted(errors.items()):
        w = worst(errs)
        fell = [e.point.id for e in errs if not e.ccs]
        item = f"{calc}:{'/'.join(key)}"
        row = rows.get(key)
        if fell:
            rep.add(item, False, f"{len(fell)} of {len(errs)} points fell back to the NLDM tables: {fell[0]}")
        elif row is None:
            rep.add(item, w.ratio <= 1, f"worst {w.text()}")
        elif row["calculator"] == calc:
            moved = listed_moved(row, w)
            why = (["now within max(5 %, 2 ps): take it off the list"] if w.ratio <= 1 else []) + moved
            rep.add(item, not why, f"left out, listed; worst {w.text()}" + (f"; {'; '.join(why)}" if why else ""))
        else:
            rep.notes.append(f"{item}: left out under {row['calculator']}; worst here {w.text()}")

    # the figures per calculator and corner
    for calc in calculators:
        mine = [errs for (c, _), errs in errors.items() if c == calc]
        kept = sum(1 for errs in mine if worst(errs).ratio <= 1 and all(e.ccs for e in errs))
        rep.notes.append(f"{calc}: {kept} of {len(mine)} groups within {bound_text()} on CCS at every point")
    for calc in calculators:
        for corner in sorted({k[0] for c, k in errors if c == calc}):
            errs = [e for (c, k), es in errors.items() if c == calc and k[0] == corner for e in es]
            w = worst(errs)
            ws = max(errs, key=lambda e: abs(e.slew_frac))
            rep.notes.append(f"{calc} {corner}: {len(errs)} points, worst delay error {w.text()}; largest slew "
                             f"error {ws.slew_frac:+.2%} at {ws.point.id}")
    unknown = sorted(set(rows) - {k for _, k in errors})
    rep.errors += [f"left-out group {'/'.join(k)} has no unseen point" for k in unknown]
    return rep


# --------------------------------------------------------------------------------------------------
# prima at the grid point nearest each group left out under it
# --------------------------------------------------------------------------------------------------

def nearest_index(axis, value: float) -> int:
    """The index of the axis value nearest value on a log scale (the lower one of two at equal distance)."""
    a = np.log(np.asarray(axis, dtype=float))
    return int(np.argmin(np.abs(a - math.log(value))))


FIRST_SLEW_NUDGE = 1e-6


def grid_point(p: Point, index_1, index_2) -> tuple[Point, int, int]:
    """The grid point nearest p, its load as one capacitor (c2) at the driver pin, and its indices."""
    i, j = nearest_index(index_1, p.slew_ns), nearest_index(index_2, p.load_pF)
    slew = float(index_1[i])
    if i == 0:
        # OpenSTA 3.1.0's bounds check takes the slew axis's own first value for a point outside it (0.05 ns on a
        # 0.05 to 0.5 ns axis falls back to the tables, 0.05000001 ns does not), so the first slew is raised by
        # one part per million. That moves the interpolation weight off the grid vector by as much.
        slew *= 1 + FIRST_SLEW_NUDGE
    return dataclasses.replace(p, slew_ns=slew, c2_pF=float(index_2[j]), rpi_ohm=0.0, c1_pF=0.0), i, j


def library_tables(path: Path, wanted: set[tuple[str, str, str]]) -> dict[tuple[str, str, str], tuple]:
    """index_1, index_2 (library units) and the values in seconds of the cell_rise/cell_fall table of every
    (cell, arc key, output edge) wanted; a table missing, given twice or not of its axes' shape is an error."""
    from .. import kit, liberty

    lib = liberty.read(path)
    time_s = liberty.units(lib)["time_s"]
    out: dict[tuple, tuple] = {}
    for cname, pname, rel, sense, when, tg in liberty.timing_groups(lib):
        key = kit.Arc(rel, pname, sense, "", when or None, None, None).key
        for edge in ("rise", "fall"):
            if (cname, key, edge) not in wanted:
                continue
            if (cname, key, edge) in out:
                raise liberty.LibertyReadError(f"{path}: {cname} {key} cell_{edge} given twice")
            tables = tg.get_groups(f"cell_{edge}")
            if len(tables) != 1:
                raise liberty.LibertyReadError(f"{path}: {cname} {key}: {len(tables)} cell_{edge} tables")
            i1 = liberty.floats(tables[0].get("index_1"))
            i2 = liberty.floats(tables[0].get("index_2"))
            values = liberty.floats(tables[0].get("values"))
            if values.size != i1.size * i2.size or not i1.size or not i2.size:
                raise liberty.LibertyReadError(f"{path}: {cname} {key} cell_{edge}: {values.size} values for "
                                               f"{i1.size} x {i2.size} indices")
            out[(cname, key, edge)] = (i1, i2, values.reshape(i1.size, i2.size) * time_s)
    missing = sorted(wanted - set(out))
    if missing:
        raise liberty.LibertyReadError(f"{path}: no cell_{missing[0][2]} table for {missing[0][0]} {missing[0][1]}")
    return out


def grid_targets(rows: list[dict], errors: dict[tuple, list[PointError]],
                 tables: dict[tuple, tuple]) -> dict[tuple, tuple[Point, int, int]]:
    """The grid point (and its indices) of every row left out under prima that has points and a table."""
    out = {}
    for r in rows:
        key = (r["corner"], r["cell"], r["arc"], r["edge"])
        if r["calculator"] == "prima" and errors.get(("prima", key)) and key[1:] in tables:
            out[key] = grid_point(worst(errors[("prima", key)]).point, *tables[key[1:]][:2])
    return out


def grid_evidence(rows: list[dict], errors: dict[tuple, list[PointError]], tables: dict[tuple, tuple],
                  sta_grid: dict[tuple[str, str], dict]) -> tuple[list[str], list[str]]:
    """For each row left out under prima: prima's delay at the grid point nearest the group's worst point minus
    the table's own cell_rise/cell_fall there. Returns notes and errors; a fallback to the tables or a missing
    figure is an error, and the size of the difference is judged nowhere."""
    notes, problems = [], []
    targets = grid_targets(rows, errors, tables)
    for r in rows:
        if r["calculator"] != "prima":
            continue
        key = (r["corner"], r["cell"], r["arc"], r["edge"])
        name = "/".join(key)
        if key not in targets:
            why = "no unseen point" if not errors.get(("prima", key)) else "no table"
            problems.append(f"{name}: no grid-point figure ({why})")
            continue
        g, i, j = targets[key]
        values = tables[key[1:]][2]
        got = sta_grid.get(("prima", g.id))
        if got is None:
            problems.append(f"{name}: no OpenSTA result under prima at the grid point")
            continue
        if not got["ccs"]:
            problems.append(f"{name}: prima fell back to the NLDM tables at the grid point (slew {g.slew_ns:g} ns, "
                            f"load {g.c2_pF * 1e3:.6g} fF)")
            continue
        own = float(values[i, j])
        diff = float(got["delay_s"]) - own
        notes.append(f"prima at the grid point of {name}: slew {g.slew_ns:g} ns, load {g.c2_pF * 1e3:.6g} fF on one "
                     f"capacitor (nearest {g.id}): prima {got['delay_s'] * 1e12:.2f} ps, cell_{key[3]} "
                     f"{own * 1e12:.2f} ps, prima minus table {diff * 1e12:+.2f} ps ({diff / abs(own):+.2%})")
    return notes, problems


def draft_rows(errors: dict[tuple, list[PointError]]) -> list[dict]:
    """The left-out rows that a measurement asks for: every group that misses under a calculator, listed under the
    calculator whose worst point is furthest past its bound. A draft to read and commit, never written by CI."""
    worst_by_group: dict[tuple, PointError] = {}
    for (calc, key), errs in sorted(errors.items()):
        w = worst(errs)
        if w.ratio > 1 and (key not in worst_by_group or w.ratio > worst_by_group[key].ratio):
            worst_by_group[key] = w
    return [{"corner": k[0], "cell": k[1], "arc": k[2], "edge": k[3], "calculator": w.calculator,
             "error_pct": round(100 * w.error_frac, 3), "error_ps": round(w.error_s * 1e12, 3), "point": w.point.id}
            for k, w in sorted(worst_by_group.items())]


def draft_text(rows: list[dict], errors: dict[tuple, list[PointError]]) -> tuple[str, str]:
    """The [[group]] rows for params/ccs_left_out.toml and their signoff/pending lines."""
    toml, pending = [], []
    for r in rows:
        toml += ["", "[[group]]"] + [f'{k} = "{r[k]}"' for k in ("corner", "cell", "arc", "edge", "calculator")]
        toml += [f"error_pct = {r['error_pct']}", f"error_ps = {r['error_ps']}", f'point = "{r["point"]}"']
        key = (r["corner"], r["cell"], r["arc"], r["edge"])
        others = [f"{c} worst {100 * worst(errs).error_frac:+.2f} %" for (c, k), errs in sorted(errors.items())
                  if k == key and c != r["calculator"]]
        pending.append(f"{pending_key(key)}   output_current group left out (NLDM kept): OpenSTA "
                       f"{r['calculator']} misses ngspice by {r['error_pct']:+.2f} % ({r['error_ps']:+.2f} ps) at "
                       f"unseen point {r['point'].rsplit('/', 1)[1]}, bound {bound_text()}; " + "; ".join(others))
    return "\n".join(toml) + "\n", "\n".join(pending) + "\n"


def pending_problems(left_out: list[dict], pending_text: str) -> list[str]:
    """Every left-out group must stand on signoff/pending as overtime:ccs:CORNER/CELL/ARC/EDGE, and every such row
    must be a listed group."""
    listed = {pending_key((r["corner"], r["cell"], r["arc"], r["edge"])) for r in left_out}
    rows = set()
    for line in pending_text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key = line.split()[0]
            if key.startswith(PENDING_PREFIX):
                rows.add(key)
    out = [f"{k} is left out but has no row on signoff/pending" for k in sorted(listed - rows)]
    out += [f"signoff/pending row {k} names no left-out group" for k in sorted(rows - listed)]
    return out


def published_problems(points: list[Point], sta_published: dict[tuple[str, str], dict], left_out: list[dict],
                       calculators: tuple[str, ...] = CALCULATORS) -> list[str]:
    """A left-out group's points must fall back to the NLDM tables on the published library (proof that its
    output_current group is not there)."""
    keys = {(r["corner"], r["cell"], r["arc"], r["edge"]) for r in left_out}
    out = []
    for p in points:
        if group_key(p) not in keys:
            continue
        for calc in calculators:
            got = sta_published.get((calc, p.id))
            if got is None:
                out.append(f"{p.id}: no OpenSTA result on the published library under {calc}")
            elif got["ccs"]:
                out.append(f"{p.id}: took CCS under {calc} on the published library, whose group is left out")
    return out


def bound_text() -> str:
    return f"max({BOUND_FRAC:.0%}, {BOUND_S * 1e12:g} ps)"


# --------------------------------------------------------------------------------------------------
# The whole gate on a build
# --------------------------------------------------------------------------------------------------

def run(set_name: str, corners: list[str], build: Path, pending_path: Path, workers: int | None = None,
        points_path: Path | None = None, left_out_path: Path | None = None, draft: Path | None = None,
        review_path: Path | None = None) -> Report:
    """The gate on a build, at the corners given. With draft, the rows that this measurement asks to leave out are
    written to draft (TOML) and draft.pending (signoff/pending lines), to read and commit by hand."""
    from .. import direct, liberty, sta, unseen
    from ..characterise import load_cells
    from ..corners import cell_set, load_params
    from ..spice import SpiceError

    rep = Report("ccs_sta")
    try:
        settings = unseen.load_settings()
        hdr, cells = load_cells(cell_set(set_name))
        every = unseen.read_all(points_path or unseen.POINTS, review_path or unseen.REVIEW_POINTS)
        rep.errors += unseen.review_problems(every, [c["name"] for c in load_params()["corner"]],
                                             cell_set("release"))
        points = unseen.select(every, cells, corners, settings)
        left_out = liberty.load_left_out(left_out_path or liberty.LEFT_OUT)
        pending_text = Path(pending_path).read_text()
    except (OSError, ValueError, KeyError) as e:
        rep.errors.append(str(e))
        return rep
    rep.errors += pending_problems(left_out, pending_text)
    left_out_run = liberty.rows_of_run(left_out, corners, cells)

    # the netlists and model include the libraries came from
    models = build.resolve() / "models" / "tt.spice"
    netlists = {(c, cell): build.resolve() / "netlists" / c / f"{cell}.sp" for c in corners for cell in cells}
    missing = [str(f) for f in [models, *netlists.values()] if not f.is_file()]
    libs = {c: build / "lib" / set_name / "merged" / f"{c}.lib" for c in corners}
    fulls = {c: build / "lib" / set_name / "merged_full" / f"{c}.lib" for c in corners}
    missing += [str(f) for f in libs.values() if not f.is_file()]
    missing += [str(fulls[r["corner"]]) for r in left_out_run if not fulls[r["corner"]].is_file()]
    if missing:
        rep.errors.append(f"{len(missing)} file(s) missing, first {missing[0]}: run `overtime characterise`")
        return rep

    t0 = time.monotonic()
    try:
        spice = direct.run_direct(points, hdr, cells, load_params(), models, netlists, build, workers)
    except SpiceError as e:
        rep.errors.append(f"direct ngspice runs: {e}")
        return rep
    t1 = time.monotonic()
    results: dict[tuple[str, str], dict] = {}
    problems = []
    work = build / "sta" / set_name
    for c in corners:
        pts = [p for p in points if p.corner == c]
        dropped = liberty.left_out_at(left_out_run, c)
        try:
            published = sta.run_corner(pts, cells, libs[c], work / "published")
            if dropped:
                measured = sta.run_corner([p for p in pts if (p.cell, p.arc, p.edge) in dropped], cells, fulls[c],
                                          work / "full")
                problems += published_problems(pts, published, [r for r in left_out_run if r["corner"] == c])
                published.update(measured)
        except sta.StaError as e:
            rep.errors.append(f"{c}: {e}")
            continue
        results.update(published)
    judged = judge(points, spice, results, left_out_run, corners)
    errors, _ = collect(points, spice, results)

    # prima at the grid point nearest the worst point of each group left out under it, on merged_full
    for c in corners:
        rows = [r for r in left_out_run if r["corner"] == c and r["calculator"] == "prima"]
        if not rows:
            continue
        try:
            tables = library_tables(fulls[c], {(r["cell"], r["arc"], r["edge"]) for r in rows})
            grid = [g for g, _, _ in grid_targets(rows, errors, tables).values()]
            sta_grid = sta.run_corner(grid, cells, fulls[c], work / "grid", ("prima",), lumped=True)
        except (sta.StaError, liberty.LibertyReadError) as e:
            problems.append(f"{c}: prima at the grid points: {e}")
            continue
        notes, missed = grid_evidence(rows, errors, tables, sta_grid)
        judged.notes += notes
        problems += missed

    judged.errors = rep.errors + problems + judged.errors
    judged.notes.append(f"cost: {len(points)} points, direct ngspice runs {t1 - t0:.1f} s and OpenSTA "
                        f"{time.monotonic() - t1:.1f} s wall time (ngspice runs from the cache count as none)")
    if draft is not None:
        toml, pending = draft_text(draft_rows(errors), errors)
        Path(draft).write_text(toml)
        Path(f"{draft}.pending").write_text(pending)
    return judged
