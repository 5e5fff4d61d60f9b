"""The `ccs_sta` gate (architecture section 7, design review R2): OpenSTA's delay at the driver pin under the CCS
calculators, on a pi net at points the tables never saw, against direct ngspice runs of the same netlist."""
from __future__ import annotations

import math
import time
from dataclasses import dataclass
from pathlib import Path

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
          calculators: tuple[str, ...] = CALCULATORS) -> Report:
    """One item per calculator and (corner, cell, arc, output edge): every point took the CCS branch and the worst
    delay error is within max(5 %, 2 ps); for a group on the left-out list (measured on a library that still has
    it), the listed calculator still misses and the error has not moved. A point without its ngspice or OpenSTA
    result is an error."""
    rep = Report("ccs_sta")
    rows = {(r["corner"], r["cell"], r["arc"], r["edge"]): r for r in left_out}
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
        for corner in sorted({k[0] for c, k in errors if c == calc}):
            errs = [e for (c, k), es in errors.items() if c == calc and k[0] == corner for e in es]
            w = worst(errs)
            ws = max(errs, key=lambda e: abs(e.slew_frac))
            rep.notes.append(f"{calc} {corner}: {len(errs)} points, worst delay error {w.text()}; largest slew "
                             f"error {ws.slew_frac:+.2%} at {ws.point.id}")
    unknown = sorted(set(rows) - {k for _, k in errors})
    rep.errors += [f"left-out group {'/'.join(k)} has no unseen point" for k in unknown]
    return rep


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
        points_path: Path | None = None, left_out_path: Path | None = None, draft: Path | None = None) -> Report:
    """The gate on a build. With draft, the rows that this measurement asks to leave out are written to draft
    (TOML) and draft.pending (signoff/pending lines), to read and commit by hand."""
    from .. import direct, liberty, sta, unseen
    from ..characterise import load_cells
    from ..corners import cell_set, load_params
    from ..spice import SpiceError

    rep = Report("ccs_sta")
    try:
        settings = unseen.load_settings()
        hdr, cells = load_cells(cell_set(set_name))
        points = unseen.select(unseen.read_points(points_path or unseen.POINTS), cells, corners, settings)
        left_out = liberty.load_left_out(left_out_path or liberty.LEFT_OUT)
        pending_text = Path(pending_path).read_text()
    except (OSError, ValueError, KeyError) as e:
        rep.errors.append(str(e))
        return rep
    rep.errors += pending_problems(left_out, pending_text)

    # the netlists and model include the libraries came from
    models = build.resolve() / "models" / "tt.spice"
    netlists = {(c, cell): build.resolve() / "netlists" / c / f"{cell}.sp" for c in corners for cell in cells}
    missing = [str(f) for f in [models, *netlists.values()] if not f.is_file()]
    libs = {c: build / "lib" / set_name / "merged" / f"{c}.lib" for c in corners}
    missing += [str(f) for f in libs.values() if not f.is_file()]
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
    for c in corners:
        pts = [p for p in points if p.corner == c]
        dropped = liberty.left_out_at(left_out, c)
        work = build / "sta" / set_name
        try:
            published = sta.run_corner(pts, cells, libs[c], work / "published")
            if dropped:
                full = build / "lib" / set_name / "merged_full" / f"{c}.lib"
                measured = sta.run_corner([p for p in pts if (p.cell, p.arc, p.edge) in dropped], cells, full,
                                          work / "full")
                problems += published_problems(pts, published, [r for r in left_out if r["corner"] == c])
                published.update(measured)
        except sta.StaError as e:
            rep.errors.append(f"{c}: {e}")
            continue
        results.update(published)
    judged = judge(points, spice, results, left_out)
    judged.errors = rep.errors + problems + judged.errors
    judged.notes.append(f"cost: {len(points)} points, direct ngspice runs {t1 - t0:.1f} s and OpenSTA "
                        f"{time.monotonic() - t1:.1f} s wall time (ngspice runs from the cache count as none)")
    if draft is not None:
        errors, _ = collect(points, spice, results)
        toml, pending = draft_text(draft_rows(errors), errors)
        Path(draft).write_text(toml)
        Path(f"{draft}.pending").write_text(pending)
    return judged
