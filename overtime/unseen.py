"""Unseen points of the `ccs_sta` gate: an input slew off the table grid and a pi net on the driver's output, drawn
once with a fixed seed into tests/cases/unseen/points.toml (architecture sections 7 and 9)."""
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
DIGITS = 6
MIN_POINTS = 4
FIELDS = ("slew_ns", "c2_pF", "rpi_ohm", "c1_pF")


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

    @property
    def group(self) -> tuple[str, str, str, str, str]:
        return self.corner, self.cell, self.arc, self.edge, self.state

    @property
    def id(self) -> str:
        return "/".join(self.group) + f"/{self.index}"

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
    if not 0 < s["c2_share_min"] < s["c2_share_max"] < 1:
        raise ValueError("c2 shares must satisfy 0 < c2_share_min < c2_share_max < 1")
    return s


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


def draw_group(group: tuple[str, str, str, str, str], grid: kit.Table, settings: dict) -> list[Point]:
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    rng = _rng(int(settings["seed"]), group)
    frac = float(settings["off_grid_fraction"])
    share_min, share_max = float(settings["c2_share_min"]), float(settings["c2_share_max"])
    load_floor = i2[0] / share_max
    points = []
    for k in range(int(settings["points_per_arc"])):
        slews = {0: (i1[0], i1[1]), 1: (i1[-2], i1[-1])}.get(k, (i1[0], i1[-1]))
        loads = {1: (max(i2[-2], load_floor), i2[-1])}.get(k, (load_floor, i2[-1]))
        if k == 0 and i2[1] > 1.2 * load_floor:
            loads = (load_floor, i2[1])
        for _ in range(1000):
            slew = _round(_log_uniform(rng, *slews))
            total = _log_uniform(rng, *loads)
            share = rng.uniform(max(share_min, i2[0] / total), share_max)
            c2 = _round(share * total)
            c1 = _round(total - c2)
            rpi = _round(_log_uniform(rng, settings["rpi_min_ohm"], settings["rpi_max_ohm"]))
            p = Point(*group, k, slew, c2, rpi, c1)
            if not point_problems(p, grid, settings):
                points.append(p)
                break
        else:
            raise ValueError(f"{'/'.join(group)}: no point {k} off the grid after 1000 draws")
    return points


def point_problems(p: Point, grid: kit.Table, settings: dict) -> list[str]:
    """Why a point does not serve the gate: outside the axes (OpenSTA's CCS calculators would fall back), on a
    grid index or interval midpoint, c2 below the first load index, or rpi outside its range."""
    i1, i2 = np.asarray(grid.index_1, float), np.asarray(grid.index_2, float)
    frac = float(settings["off_grid_fraction"])
    out = []
    if not (i1[0] < p.slew_ns < i1[-1]):
        out.append(f"slew {p.slew_ns} outside index_1 [{i1[0]}, {i1[-1]}]")
    elif not off_grid(p.slew_ns, i1, frac):
        out.append(f"slew {p.slew_ns} within {frac:.0%} of a grid index or midpoint")
    if not (p.c1_pF > 0 and i2[0] <= p.c2_pF and p.c2_pF + p.c1_pF <= i2[-1]):
        out.append(f"c2 {p.c2_pF} pF, c1 {p.c1_pF} pF: not index_2[0] <= c2, c1 > 0, c2 + c1 <= index_2[-1]")
    elif not off_grid(p.load_pF, i2, frac):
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


def read_points(path: Path = POINTS) -> list[Point]:
    """The points of a points file; a missing file, a group without its names, a point without its four numbers
    or with another key, a group listed twice, or an edge other than rise or fall is an error."""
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
            out.append(Point(*names, k, *(float(item[f]) for f in FIELDS)))
    if not out:
        raise ValueError(f"{path}: no points")
    return out


def select(points: list[Point], cells: dict[str, kit.Cell], corners: list[str], settings: dict) -> list[Point]:
    """The points of the given cells and corners, every group with at least points_per_arc points and every point
    still off the grid of today's axes; a group without its points or a point that no longer serves is an
    error (the file is drawn again by its command, never by the check)."""
    wanted = groups(cells, corners)
    have: dict[tuple, list[Point]] = {}
    for p in points:
        have.setdefault(p.group, []).append(p)
    problems = []
    out = []
    for group, grid in wanted:
        pts = have.get(group, [])
        if len(pts) < int(settings["points_per_arc"]):
            problems.append(f"{'/'.join(group)}: {len(pts)} points, fewer than {settings['points_per_arc']}")
            continue
        i1 = np.asarray(grid.index_1, float)
        if not any(p.slew_ns < i1[1] for p in pts) or not any(p.slew_ns > i1[-2] for p in pts):
            problems.append(f"{'/'.join(group)}: no point in the first or the last slew interval")
        for p in pts:
            problems += [f"{p.id}: {why}" for why in point_problems(p, grid, settings)]
        out += pts
    if problems:
        raise ValueError(f"{len(problems)} unseen point problem(s): " + "; ".join(problems[:5]))
    return out
