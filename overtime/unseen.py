"""Unseen points of the `ccs_sta` gate: an input slew off the table grid and a pi net on the driver's output, drawn
once with a fixed seed into tests/cases/unseen/points.toml, and the fixed review points beside it."""
from __future__ import annotations

import hashlib
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .kit import state_label

ROOT = Path(__file__).resolve().parent.parent
SETTINGS = ROOT / "params" / "unseen.toml"
POINTS = ROOT / "tests" / "cases" / "unseen" / "points.toml"
REVIEW_POINTS = ROOT / "tests" / "cases" / "unseen" / "review.toml"
DIGITS = 6
FIELDS = ("slew_ns", "c2_pF", "rpi_ohm", "c1_pF")

# the four corner cells of a grid: (slew interval, load interval), 0 the first and -1 the last
CORNER_CELLS = ((0, 0), (0, -1), (-1, 0), (-1, -1))
MIN_POINTS = 2 * len(CORNER_CELLS)
# c2's share of a shielded point may differ from c2_share_min by this much, from rounding c2 and c1 to DIGITS
SHARE_ROUNDING = 1e-5


@dataclass(frozen=True)
class Point:
    corner: str
    cell: str
    arc: str                # kit.Arc.key
    edge: str               # output edge
    state: str              # side state label, as kit.state_label
    index: int
    slew_ns: float          # input_net_transition, as index_1
    c2_pF: float
    rpi_ohm: float
    c1_pF: float
    review: bool = False    # a fixed review point, not drawn
    lumped: bool = False    # the point's total load on one capacitor at the driver pin

    @property
    def group(self) -> tuple[str, str, str, str, str]:
        return self.corner, self.cell, self.arc, self.edge, self.state

    @property
    def id(self) -> str:
        return ("/".join(self.group) + (f"/review{self.index}" if self.review else f"/{self.index}")
                + ("/lumped" if self.lumped else ""))

    @property
    def side(self) -> dict[str, int]:
        return parse_state(self.state)

    @property
    def load_pF(self) -> float:
        return self.c2_pF + self.c1_pF


def parse_state(label: str) -> dict[str, int]:
    if label == "none":
        return {}
    out = {}
    for part in label.split(","):
        name, _, value = part.partition("=")
        if not name or value not in ("0", "1") or name in out:
            raise ValueError(f"side state {label!r} is not NAME=0|1[,NAME=0|1...]")
        out[name] = int(value)
    return out


def load_settings(path: Path = SETTINGS) -> dict:
    s = tomllib.loads(Path(path).read_text())
    if int(s["points_per_arc"]) < MIN_POINTS:
        raise ValueError(f"points_per_arc {s['points_per_arc']} is below {MIN_POINTS}")
    if not 0 < s["rpi_min_ohm"] < s["rpi_max_ohm"]:
        raise ValueError("rpi_min_ohm must be positive and below rpi_max_ohm")
    if not 0 < s["c2_share_min"] < s["c2_share_max"] <= s["c2_share_max_light"] < 1:
        raise ValueError("c2 shares must satisfy 0 < c2_share_min < c2_share_max <= c2_share_max_light < 1")
    shielded = s.get("shielded_points_per_arc")
    if isinstance(shielded, bool) or not isinstance(shielded, int) or shielded < 1:
        raise ValueError(f"shielded_points_per_arc {shielded!r} is not a count of at least 1")
    top = s.get("top_rpi_ohm")
    if (not isinstance(top, list) or len(top) < 2
            or not all(_number(r) and s["rpi_min_ohm"] <= r <= s["rpi_max_ohm"] for r in top)
            or len(set(top)) != len(top)):
        raise ValueError(f"top_rpi_ohm {top!r} is not a list of at least two distinct resistances in "
                         f"[rpi_min_ohm, rpi_max_ohm]")
    fraction = s.get("top_load_fraction")
    if not _number(fraction) or not 0 < fraction < 1 - s["off_grid_fraction"]:
        raise ValueError(f"top_load_fraction {fraction!r} is not a number between 0 and 1 - off_grid_fraction "
                         f"({1 - s['off_grid_fraction']:g}), both excluded")
    return s


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def points_of_group(settings: dict) -> int:
    """The drawn points of every group: points_per_arc, then the shielded ones, then one top point per rpi of
    top_rpi_ohm."""
    return int(settings["points_per_arc"]) + int(settings["shielded_points_per_arc"]) + len(settings["top_rpi_ohm"])


def first_top(settings: dict) -> int:
    """The index of a group's first top point."""
    return int(settings["points_per_arc"]) + int(settings["shielded_points_per_arc"])


# --------------------------------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------------------------------

def _round(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


def avoided(axis) -> np.ndarray:
    """The grid indices of an axis and its interval midpoints: where a table or refinement has simulated."""
    a = np.asarray(axis, dtype=float)
    return np.concatenate([a, 0.5 * (a[1:] + a[:-1])])


def off_grid(x: float, axis, fraction: float) -> bool:
    return bool(np.all(np.abs(x - avoided(axis)) > fraction * np.abs(avoided(axis))))


def _rng(seed: int, group: tuple[str, ...]) -> np.random.Generator:
    """One generator per group, keyed by the group's names: adding a cell or corner moves no other group."""
    digest = hashlib.sha256(("/".join(group) + f"#{seed}").encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:8], "little"))


def _log_uniform(rng, lo: float, hi: float) -> float:
    return math.exp(rng.uniform(math.log(lo), math.log(hi)))


def cell_ranges(grid: kit.Table, cell: tuple[int, int] | None, settings: dict) -> tuple[tuple, tuple, float]:
    """Slew range, total-load range and largest c2 share of a point in a corner cell of the grid, or anywhere
    (cell None). In the light-load cells c2 may take up to c2_share_max_light of the total, because c2 must stay at
    or above index_2[0] and a first load interval narrowed by refinement leaves little room above it."""
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    if cell is None:
        share = float(settings["c2_share_max"])
        return (i1[0], i1[-1]), (i2[0] / share, i2[-1]), share
    slew_cell, load_cell = cell
    slews = (i1[0], i1[1]) if slew_cell == 0 else (i1[-2], i1[-1])
    if load_cell == 0:
        share = float(settings["c2_share_max_light"])
        return slews, (i2[0] / share, i2[1]), share
    share = float(settings["c2_share_max"])
    return slews, (max(i2[-2], i2[0] / share), i2[-1]), share


def in_cell(p: Point, grid: kit.Table, cell: tuple[int, int]) -> bool:
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    slew_ok = p.slew_ns < i1[1] if cell[0] == 0 else p.slew_ns > i1[-2]
    load_ok = p.load_pF < i2[1] if cell[1] == 0 else p.load_pF > i2[-2]
    return bool(slew_ok and load_ok)


def draw_group(group: tuple[str, str, str, str, str], grid: kit.Table, settings: dict) -> list[Point]:
    """One point in each corner cell of the grid, then the rest anywhere inside the axes. A corner cell that
    cannot hold a point is an error naming the group: its point is never drawn elsewhere."""
    i2 = np.asarray(grid.index_2, float)
    rng = _rng(int(settings["seed"]), group)
    share_min = float(settings["c2_share_min"])
    name = "/".join(group)
    points = []
    for k in range(int(settings["points_per_arc"])):
        cell = CORNER_CELLS[k] if k < len(CORNER_CELLS) else None
        slews, loads, share_max = cell_ranges(grid, cell, settings)
        if not loads[0] < loads[1]:
            raise ValueError(f"{name}: corner cell {cell} cannot hold a point: a total load of at least "
                             f"{loads[0]:.6g} pF (c2 >= index_2[0] = {i2[0]:.6g} pF at a share of {share_max}) lies "
                             f"past {loads[1]:.6g} pF")
        for _ in range(1000):
            slew = _round(_log_uniform(rng, *slews))
            total = _log_uniform(rng, *loads)
            share = rng.uniform(max(share_min, i2[0] / total), share_max)
            c2 = _round(share * total)
            c1 = _round(total - c2)
            rpi = _round(_log_uniform(rng, settings["rpi_min_ohm"], settings["rpi_max_ohm"]))
            p = Point(*group, k, slew, c2, rpi, c1)
            if not point_problems(p, grid, settings) and (cell is None or in_cell(p, grid, cell)):
                points.append(p)
                break
        else:
            where = f"in corner cell {cell}" if cell else "off the grid"
            raise ValueError(f"{name}: no point {k} {where} after 1000 draws")
    points += draw_shielded(group, grid, settings, rng, len(points))
    return points + draw_top(group, grid, settings, rng, len(points))


def shielded_loads(grid: kit.Table, settings: dict) -> tuple[float, float]:
    """The total loads of a shielded point: the last load interval, above the load at which c2 at c2_share_min
    reaches index_2[0]."""
    i2 = np.asarray(grid.index_2, float)
    return max(i2[-2], i2[0] / float(settings["c2_share_min"])), i2[-1]


def draw_shielded(group: tuple[str, str, str, str, str], grid: kit.Table, settings: dict, rng, first: int
                  ) -> list[Point]:
    """The shielded points of a group, indices from first on: the slew in the first slew interval, the total load
    in the last load interval, c2 at c2_share_min of it and rpi at rpi_max_ohm. There the far capacitance sits
    furthest behind rpi, where a reduction of the net to one capacitance is hardest."""
    i1 = np.asarray(grid.index_1, float)
    share = float(settings["c2_share_min"])
    rpi = float(settings["rpi_max_ohm"])
    loads = shielded_loads(grid, settings)
    name = "/".join(group)
    if not loads[0] < loads[1]:
        raise ValueError(f"{name}: the last load interval cannot hold a shielded point (c2 at {share} of the total "
                         f"below index_2[0] up to {loads[1]:.6g} pF)")
    points = []
    for k in range(first, first + int(settings["shielded_points_per_arc"])):
        for _ in range(1000):
            slew = _round(_log_uniform(rng, i1[0], i1[1]))
            total = _log_uniform(rng, *loads)
            c2 = _round(share * total)
            p = Point(*group, k, slew, c2, rpi, _round(total - c2))
            if not point_problems(p, grid, settings) and not shielded_problems(p, grid, settings):
                points.append(p)
                break
        else:
            raise ValueError(f"{name}: no shielded point {k} off the grid after 1000 draws")
    return points


def shielded_problems(p: Point, grid: kit.Table, settings: dict) -> list[str]:
    """Why a point is not a shielded one: a slew outside the first slew interval, a total load outside
    shielded_loads, c2 not at c2_share_min of the total, or rpi not at rpi_max_ohm."""
    i1 = np.asarray(grid.index_1, float)
    lo, hi = shielded_loads(grid, settings)
    out = []
    if not i1[0] < p.slew_ns < i1[1]:
        out.append(f"slew {p.slew_ns} outside the first slew interval")
    if not lo < p.load_pF <= hi:
        out.append(f"load {p.load_pF:.6g} pF outside the last load interval ({lo:.6g}, {hi:.6g}]")
    if abs(p.c2_pF / p.load_pF - settings["c2_share_min"]) > SHARE_ROUNDING:
        out.append(f"c2 share {p.c2_pF / p.load_pF:.6g}, not c2_share_min {settings['c2_share_min']}")
    if p.rpi_ohm != settings["rpi_max_ohm"]:
        out.append(f"rpi {p.rpi_ohm} ohm, not rpi_max_ohm {settings['rpi_max_ohm']}")
    return out


def top_load(grid: kit.Table, settings: dict) -> float:
    """The total load of a top point: top_load_fraction of index_2[-1]."""
    return float(settings["top_load_fraction"]) * float(np.asarray(grid.index_2, float)[-1])


def draw_top(group: tuple[str, str, str, str, str], grid: kit.Table, settings: dict, rng, first: int
             ) -> list[Point]:
    """The top points of a group, indices from first on, one per rpi of top_rpi_ohm in its order: the slew in the
    first slew interval, the total load at top_load, c2 at c2_share_min of it. The shielded points draw their load
    over the last load interval at rpi_max_ohm alone; a strong driver's reduction error can grow up to the top of
    the interval and peak below rpi_max_ohm. A top load that is not off the grid in the last load interval is an
    error naming the group."""
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    share = float(settings["c2_share_min"])
    total = top_load(grid, settings)
    name = "/".join(group)
    frac = float(settings["off_grid_fraction"])
    if not (i2[-2] < total and off_grid(total, i2, frac) and share * total >= i2[0]):
        raise ValueError(f"{name}: the top load {total:.6g} pF is not off the grid inside the last load interval "
                         f"({i2[-2]:.6g}, {i2[-1]:.6g}] with c2 at {share} of it at or above index_2[0]")
    c2 = _round(share * total)
    points = []
    for k, rpi in enumerate(settings["top_rpi_ohm"], start=first):
        for _ in range(1000):
            slew = _round(_log_uniform(rng, i1[0], i1[1]))
            p = Point(*group, k, slew, c2, float(rpi), _round(total - c2))
            if not point_problems(p, grid, settings) and not top_problems(p, grid, settings, float(rpi)):
                points.append(p)
                break
        else:
            raise ValueError(f"{name}: no top point {k} off the grid after 1000 draws")
    return points


def top_problems(p: Point, grid: kit.Table, settings: dict, rpi: float) -> list[str]:
    """Why a point is not the top point of rpi: a slew outside the first slew interval, a total load not at
    top_load, c2 not at c2_share_min of the total, or another rpi (the loads and the share within the rounding of
    c2 and c1)."""
    i1 = np.asarray(grid.index_1, float)
    total = top_load(grid, settings)
    out = []
    if not i1[0] < p.slew_ns < i1[1]:
        out.append(f"slew {p.slew_ns} outside the first slew interval")
    if abs(p.load_pF / total - 1) > SHARE_ROUNDING:
        out.append(f"load {p.load_pF:.6g} pF, not the top load {total:.6g} pF")
    if abs(p.c2_pF / p.load_pF - settings["c2_share_min"]) > SHARE_ROUNDING:
        out.append(f"c2 share {p.c2_pF / p.load_pF:.6g}, not c2_share_min {settings['c2_share_min']}")
    if p.rpi_ohm != rpi:
        out.append(f"rpi {p.rpi_ohm} ohm, not {rpi} ohm")
    return out


def point_problems(p: Point, grid: kit.Table, settings: dict, grid_rule: bool = True) -> list[str]:
    """Why a point does not serve the gate: outside the axes (OpenSTA's CCS calculators would fall back), c2 below
    the first load index, rpi outside its range, or (with grid_rule) on a grid index or interval midpoint."""
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    frac = float(settings["off_grid_fraction"])
    out = []
    if not (i1[0] < p.slew_ns < i1[-1]):
        out.append(f"slew {p.slew_ns} outside index_1 [{i1[0]}, {i1[-1]}]")
    elif grid_rule and not off_grid(p.slew_ns, i1, frac):
        out.append(f"slew {p.slew_ns} within {frac:.0%} of a grid index or midpoint")
    if not (p.c1_pF > 0 and i2[0] <= p.c2_pF and p.c2_pF + p.c1_pF <= i2[-1]):
        out.append(f"c2 {p.c2_pF} pF, c1 {p.c1_pF} pF: not index_2[0] <= c2, c1 > 0, c2 + c1 <= index_2[-1]")
    elif grid_rule and not off_grid(p.load_pF, i2, frac):
        out.append(f"load {p.load_pF:.6g} pF within {frac:.0%} of a grid index or midpoint")
    if not (settings["rpi_min_ohm"] <= p.rpi_ohm <= settings["rpi_max_ohm"]):
        out.append(f"rpi {p.rpi_ohm} ohm outside [{settings['rpi_min_ohm']}, {settings['rpi_max_ohm']}]")
    return out


def groups(cells: dict[str, kit.Cell], corners: list[str]) -> list[tuple[tuple[str, str, str, str, str], kit.Table]]:
    """Every (corner, cell, arc, output edge, side state) of the cells, with the edge's table grid."""
    out = []
    for corner in corners:
        for cell in cells.values():
            for arc in cell.arcs:
                for state in kit.side_states(cell, arc):
                    for edge in ("rise", "fall"):
                        out.append(((corner, cell.name, arc.key, edge, state_label(state)), getattr(arc, edge)))
    return out


def draw(cells: dict[str, kit.Cell], corners: list[str], settings: dict) -> list[Point]:
    return [p for group, grid in groups(cells, corners) for p in draw_group(group, grid, settings)]


# --------------------------------------------------------------------------------------------------
# The points file
# --------------------------------------------------------------------------------------------------

def points_text(points: list[Point], header: list[str]) -> str:
    lines = [f"# {h}" if h else "#" for h in header]
    by_group: dict[tuple, list[Point]] = {}
    for p in points:
        by_group.setdefault(p.group, []).append(p)
    for group, pts in by_group.items():
        lines += ["", "[[group]]"] + [f'{k} = "{v}"' for k, v in zip(("corner", "cell", "arc", "edge", "state"),
                                                                      group)]
        lines.append("points = [")
        lines += ["  { " + ", ".join(f"{f} = {getattr(p, f):.{DIGITS}g}" for f in FIELDS) + " },"
                  for p in sorted(pts, key=lambda p: p.index)]
        lines.append("]")
    return "\n".join(lines) + "\n"


def read_points(path: Path = POINTS, review: bool = False) -> list[Point]:
    """The points of a points file (review points with review set); a missing file, a group without its names, a
    point without its four numbers or with another key, a group listed twice, or an edge other than rise or fall is
    an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"unseen points missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"{path}: {e}") from e
    out, seen = [], set()
    for n, g in enumerate(data.get("group", [])):
        names = tuple(g.get(k) for k in ("corner", "cell", "arc", "edge", "state"))
        if not all(isinstance(x, str) and x for x in names):
            raise ValueError(f"{path}: group {n} lacks corner, cell, arc, edge or state")
        if names[3] not in ("rise", "fall"):
            raise ValueError(f"{path}: group {n} has edge {names[3]!r}")
        parse_state(names[4])
        if names in seen:
            raise ValueError(f"{path}: group {'/'.join(names)} listed twice")
        seen.add(names)
        for k, item in enumerate(g.get("points", [])):
            if set(item) != set(FIELDS) or not all(isinstance(item[f], (int, float)) and not isinstance(item[f], bool)
                                                   and math.isfinite(item[f]) for f in FIELDS):
                raise ValueError(f"{path}: group {'/'.join(names)} point {k} is not {{{', '.join(FIELDS)}}}")
            out.append(Point(*names, k, *(float(item[f]) for f in FIELDS), review=review))
    if not out:
        raise ValueError(f"{path}: no points")
    return out


def read_all(points_path: Path = POINTS, review_path: Path = REVIEW_POINTS) -> list[Point]:
    """The drawn points and the review points."""
    return read_points(points_path) + read_points(review_path, review=True)


def review_problems(points: list[Point], corner_names: list[str], cell_names: list[str]) -> list[str]:
    """A review point naming a corner or a cell that the project does not have, which select would pass over for
    good."""
    return [f"{p.id}: review point names no known {'corner' if p.corner not in corner_names else 'cell'}"
            for p in points if p.review and (p.corner not in corner_names or p.cell not in cell_names)]


def select(points: list[Point], cells: dict[str, kit.Cell], corners: list[str], settings: dict) -> list[Point]:
    """The points of the given cells and corners. Every group needs points_per_arc drawn points, one in each
    corner cell of its grid, then its shielded points and its top points, no more, and every drawn point still off
    the grid of today's axes. A review point keeps the axis and pi-net rules but not the grid rule, since it cannot
    be drawn again, and must name a group of the cells. A group without its points or a point that no longer serves
    is an error (the file is drawn again by its command, never by the check)."""
    wanted = dict(groups(cells, corners))
    have: dict[tuple, list[Point]] = {}
    for p in points:
        if not p.review:
            have.setdefault(p.group, []).append(p)
    problems = []
    out = []
    for group, grid in wanted.items():
        pts = have.get(group, [])
        if len(pts) < points_of_group(settings):
            problems.append(f"{'/'.join(group)}: {len(pts)} points, fewer than {points_of_group(settings)}")
            continue
        empty = [cell for cell in CORNER_CELLS if not any(in_cell(p, grid, cell) for p in pts)]
        if empty:
            problems.append(f"{'/'.join(group)}: no point in corner cell {empty[0]} (slew interval, load interval)")
        top = first_top(settings)
        for p in pts:
            problems += [f"{p.id}: {why}" for why in point_problems(p, grid, settings)]
            if p.index >= points_of_group(settings):
                problems.append(f"{p.id}: beyond the group's {points_of_group(settings)} points")
            elif p.index >= top:
                rpi = float(settings["top_rpi_ohm"][p.index - top])
                problems += [f"{p.id}: not a top point: {why}" for why in top_problems(p, grid, settings, rpi)]
            elif p.index >= int(settings["points_per_arc"]):
                problems += [f"{p.id}: not shielded: {why}" for why in shielded_problems(p, grid, settings)]
        out += pts
    for p in points:
        if not p.review or p.corner not in corners or p.cell not in cells:
            continue
        if p.group not in wanted:
            problems.append(f"{p.id}: review point names no group of {p.cell} at {p.corner}")
            continue
        problems += [f"{p.id}: {why}" for why in point_problems(p, wanted[p.group], settings, grid_rule=False)]
        out.append(p)
    if problems:
        raise ValueError(f"{len(problems)} unseen point problem(s): " + "; ".join(problems[:5]))
    return out
