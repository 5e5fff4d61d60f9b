"""Convergence study of the simulation settings: at the four corners and the centre of the grid
of each cell's first arc, both output edges, at each corner asked for, the deck's settings against tighter ones (a
4x smaller largest step and floor, and a 10x smaller reltol). Tightening must move delay and transition by less
than 0.2 ps. A study, run by `overtime converge`; its output is kept in reports/convergence.md."""
from __future__ import annotations

import copy
from pathlib import Path

from . import characterise as ch
from . import kit, measure
from .corners import load_params
from .netlist import write_models, write_netlist
from .spice import run_jobs

LIMIT_PS = 0.2


def tighter(params: dict) -> dict:
    p = copy.deepcopy(params)
    p["sim"]["steps_per_event"] = params["sim"]["steps_per_event"] * 4
    p["sim"]["tmax_floor_ps"] = params["sim"]["tmax_floor_ps"] / 4
    p["sim"]["options"] = params["sim"]["options"].replace("reltol=1e-4", "reltol=1e-5")
    if p["sim"]["options"] == params["sim"]["options"]:
        raise ValueError("deck options hold no reltol=1e-4 to tighten")
    return p


def study_points(n1: int, n2: int) -> list[tuple[int, int]]:
    """The four corners of an n1 x n2 grid and its centre, in that order (0-based slew and load indices)."""
    if n1 < 2 or n2 < 2:
        raise ValueError(f"a {n1} x {n2} grid has no four corners")
    return [(0, 0), (n1 - 1, 0), (0, n2 - 1), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2)]


def study(corners: list[str], cells: list[str], build: Path, workers: int | None = None,
          base: dict | None = None) -> tuple[str, float]:
    base = base or load_params()
    tight = tighter(base)
    hdr, cl = kit.load_cells(cells)
    models = write_models(build, cl)
    jobs, names = [], []
    for corner in corners:
        for cn in cells:
            c = cl[cn]
            arc = c.arcs[0]
            net = write_netlist(build, corner, c)
            for e in ("rise", "fall"):
                g = arc.rise if e == "rise" else arc.fall
                only = study_points(len(g.index_1), len(g.index_2))
                task = ch.TableTask(corner, cn, arc, e, kit.side_states(c, arc)[0], window_scale=2.0)
                for p in (base, tight):
                    jobs.append(ch.table_job(task, hdr, c, p, models, net, only))
                names.append(f"{corner} {cn.removeprefix(kit.LIBRARY + '__')} {arc.key} {e}")
    res = run_jobs(jobs, build, workers)
    lines = ["| corner, cell, arc, output edge | point (slew, load index) | delay ps | moved ps | transition ps "
             "| moved ps |", "|---|---|---|---|---|---|"]
    worst = 0.0
    for k, name in enumerate(names):
        rows, moved = compare(name, *(measure.complete(r, name) for r in (res[2 * k], res[2 * k + 1])))
        lines += rows
        worst = max(worst, moved)
    return "\n".join(lines), worst


def compare(name: str, base: dict, tight: dict) -> tuple[list[str], float]:
    """Table rows of one arc table's base and tighter runs, point by point, and the largest move of delay or
    transition in ps. Runs whose points do not pair up are refused."""
    if len(base["points"]) != len(tight["points"]) or not base["points"]:
        raise ValueError(f"{name}: the two runs have {len(base['points'])} and {len(tight['points'])} points")
    rows, worst = [], 0.0
    for pa, pb in zip(base["points"], tight["points"]):
        if pa["at"] != pb["at"]:
            raise ValueError(f"{name}: points {pa['at']} and {pb['at']} compared")
        dd = abs(pa["delay_s"] - pb["delay_s"]) * 1e12
        dt = abs(pa["trans_s"] - pb["trans_s"]) * 1e12
        worst = max(worst, dd, dt)
        rows.append(f"| {name} | {tuple(pa['at'])} | {pa['delay_s'] * 1e12:.3f} | {dd:.3f} | "
                    f"{pa['trans_s'] * 1e12:.3f} | {dt:.3f} |")
    return rows, worst
