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


def row_key(r: dict) -> tuple[str, str, str, str]:
    return r["corner"], r["cell"], r["arc"], r["edge"]


def judge_listed(rep: Report, item: str, errs: list[PointError], row: dict | None, others: list[str]) -> None:
    """One item for a calculator and group, judged against its own row of a left-out list: with no row the worst
    point must be within the bound; with a row it must still miss and its error must not have moved. others names
    the calculators listed for the group without a row for this one."""
    w = worst(errs)
    if row is None:
        why = f"; misses with no row of its own (listed under {', '.join(others)})" if others and w.ratio > 1 else ""
        rep.add(item, w.ratio <= 1, f"worst {w.text()}{why}")
        return
    moved = listed_moved(row, w)
    why = (["now within max(5 %, 2 ps): take it off the list"] if w.ratio <= 1 else []) + moved
    rep.add(item, not why, f"left out, listed; worst {w.text()}" + (f"; {'; '.join(why)}" if why else ""))


def judge(points: list[Point], spice: dict[str, dict], sta: dict[tuple[str, str], dict], left_out: list[dict],
          corners: list[str], calculators: tuple[str, ...] = CALCULATORS) -> Report:
    """One item per calculator and (corner, cell, arc, output edge): every point took the CCS branch, and the worst
    delay error is within max(5 %, 2 ps), or, for a calculator with its own row on the left-out list (measured on a
    library that still has the group), still misses and has not moved. A calculator that misses on a group listed
    under the other calculator alone fails. Only the rows of the corners run are judged. A point without its
    ngspice or OpenSTA result is an error."""
    rep = Report("ccs_sta")
    rows = {(*row_key(r), r["calculator"]): r for r in left_out if r["corner"] in corners}
    errors, rep.errors = collect(points, spice, sta, calculators)
    for (calc, key), errs in sorted(errors.items()):
        fell = [e.point.id for e in errs if not e.ccs]
        item = f"{calc}:{'/'.join(key)}"
        if fell:
            rep.add(item, False, f"{len(fell)} of {len(errs)} points fell back to the NLDM tables: {fell[0]}")
            continue
        others = [c for c in calculators if c != calc and (*key, c) in rows]
        judge_listed(rep, item, errs, rows.get((*key, calc)), others)

    # the figures per calculator and corner
    for calc in calculators:
        mine = [errs for (c, _), errs in errors.items() if c == calc]
        kept = sum(1 for errs in mine if worst(errs).ratio <= 1 and all(e.ccs for e in errs))
        rep.notes.append(f"{calc}: {kept} of {len(mine)} groups within {bound_text()} on CCS at every point")
    corner_notes(rep, errors, calculators)
    failed = sorted(k[1] for k, v in sta.items() if k[0] in calculators and v.get("load_failed"))
    if failed:
        rep.notes.append(f"ccs_ceff: at {len(failed)} point(s) the search for the far end's delay threshold failed "
                         f"and OpenSTA took the Elmore delay for the wire; the cell delay at the driver pin is set "
                         f"before that search and is judged (first {failed[0]})")
    unknown = sorted({k[:4] for k in rows} - {k for _, k in errors})
    rep.errors += [f"left-out group {'/'.join(k)} has no unseen point" for k in unknown]
    return rep


def corner_notes(rep: Report, errors: dict[tuple, list[PointError]], calculators, prefix: str = "") -> None:
    for calc in calculators:
        for corner in sorted({k[0] for c, k in errors if c == calc}):
            errs = [e for (c, k), es in errors.items() if c == calc and k[0] == corner for e in es]
            w = worst(errs)
            ws = max(errs, key=lambda e: abs(e.slew_frac))
            within = sum(1 for e in errs if e.ratio <= 1)
            rep.notes.append(f"{prefix}{calc} {corner}: {within} of {len(errs)} points within {bound_text()}, worst "
                             f"delay error {w.text()}; largest slew error {ws.slew_frac:+.2%} at {ws.point.id}")


# --------------------------------------------------------------------------------------------------
# The written library at every point
# --------------------------------------------------------------------------------------------------

WRITTEN = "written"


@dataclass
class Lumped:
    """The table's own value at a point's slew and total load against ngspice with that load on one capacitor."""
    point: Point
    table_s: float
    spice_s: float

    @property
    def misses(self) -> str:
        """'table' when the table misses ngspice at the lumped load, else 'reduction' (the pi net's reduction to an
        effective capacitance)."""
        return "table" if abs(self.table_s - self.spice_s) > bound(self.spice_s) else "reduction"

    def text(self) -> str:
        return (f"at the lumped total load {self.point.load_pF * 1e3:.4g} fF the table gives {self.table_s * 1e12:.2f} "
                f"ps and ngspice {self.spice_s * 1e12:.2f} ps ({(self.table_s - self.spice_s) * 1e12:+.2f} ps), so the "
                + ("table misses" if self.misses == "table" else "effective-capacitance reduction misses"))


def lumped_point(p: Point) -> Point:
    return dataclasses.replace(p, c2_pF=p.load_pF, c1_pF=0.0, lumped=True)


def lumped_figure(p: Point, tables: dict[tuple, tuple], spice: dict[str, dict]) -> Lumped:
    """The table value (the project's bilinear interpolation of cell_EDGE) at p's slew and total load, against the
    ngspice run of lumped_point(p); a missing table or run is an error."""
    from ..interp import bilinear

    if (p.cell, p.arc, p.edge) not in tables:
        raise KeyError(f"{p.id}: no cell_{p.edge} table")
    lp = lumped_point(p)
    if lp.id not in spice:
        raise KeyError(f"{lp.id}: no ngspice result at the lumped load")
    i1, i2, values = tables[(p.cell, p.arc, p.edge)]
    return Lumped(lp, bilinear(i1, i2, values, p.slew_ns, p.load_pF), float(spice[lp.id]["delay_s"]))


def judge_written(points: list[Point], spice: dict[str, dict], sta: dict[tuple[str, str], dict],
                  edge_rows: list[dict], lumped: dict[str, Lumped], corners: list[str],
                  calculators: tuple[str, ...] = CALCULATORS) -> Report:
    """The written library (NLDM where the output_current group is left out) at every point: one item per
    calculator and (corner, cell, arc, output edge), whose worst delay error must be within max(5 %, 2 ps), or,
    for a calculator with its own [[edge]] row (measured on a library that still has the edge), still miss with
    the error listed, and the lumped-load run at the row's point must give the finding listed with neither figure
    moved by more than MOVE_S (lumped: {point id: Lumped} of each row's point)."""
    rep = Report("ccs_sta")
    rows = {(*row_key(r), r["calculator"]): r for r in edge_rows if r["corner"] in corners}
    errors, rep.errors = collect(points, spice, sta, calculators)
    for (calc, key), errs in sorted(errors.items()):
        item = f"{WRITTEN}:{calc}:{'/'.join(key)}"
        row = rows.get((*key, calc))
        others = [c for c in calculators if c != calc and (*key, c) in rows]
        judge_listed(rep, item, errs, row, others)
        if row is None:
            continue
        got = lumped.get(row["point"])
        if got is None:
            rep.errors.append(f"{item}: no lumped-load figure at the listed point {row['point']}")
            continue
        moved = [f"{name} {value * 1e12:.3f} ps, listed {row[key]:.3f} ps"
                 for name, key, value in (("table", "lumped_table_ps", got.table_s),
                                          ("ngspice", "lumped_spice_ps", got.spice_s))
                 if abs(value - row[key] * 1e-12) > MOVE_S]
        if got.misses != row["misses"] or moved:
            rep.add(f"{item}:lumped", False, f"listed as a {row['misses']} miss; {got.text()}"
                    + (f"; moved: {'; '.join(moved)}" if moved else ""))
    corner_notes(rep, errors, calculators, f"{WRITTEN} ")
    unknown = sorted({k[:4] for k in rows} - {k for _, k in errors})
    rep.errors += [f"left-out edge {'/'.join(k)} has no unseen point" for k in unknown]
    return rep


def edges_present(path: Path, wanted: set[tuple[str, str, str]]) -> set[tuple[str, str, str]]:
    """The (cell, arc key, output edge) of wanted that have a cell_EDGE table in the library."""
    from .. import kit, liberty

    lib = liberty.read(path)
    out = set()
    for cname, pname, rel, sense, when, tg in liberty.timing_groups(lib):
        key = kit.Arc(rel, pname, sense, "", when or None, None, None).key
        for edge in ("rise", "fall"):
            if (cname, key, edge) in wanted and tg.get_groups(f"cell_{edge}"):
                out.add((cname, key, edge))
    return out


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
    """The left-out rows that a measurement asks for: one per calculator and group whose worst point misses. A
    draft to read and commit, never written by CI."""
    out = []
    for (calc, key), errs in sorted(errors.items()):
        w = worst(errs)
        if w.ratio > 1:
            out.append({"corner": key[0], "cell": key[1], "arc": key[2], "edge": key[3], "calculator": calc,
                        "error_pct": round(100 * w.error_frac, 3), "error_ps": round(w.error_s * 1e12, 3),
                        "point": w.point.id})
    return out


def draft_edge_rows(errors: dict[tuple, list[PointError]], lumped: dict[str, Lumped]) -> list[dict]:
    """The [[edge]] rows asked for by the written library's errors, with the lumped-load finding of each row's
    worst point (lumped by point id; a row without one is an error)."""
    out = []
    for r in draft_rows(errors):
        got = lumped.get(r["point"])
        if got is None:
            raise KeyError(f"{r['point']}: no lumped-load figure for the edge row")
        out.append(dict(r, lumped_table_ps=round(got.table_s * 1e12, 3), lumped_spice_ps=round(got.spice_s * 1e12, 3),
                        misses=got.misses))
    return out


def pi_text(p: Point) -> str:
    return (f"slew {p.slew_ns:g} ns, c2 {p.c2_pF * 1e3:.4g} fF, rpi {p.rpi_ohm:g} ohm, "
            f"c1 {p.c1_pF * 1e3:.4g} fF")


def draft_text(rows: list[dict], edge_rows: list[dict], points: dict[str, Point]) -> tuple[str, str]:
    """The [[group]] and [[edge]] rows for params/ccs_left_out.toml and their signoff/pending lines (points: the
    run's points by id, for the pi net of each row)."""
    toml, pending = [], []
    for table, kind in ((rows, "group"), (edge_rows, "edge")):
        for r in table:
            toml += ["", f"[[{kind}]]"] + [f'{k} = "{r[k]}"' for k in ("corner", "cell", "arc", "edge", "calculator")]
            toml += [f"error_pct = {r['error_pct']}", f"error_ps = {r['error_ps']}", f'point = "{r["point"]}"']
            where = f"{r['point'].rsplit('/', 1)[1]} ({pi_text(points[r['point']])})"
            if kind == "group":
                pending.append(f"{pending_key(row_key(r), r['calculator'])}   output_current group left out (NLDM "
                               f"kept): OpenSTA {r['calculator']} misses ngspice by {r['error_pct']:+.2f} % "
                               f"({r['error_ps']:+.2f} ps) at unseen point {where}, bound {bound_text()}")
                continue
            toml += [f"lumped_table_ps = {r['lumped_table_ps']}", f"lumped_spice_ps = {r['lumped_spice_ps']}",
                     f'misses = "{r["misses"]}"']
            cause = "the table misses" if r["misses"] == "table" else "the effective-capacitance reduction misses"
            e = r["edge"]
            pending.append(f"{pending_key(row_key(r), r['calculator'], EDGE_PREFIX)}   cell_{e}, {e}_transition and "
                           f"output_current_{e} left out: on the written library OpenSTA {r['calculator']} misses "
                           f"ngspice by {r['error_pct']:+.2f} % ({r['error_ps']:+.2f} ps) at unseen point {where}, "
                           f"bound {bound_text()}; at the lumped total load the table gives {r['lumped_table_ps']:.2f} "
                           f"ps against ngspice {r['lumped_spice_ps']:.2f} ps, so {cause}")
    return "\n".join(toml) + "\n", "\n".join(pending) + "\n"


EDGE_PREFIX = "overtime:arc_edge:"


def pending_key(key: tuple[str, str, str, str], calculator: str, prefix: str = PENDING_PREFIX) -> str:
    return prefix + "/".join((*key, calculator))


def pending_problems(left_out: list[dict], pending_text: str, edge_rows: list[dict] = ()) -> list[str]:
    """Every left-out row must stand on signoff/pending, a group as overtime:ccs:CORNER/CELL/ARC/EDGE/CALCULATOR
    and an edge as overtime:arc_edge:CORNER/CELL/ARC/EDGE/CALCULATOR, and every such row must be a listed one."""
    listed = {pending_key(row_key(r), r["calculator"]) for r in left_out}
    listed |= {pending_key(row_key(r), r["calculator"], EDGE_PREFIX) for r in edge_rows}
    rows = set()
    for line in pending_text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key = line.split()[0]
            if key.startswith((PENDING_PREFIX, EDGE_PREFIX)):
                rows.add(key)
    out = [f"{k} is left out but has no row on signoff/pending" for k in sorted(listed - rows)]
    out += [f"signoff/pending row {k} names no left-out row" for k in sorted(rows - listed)]
    return out


def published_problems(points: list[Point], sta_published: dict[tuple[str, str], dict], left_out: list[dict],
                       calculators: tuple[str, ...] = CALCULATORS) -> list[str]:
    """A left-out group's points must fall back to the NLDM tables on the published library (proof that its
    output_current group is not there)."""
    keys = {row_key(r) for r in left_out}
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

def written_corners(settings: dict, set_name: str, corners: list[str], known: list[str]) -> list[str]:
    """The corners run at which the written library is timed too, from the settings' written_corners entry of the
    set: a list of corner names, or "every". A set without an entry, or a corner the project does not have, is an
    error."""
    table = settings.get("written_corners")
    if not isinstance(table, dict) or set_name not in table:
        raise ValueError(f"params/unseen.toml: no written_corners entry for the set {set_name!r}")
    chosen = table[set_name]
    if chosen == "every":
        return list(corners)
    if not isinstance(chosen, list) or not chosen or not all(isinstance(c, str) for c in chosen):
        raise ValueError(f"params/unseen.toml: written_corners.{set_name} is neither \"every\" nor a list of corners")
    strays = [c for c in chosen if c not in known]
    if strays:
        raise ValueError(f"params/unseen.toml: written_corners.{set_name} names no corner {strays[0]!r}")
    return [c for c in corners if c in chosen]


def run(set_name: str, corners: list[str], build: Path, pending_path: Path, workers: int | None = None,
        points_path: Path | None = None, left_out_path: Path | None = None, draft: Path | None = None,
        review_path: Path | None = None) -> Report:
    """The gate on a build, at the corners given: every calculator on every group's CCS model, and at the set's
    written corners the written library at every point. With draft, the written library is timed at every corner
    given, and the rows that this measurement asks to leave out are written to draft (TOML) and draft.pending
    (signoff/pending lines), to read and commit by hand."""
    from .. import direct, liberty, sta, unseen
    from ..characterise import load_cells
    from ..corners import cell_set, load_params
    from ..spice import SpiceError

    rep = Report("ccs_sta")
    try:
        settings = unseen.load_settings()
        hdr, cells = load_cells(cell_set(set_name))
        known = [c["name"] for c in load_params()["corner"]]
        every = unseen.read_all(points_path or unseen.POINTS, review_path or unseen.REVIEW_POINTS)
        rep.errors += unseen.review_problems(every, known, cell_set("release"))
        points = unseen.select(every, cells, corners, settings)
        writ = list(corners) if draft is not None else written_corners(settings, set_name, corners, known)
        left_out = liberty.load_left_out(left_out_path or liberty.LEFT_OUT)
        edge_rows = liberty.load_edges_left_out(left_out_path or liberty.LEFT_OUT)
        pending_text = Path(pending_path).read_text()
    except (OSError, ValueError, KeyError) as e:
        rep.errors.append(str(e))
        return rep
    rep.errors += pending_problems(left_out, pending_text, edge_rows)
    groups_listed = {row_key(r) for r in left_out}
    rep.errors += [f"left-out edge {'/'.join(row_key(r))} under {r['calculator']} has no [[group]] row, so its "
                   f"written library would carry CCS" for r in edge_rows if row_key(r) not in groups_listed]
    left_out_run = liberty.rows_of_run(left_out, corners, cells)
    edges_run = liberty.rows_of_run(edge_rows, corners, cells)

    # the netlists and model include the libraries came from
    models = build.resolve() / "models" / "tt.spice"
    netlists = {(c, cell): build.resolve() / "netlists" / c / f"{cell}.sp" for c in corners for cell in cells}
    missing = [str(f) for f in [models, *netlists.values()] if not f.is_file()]
    libs = {c: build / "lib" / set_name / "merged" / f"{c}.lib" for c in corners}
    fulls = {c: build / "lib" / set_name / "merged_full" / f"{c}.lib" for c in corners}
    nldms = {c: build / "lib" / set_name / "merged_nldm" / f"{c}.lib" for c in corners}
    missing += [str(f) for f in libs.values() if not f.is_file()]
    missing += [str(fulls[c]) for c in corners if not fulls[c].is_file()]
    missing += [str(nldms[c]) for c in writ if not nldms[c].is_file()]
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
    written: dict[tuple[str, str], dict] = {}
    nldm: dict[tuple[str, str], dict] = {}
    problems = []
    work = build / "sta" / set_name
    for c in corners:
        pts = [p for p in points if p.corner == c]
        dropped = liberty.left_out_at(left_out_run, c)
        edges = liberty.left_out_at(edges_run, c)
        on_full = [p for p in pts if (p.cell, p.arc, p.edge) in dropped | edges]
        on_written = [p for p in pts if (p.cell, p.arc, p.edge) not in edges]
        try:
            # a listed edge must be gone from the written library, and OpenSTA must read that library as it is
            if edges:
                kept = edges_present(libs[c], set(edges))
                problems += [f"{c}/{'/'.join(k)}: left out but its cell_{k[2]} table is in {libs[c]}"
                             for k in sorted(kept)]
            published = sta.run_corner(on_written, cells, libs[c], work / "published")
            problems += published_problems(on_written, published, [r for r in left_out_run if r["corner"] == c])
            measured = sta.run_corner(on_full, cells, fulls[c], work / "full")
            full_ids = {p.id for p in on_full}
            results.update({k: v for k, v in published.items() if k[1] not in full_ids})
            results.update(measured)
            if c in writ:
                nldm_points = pts if draft is not None else [p for p in pts if (p.cell, p.arc, p.edge) in edges]
                got = sta.run_corner(nldm_points, cells, nldms[c], work / "nldm")
                got.update(sta.run_corner(pts, cells, nldms[c], work / "nldm_dmp", (sta.NLDM_CALCULATOR,)))
                problems += [f"{k[1]}: took CCS under {k[0]} on {nldms[c]}, which has no output_current group"
                             for k, v in got.items() if v["ccs"]]
                nldm.update(got)
                written.update(published)
                gone = {p.id for p in pts} - {p.id for p in on_written}
                written.update({k: v for k, v in got.items() if k[0] in CALCULATORS and k[1] in gone})
        except (sta.StaError, liberty.LibertyReadError) as e:
            rep.errors.append(f"{c}: {e}")
            continue
    judged = judge(points, spice, results, left_out_run, corners)
    errors, _ = collect(points, spice, results)

    # the written library at its corners, with the lumped-load run at each listed or drafted edge's worst point
    wpoints = [p for p in points if p.corner in writ]
    wjudged = Report("ccs_sta")
    lumped: dict[str, Lumped] = {}
    drafted_groups = draft_rows(errors) if draft is not None else []
    drafted_edges: list[dict] | None = None
    try:
        if draft is not None:
            drafted = {row_key(r) for r in drafted_groups}
            written = {k: (nldm[k] if group_key(p) in drafted else results[k])
                       for p in wpoints for k in ((c, p.id) for c in CALCULATORS)}
        werrors, _ = collect(wpoints, spice, written)
        wanted = {r["point"] for r in edges_run if r["corner"] in writ}
        if draft is not None:
            wanted |= {r["point"] for r in draft_rows(werrors)}
        by_id = {p.id: p for p in wpoints}
        strays = sorted(wanted - set(by_id))
        if strays:
            raise KeyError(f"listed edge point {strays[0]} is not a point of this run")
        if wanted:
            lp = [lumped_point(by_id[i]) for i in sorted(wanted)]
            lspice = direct.run_direct(lp, hdr, cells, load_params(), models, netlists, build, workers)
            for c in sorted({by_id[i].corner for i in wanted}):
                mine = [by_id[i] for i in sorted(wanted) if by_id[i].corner == c]
                tables = library_tables(fulls[c], {(p.cell, p.arc, p.edge) for p in mine})
                lumped.update({p.id: lumped_figure(p, tables, lspice) for p in mine})
        if draft is not None:
            drafted_edges = draft_edge_rows(werrors, lumped)
        wjudged = judge_written(wpoints, spice, written, edges_run, lumped, writ)
        wdmp, _ = collect(wpoints, spice, nldm, (sta.NLDM_CALCULATOR,))
        corner_notes(wjudged, wdmp, (sta.NLDM_CALCULATOR,), "not judged: ")

        # the same figures over the arc edges that the written libraries keep
        listed = {row_key(r) for r in edges_run}
        kept = [p for p in wpoints if group_key(p) not in listed]
        for calcs, results_of, prefix in ((CALCULATORS, written, f"{WRITTEN}, edges kept: "),
                                          ((sta.NLDM_CALCULATOR,), nldm, "not judged, edges kept: ")):
            corner_notes(wjudged, collect(kept, spice, results_of, calcs)[0], calcs, prefix)
    except (SpiceError, KeyError, liberty.LibertyReadError) as e:
        problems.append(f"the written library: {e}")
    judged.items += wjudged.items
    judged.notes += wjudged.notes
    problems += wjudged.errors
    unjudged = sorted({r["corner"] for r in edges_run} - set(writ))
    if unjudged:
        judged.notes.append(f"listed edges at {', '.join(unjudged)} not timed here (the written library is timed at "
                            f"{', '.join(writ) or 'no corner'} for the set {set_name})")
    for c in corners:
        groups = {(p.cell, p.arc, p.edge) for p in points if p.corner == c}
        edges = liberty.left_out_at(edges_run, c)
        judged.notes.append(f"{c}: the written libraries keep {len(groups - edges)} of {len(groups)} arc edges and "
                            f"{len(groups - edges - liberty.left_out_at(left_out_run, c))} output_current groups")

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
    if draft is not None and drafted_edges is None:
        judged.errors.append(f"no draft written to {draft}: the written library could not be judged")
    elif draft is not None:
        toml, pending = draft_text(drafted_groups, drafted_edges, {p.id: p for p in points})
        Path(draft).write_text(toml)
        Path(f"{draft}.pending").write_text(pending)
    return judged
