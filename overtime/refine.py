"""Grid refinement: where bilinear interpolation of a table between its grid points misses the
delay and slew bound, the interval is split at its midpoint.

For each table (cell, arc, output edge) at each corner asked for, the points between the grid points are simulated
with the same deck as the table, in the side states its screen keeps on the kit's grid, taking the largest delay and
the largest transition of those states per point apart, as the table takes them:
  * the midpoint of every slew interval at every grid load, and of every load interval at every grid slew;
  * the centre of every grid cell (the midpoint in both axes).
Each is compared with bilinear interpolation of the table's delay (cell_rise / cell_fall) and transition. An error
beyond half the bound (the bound: 5 % or 2 ps, whichever is larger, of the simulated value) splits the interval:
a slew midpoint splits its slew interval, a load midpoint its load interval, a centre both intervals unless one of
them is split already. A split adds the midpoint, which is a point already simulated. At most MAX_ROUNDS rounds
and MAX_POINTS points per axis (an axis that would pass it is not split; the other still is); a table still missing
after that is a miss, listed in the axes file and printed.
Only interval midpoints are ever added, and the unseen points of the checks are never used.

The result is params/axes.toml (generated; its header names the command, commit and date); every build
characterises on it (overtime.characterise.load_cells). It is written only when the unseen points of the `ccs_sta`
gate still serve the refined axes, so that a refinement never leaves a drawn point on the grid."""
from __future__ import annotations

import dataclasses
import datetime as dt
import itertools
import tomllib
from pathlib import Path

import numpy as np

from . import characterise as ch
from . import interp, kit, provenance
from .corners import load_params
from .netlist import write_models
from .spice import SpiceError

BOUND_FRAC = 0.05            # the delay and slew bound: 5 % ...
BOUND_S = 2e-12              # ... or 2 ps, whichever is larger
SPLIT_FRACTION = 0.5         # an interval is split when a point between misses half the bound
MAX_ROUNDS = 3
MAX_POINTS = 14
DIGITS = 6                   # significant digits of an added axis value (the kit writes 6)


def bound(sim: float) -> float:
    return max(BOUND_FRAC * abs(sim), BOUND_S)


def midpoint(a: float, b: float) -> float:
    return float(f"{0.5 * (a + b):.{DIGITS}g}")


def between_points(i1: list[float], i2: list[float]) -> list[tuple[float, float, tuple]]:
    """(slew, load, what) of every point between the grid points: ("slew", k) the midpoint of slew interval k at a
    grid load, ("load", k) of load interval k at a grid slew, ("both", k1, k2) the centre of grid cell (k1, k2)."""
    m1 = [midpoint(a, b) for a, b in zip(i1, i1[1:])]
    m2 = [midpoint(a, b) for a, b in zip(i2, i2[1:])]
    pts = [(m, x, ("slew", k)) for k, m in enumerate(m1) for x in i2]
    pts += [(x, m, ("load", k)) for k, m in enumerate(m2) for x in i1]
    pts += [(a, b, ("both", k1, k2)) for k1, a in enumerate(m1) for k2, b in enumerate(m2)]
    return pts


def misses(i1: list[float], i2: list[float], grid_values: np.ndarray, sims: list[tuple[float, float, tuple, float]],
           fraction: float = SPLIT_FRACTION) -> list[tuple[float, float, tuple, float, float]]:
    """The between points whose simulated value misses fraction x the bound against bilinear interpolation of
    grid_values (shape len(i1) x len(i2)): (slew, load, what, simulated, interpolated)."""
    out = []
    for x1, x2, what, sim in sims:
        ip = interp.bilinear(i1, i2, grid_values, x1, x2)
        if abs(ip - sim) > fraction * bound(sim):
            out.append((x1, x2, what, sim, ip))
    return out


def splits(missed: list[tuple], n1: int, n2: int) -> tuple[set[int], set[int]]:
    """Intervals to split from the missed points (see the module's text)."""
    s1, s2 = set(), set()
    for m in missed:
        what = m[2]
        if what[0] == "slew":
            s1.add(what[1])
        elif what[0] == "load":
            s2.add(what[1])
    for m in missed:
        what = m[2]
        if what[0] == "both" and what[1] not in s1 and what[2] not in s2:
            s1.add(what[1])
            s2.add(what[2])
    if any(k < 0 or k >= n1 - 1 for k in s1) or any(k < 0 or k >= n2 - 1 for k in s2):
        raise ValueError("an interval to split is outside the axis")
    return s1, s2


def split_axis(axis: list[float], intervals: set[int]) -> list[float]:
    out = []
    for k, a in enumerate(axis):
        out.append(a)
        if k in intervals:
            out.append(midpoint(a, axis[k + 1]))
    return out


def next_axes(i1: list[float], i2: list[float], s1: set[int], s2: set[int]) -> tuple[list[float], list[float]]:
    """Both axes with their chosen intervals split; an axis that would pass MAX_POINTS is not split (the other
    still is)."""
    n1, n2 = split_axis(i1, s1), split_axis(i2, s2)
    return (n1 if len(n1) <= MAX_POINTS else list(i1)), (n2 if len(n2) <= MAX_POINTS else list(i2))


@dataclasses.dataclass
class TableState:
    cell: str
    arc: kit.Arc
    edge: str
    i1: list[float]
    i2: list[float]
    # (slew, load) -> {corner: (delay_s, trans_s)}: the grid's and every between point simulated so far
    values: dict = dataclasses.field(default_factory=dict)
    done: bool = False
    missed: list = dataclasses.field(default_factory=list)

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.cell, self.arc.key, self.edge)


def judge(ts: TableState, corners: list[str]) -> list[tuple]:
    """The between points of a table's current grid that miss half the bound, delay and transition, at every corner
    (each as misses() gives it, with the corner and the quantity appended). Every point must have been simulated."""
    out = []
    for cn in corners:
        for q, name in ((0, "delay"), (1, "transition")):
            grid = np.array([[ts.values[(a, b)][cn][q] for b in ts.i2] for a in ts.i1])
            sims = [(a, b, what, ts.values[(a, b)][cn][q]) for a, b, what in between_points(ts.i1, ts.i2)]
            out += [(*m, cn, name) for m in misses(ts.i1, ts.i2, grid, sims)]
    return out


def start_tables(cells: list[kit.Cell]) -> dict[tuple, TableState]:
    """A table per arc and output edge of the cells, on that edge's own axes, with nothing simulated yet."""
    tables: dict[tuple, TableState] = {}
    for cell in cells:
        for arc in cell.arcs:
            for edge in ("rise", "fall"):
                g = getattr(arc, edge)
                ts = TableState(cell.name, arc, edge, [float(x) for x in g.index_1], [float(x) for x in g.index_2])
                tables[ts.key] = ts
    return tables


def _simulate(points: dict[tuple, list[tuple[float, float]]], tables: dict[tuple, TableState], corner: str,
              hdr: kit.Header, cells: dict[str, kit.Cell], params: dict, models: Path, netlists: dict[str, Path],
              build: Path, workers: int | None,
              states: dict[tuple, list[dict[str, int]]]) -> dict[tuple, dict[tuple[float, float], tuple[float, float]]]:
    """Simulate the given (slew, load) points of each table in the side states the screen kept for it (states:
    {(cell, arc key, output edge): states}); per point the largest delay and, apart from it, the largest
    transition of those states, as the table takes them."""
    tasks, owners = [], []
    for key, pts in points.items():
        if not pts:
            continue
        ts = tables[key]
        u1 = sorted({p[0] for p in pts})
        u2 = sorted({p[1] for p in pts})
        grid = kit.Table(np.array(u1), np.array(u2))
        arc = dataclasses.replace(ts.arc, **{ts.edge: grid})
        only = [(u1.index(p[0]), u2.index(p[1])) for p in pts]
        for st in states[key]:
            tasks.append(ch.TableTask(corner, ts.cell, arc, ts.edge, st, only=only))
            owners.append(key)
    results = ch.run_tables(tasks, hdr, cells, params, models, netlists, build, workers) if tasks else []
    out: dict[tuple, dict] = {}
    for key, t, r in zip(owners, tasks, results):
        g = getattr(t.arc, t.out_edge)
        for p in r["points"]:
            xy = (float(g.index_1[p["at"][0]]), float(g.index_2[p["at"][1]]))
            d, tr = float(p["delay_s"]), float(p["trans_s"]) / hdr.slew_derate
            if not (np.isfinite(d) and np.isfinite(tr)):
                raise SpiceError(f"{t.name}: a non-finite delay or transition at {xy}")
            cur = out.setdefault(key, {}).get(xy)
            out[key][xy] = (d, tr) if cur is None else (max(cur[0], d), max(cur[1], tr))
    return out


def _start(corners: list[str], cell_names: list[str], build: Path, nets: dict[str, dict[str, Path]],
           workers: int | None, hdr: kit.Header, cells: dict[str, kit.Cell]) -> tuple[dict, Path, dict, dict]:
    """The tables of the cells on the cells' axes, their kept side states per corner (the characteriser's screen
    on those axes) and their grid values at every corner; with the parameters and models."""
    params = load_params()
    models = write_models(build, cells)
    ch.check_netlists(nets, corners, cell_names)
    tables = start_tables([cells[name] for name in cell_names])
    groups = {(cn, *key): (ts.arc, kit.side_states(cells[ts.cell], ts.arc)) for cn in corners
              for key, ts in tables.items()}
    kept, _ = ch.screen(groups, hdr, cells, params, models,
                        {(cn, cell): Path(nets[cn][cell]).resolve() for cn in corners for cell in cell_names},
                        build, workers)
    states = {cn: {key[1:]: st for key, st in kept.items() if key[0] == cn} for cn in corners}

    # the grid values: the tables as built (from the cache when the corner was characterised on these axes)
    for cn in corners:
        grid_pts = {k: [(a, b) for a in ts.i1 for b in ts.i2] for k, ts in tables.items()}
        got = _simulate(grid_pts, tables, cn, hdr, cells, params, models, nets[cn], build, workers, states[cn])
        for k, vals in got.items():
            for xy, v in vals.items():
                tables[k].values.setdefault(xy, {})[cn] = v
    return params, models, tables, states


def refine(corners: list[str], cell_names: list[str], build: Path, nets: dict[str, dict[str, Path]],
           workers: int | None = None, log=print) -> tuple[dict[tuple, TableState], list[str]]:
    """Refine every table of the cells over the corners (a split at any corner splits the shared axes), on the
    netlists {corner: {cell: path}} that the caller wrote. Starts from the kit's axes. Returns the tables and the
    text of the rounds."""
    hdr, cells = kit.load_cells(cell_names)
    params, models, tables, states = _start(corners, cell_names, build, nets, workers, hdr, cells)
    text = []
    for rnd in range(1, MAX_ROUNDS + 1):
        open_tables = [ts for ts in tables.values() if not ts.done]
        if not open_tables:
            break
        want = {}
        for ts in open_tables:
            pts = [(a, b) for a, b, _ in between_points(ts.i1, ts.i2)]
            want[ts.key] = [p for p in dict.fromkeys(pts) if set(corners) - set(ts.values.get(p, {}))]
        for cn in corners:
            need = {k: [p for p in v if cn not in tables[k].values.get(p, {})] for k, v in want.items()}
            got = _simulate(need, tables, cn, hdr, cells, params, models, nets[cn], build, workers, states[cn])
            for k, vals in got.items():
                for xy, v in vals.items():
                    tables[k].values.setdefault(xy, {})[cn] = v
        n_split = 0
        for ts in open_tables:
            missed_all = judge(ts, corners)
            s1, s2 = splits(missed_all, len(ts.i1), len(ts.i2))
            if not s1 and not s2:
                ts.done, ts.missed = True, []
                continue
            n1, n2 = next_axes(ts.i1, ts.i2, s1, s2)
            if n1 == ts.i1 and n2 == ts.i2:
                ts.done, ts.missed = True, missed_all
                continue
            ts.i1, ts.i2, ts.missed = n1, n2, missed_all
            n_split += 1
        line = (f"round {rnd}: {len(open_tables)} tables judged, {n_split} refined, "
                f"{sum(1 for t in tables.values() if t.done and not t.missed)} settled")
        text.append(line)
        log(f"[refine] {line}")
    # a table still open after the last round: judge its final grid once more (its points are all simulated)
    for ts in tables.values():
        if ts.done:
            continue
        pts = [(a, b) for a, b, _ in between_points(ts.i1, ts.i2)]
        for cn in corners:
            need = {ts.key: [p for p in dict.fromkeys(pts) if cn not in ts.values.get(p, {})]}
            got = _simulate(need, tables, cn, hdr, cells, params, models, nets[cn], build, workers, states[cn])
            for xy, v in got.get(ts.key, {}).items():
                ts.values.setdefault(xy, {})[cn] = v
        ts.done, ts.missed = True, judge(ts, corners)
    return tables, text


def check_axes(corners: list[str], cell_names: list[str], build: Path, nets: dict[str, dict[str, Path]],
               workers: int | None = None, axes: Path = ch.AXES) -> tuple[dict[tuple, TableState], dict[str, int]]:
    """Refinement's between-point check of the axes in `axes` as they stand (the kit's where the file has none),
    in the states that the characteriser's screen keeps on them: every table of the cells is judged once at every
    corner, and nothing is split or written. Returns the tables, each with its points past half the bound
    (judge()), and the state points simulated per corner, grid and between points."""
    hdr, cells = ch.load_cells(cell_names, axes)
    params, models, tables, states = _start(corners, cell_names, build, nets, workers, hdr, cells)
    ran = {}
    for cn in corners:
        want = {k: list(dict.fromkeys((a, b) for a, b, _ in between_points(ts.i1, ts.i2)))
                for k, ts in tables.items()}
        ran[cn] = sum((len(ts.i1) * len(ts.i2) + len(want[k])) * len(states[cn][k]) for k, ts in tables.items())
        got = _simulate(want, tables, cn, hdr, cells, params, models, nets[cn], build, workers, states[cn])
        for k, vals in got.items():
            for xy, v in vals.items():
                tables[k].values.setdefault(xy, {})[cn] = v
    for ts in tables.values():
        ts.done, ts.missed = True, judge(ts, corners)
    return tables, ran


def check_text(tables: dict[tuple, TableState], corners: list[str], command: str, axes: Path,
               ran: dict[str, int]) -> tuple[str, bool]:
    """The check's printout: what it ran, then every point past half the bound by table, marked where it is past
    the bound itself; and whether every point is within the bound."""
    axes = Path(axes)
    first = axes.read_text().splitlines()[0] if axes.is_file() else "no file: the kit's axes"
    lines = [f"{command}: between-point check of {axes} ({first}) at {', '.join(corners)}, "
             f"{len(tables)} tables, nothing written",
             "state points simulated (grid and between points, kept states): "
             + ", ".join(f"{cn} {n}" for cn, n in ran.items()),
             f"bound: max({100 * BOUND_FRAC:g} %, {BOUND_S * 1e12:g} ps) of the simulated value; refinement splits "
             f"at {SPLIT_FRACTION:g} of it"]
    past = 0
    for ts in sorted(tables.values(), key=lambda t: t.key):
        if not ts.missed:
            continue
        over = [m for m in ts.missed if abs(m[3] - m[4]) > bound(m[3])]
        past += bool(over)
        lines.append(f"{ts.cell} {ts.arc.key} {ts.edge}: {len(ts.missed)} points past half the bound, "
                     f"{len(over)} past the bound")
        for m in sorted(ts.missed, key=lambda m: (m[5], m[6], m[0], m[1])):
            x1, x2, what, sim, ip, cn, quantity = m
            lines.append(f"  {cn} {quantity} slew {x1:g} load {x2:g} ({what[0]}): simulated {sim * 1e12:.2f} ps, "
                         f"interpolated {ip * 1e12:.2f} ps, off {abs(sim - ip) * 1e12:.2f} ps, bound "
                         f"{bound(sim) * 1e12:.2f} ps" + (", PAST THE BOUND" if m in over else ""))
    lines.append(f"{past} tables past the bound, {sum(1 for t in tables.values() if t.missed) - past} past half of "
                 f"it only, {sum(1 for t in tables.values() if not t.missed)} within half of it")
    return "\n".join(lines) + "\n", past == 0


def axes_text(tables: dict[tuple, TableState], corners: list[str], command: str, rounds: list[str]) -> str:
    lines = [f"# Generated by `{command}` at commit {provenance.commit()} on {dt.date.today().isoformat()}; do not "
             "edit by hand.",
             "# Refined index axes (overtime/refine.py): the kit's axes with interval midpoints "
             "added where",
             f"# bilinear interpolation missed half the delay and slew bound (max(5 %, 2 ps)) at corners "
             f"{', '.join(corners)}.", "# " + "; ".join(rounds)]
    left = [ts for ts in tables.values() if ts.missed]
    lines.append(f"# Tables still past half the bound after refinement: {len(left)}" + (":" if left else "."))
    for ts in left:
        worst = max(ts.missed, key=lambda m: abs(m[3] - m[4]) / bound(m[3]))
        lines.append(f"#   {ts.cell} {ts.arc.key} {ts.edge}: {len(ts.missed)} points; worst {worst[6]} at "
                     f"{worst[5]} (slew {worst[0]:g}, load {worst[1]:g}): interpolated {worst[4] * 1e12:.2f} ps, "
                     f"simulated {worst[3] * 1e12:.2f} ps")
    lines.append("")
    for ts in sorted(tables.values(), key=lambda t: t.key):
        lines += table_lines(ts.cell, ts.arc.key, ts.edge, ts.i1, ts.i2)
    return "\n".join(lines)


def table_lines(cell: str, arc: str, edge: str, index_1, index_2) -> list[str]:
    """One [[table]] entry of the axes file."""
    return ["[[table]]", f'cell = "{cell}"', f'arc = "{arc}"', f'edge = "{edge}"',
            "index_1 = [" + ", ".join(f"{x:.{DIGITS}g}" for x in index_1) + "]",
            "index_2 = [" + ", ".join(f"{x:.{DIGITS}g}" for x in index_2) + "]", ""]


def merge_axes(text: str, old: Path, refined_cells: list[str]) -> str:
    """The axes text of a refinement of some cells joined with an earlier axes file: the new header, the earlier
    header under a line that says which cells it still serves, and every table, the refined cells' from text and
    the others' from old. No earlier file gives the text as it is; an earlier table of a refined cell is dropped."""
    old = Path(old)
    if not old.is_file():
        return text
    old_text = old.read_text()
    kept = [t for t in tomllib.loads(old_text).get("table", []) if t["cell"] not in refined_cells]
    if not kept:
        return text
    new_head, _, new_tables = text.partition("\n[[table]]")
    old_head = list(itertools.takewhile(lambda line: line.startswith("#"), old_text.splitlines()))
    cells = sorted({t["cell"] for t in kept})
    lines = [new_head.rstrip("\n"), f"# The tables of {', '.join(cells)} are kept from an earlier run, whose header "
             "follows:"] + old_head
    tables = tomllib.loads("[[table]]" + new_tables).get("table", []) + kept
    lines.append("")
    for t in sorted(tables, key=lambda t: (t["cell"], t["arc"], t["edge"])):
        lines += table_lines(t["cell"], t["arc"], t["edge"], t["index_1"], t["index_2"])
    return "\n".join(lines)


def write_axes(text: str, out: Path, candidate: Path, cell_names: list[str]) -> None:
    """Write the axes to out once the unseen points of every corner serve them. The text goes to candidate first,
    and the points are selected on it; a point that no longer serves raises ValueError and out is left as it was."""
    from . import unseen

    candidate = Path(candidate)
    candidate.parent.mkdir(parents=True, exist_ok=True)
    candidate.write_text(text)
    corners = [c["name"] for c in load_params()["corner"]]
    cells = ch.load_cells(cell_names, candidate)[1]
    unseen.select(unseen.read_all(), cells, corners, unseen.load_settings())
    Path(out).write_text(text)
