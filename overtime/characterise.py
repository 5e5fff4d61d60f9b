"""Characterisation: netlists per corner, one arc-table deck per (corner, cell, arc, output edge, side state),
the slowest side state per grid point, pin capacitance by charge over swing (architecture section 6)."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .spice import Job, SpiceError, render, run_jobs

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "params" / "characterise.toml"


def load_params(path: Path = PARAMS) -> dict:
    if not Path(path).is_file():
        raise FileNotFoundError(f"parameters missing: {path}")
    return tomllib.loads(Path(path).read_text())


def cell_set(name: str) -> list[str]:
    """The cells of a set, from the signoff configuration signoff/cells-SET.toml (one list for both)."""
    p = ROOT / "signoff" / f"cells-{name}.toml"
    if not p.is_file():
        raise FileNotFoundError(f"no cell set {name!r} ({p})")
    cells = tomllib.loads(p.read_text())["library"]["cells"]
    if not cells:
        raise ValueError(f"cell set {name!r} is empty")
    return list(cells)


def corner(params: dict, name: str) -> dict:
    for c in params["corner"]:
        if c["name"] == name:
            return c
    raise KeyError(f"corner {name!r} not in params/characterise.toml")


# --------------------------------------------------------------------------------------------------
# Netlists and models
# --------------------------------------------------------------------------------------------------

def write_models(build: Path, cells: dict[str, kit.Cell]) -> Path:
    devices = sorted({d for c in cells.values() for d in kit.device_types(c.subckt)})
    path = build.resolve() / "models" / "tt.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = kit.trimmed_models(devices)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def write_netlist(build: Path, corner_name: str, cell: kit.Cell) -> Path:
    """Fresh corner: the kit's .subckt copied unchanged (architecture section 5; design review R7)."""
    path = build.resolve() / "netlists" / corner_name / f"{cell.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != cell.subckt:
        path.write_text(cell.subckt)
    return path


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------

@dataclass
class TableTask:
    corner: str
    cell: str
    arc: kit.Arc
    out_edge: str              # rise / fall (output)
    state: dict[str, int]
    window_scale: float = 1.0

    @property
    def in_edge(self) -> str:
        if self.arc.sense == "positive_unate":
            return self.out_edge
        if self.arc.sense == "negative_unate":
            return "fall" if self.out_edge == "rise" else "rise"
        raise SpiceError(f"{self.name}: {self.arc.sense} arcs are not built (no input edge follows from the sense)")

    @property
    def state_label(self) -> str:
        return ",".join(f"{k}={v}" for k, v in sorted(self.state.items())) or "none"

    @property
    def name(self) -> str:
        return f"{self.corner}/{self.cell}/{self.arc.key}/{self.out_edge}/{self.state_label}"


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def max_step(tramp_s: float, tau_s: float, sim: dict) -> float:
    """The largest internal step of a point: the output edge's time scale over steps_per_event, floored at
    tmax_floor_ps. The output edge lasts about the output time constant tau when the input is fast, and about
    step_ramp_fraction of the input ramp when a slow input drags it; it is never slower than the larger of the two.
    The step follows that edge, not the ramp: a slow ramp into a light load gives a fast output edge."""
    edge = max(tau_s, sim["step_ramp_fraction"] * tramp_s)
    return max(edge / sim["steps_per_event"], sim["tmax_floor_ps"] * 1e-12)


def table_job(task: TableTask, hdr: kit.Header, cell: kit.Cell, params: dict, models: Path, netlist: Path,
              only: list[tuple[int, int]] | None = None) -> Job:
    """The deck of one table; `only` restricts it to some (slew index, load index) points (convergence study)."""
    c = corner(params, task.corner)
    sim = params["sim"]
    vdd = float(c["vdd_V"])
    th = hdr.thresholds
    e_in, e_out = task.in_edge, task.out_edge
    lo_pct, hi_pct = th[f"slew_lower_threshold_pct_{e_out}"], th[f"slew_upper_threshold_pct_{e_out}"]
    in_lo, in_hi = th[f"slew_lower_threshold_pct_{e_in}"], th[f"slew_upper_threshold_pct_{e_in}"]
    span = (in_hi - in_lo) / 100.0
    in_th = th[f"input_threshold_pct_{e_in}"] / 100.0
    out_th = th[f"output_threshold_pct_{e_out}"] / 100.0
    grid = task.arc.rise if e_out == "rise" else task.arc.fall
    cmax = kit.max_capacitance(cell, task.arc.pin)
    tstart = sim["tstart_ps"] * 1e-12
    v_from, v_to = (0.0, vdd) if e_in == "rise" else (vdd, 0.0)
    points, spec_points = [], []
    i = 0
    for si, s in enumerate(grid.index_1):
        for li, ld in enumerate(grid.index_2):
            if only is not None and (si, li) not in only:
                continue
            slew_s = float(s) * hdr.time_s
            load_f = float(ld) * hdr.cap_f
            tramp = slew_s * hdr.slew_derate / span
            tau = sim["tau_at_max_capacitance_ps"] * 1e-12 * (load_f + sim["cap_offset_fF"] * 1e-15) / \
                (cmax * hdr.cap_f)
            tstop = tstart + tramp + task.window_scale * (sim["window_factor"] * tau + sim["margin_ps"] * 1e-12)
            tmax = max_step(tramp, tau, sim)
            # slew thresholds in time order along the output edge
            v_first = (lo_pct if e_out == "rise" else hi_pct) / 100.0 * vdd
            v_second = (hi_pct if e_out == "rise" else lo_pct) / 100.0 * vdd
            points.append(render("arc_point.sp", i=i, slew_lib=_fmt(s), load_lib=_fmt(ld),
                                 tstart_s=_fmt(tstart), tramp_end_s=_fmt(tstart + tramp),
                                 v_from=_fmt(v_from), v_to=_fmt(v_to),
                                 cload_f=_fmt(load_f), tstep_s=_fmt(tmax), tstop_s=_fmt(tstop), tmax_s=_fmt(tmax),
                                 pin=task.arc.related_pin, out=task.arc.pin, vin_th=_fmt(in_th * vdd),
                                 vout_th=_fmt(out_th * vdd), in_edge=e_in, out_edge=e_out,
                                 vslew_from=_fmt(v_first), vslew_to=_fmt(v_second)))
            spec_points.append({"i": i, "slew_s": slew_s, "load_F": load_f, "tramp_s": tramp, "at": [si, li]})
            i += 1
    side = "\n".join(f"V{p} {p} 0 {_fmt(vdd if v else 0.0)}" for p, v in sorted(task.state.items()))
    ports = " ".join(cell.ports)
    deck = render("arc.sp", cell=cell.name, arc=task.arc.key, out_edge_word=f"{e_out} ({task.arc.pin})",
                  in_edge_word=e_in, pin=task.arc.related_pin, side=task.state_label, corner=task.corner,
                  temp_C=_fmt(c["temp_C"]), vdd_V=_fmt(vdd), slew_lo_pct=_fmt(in_lo), slew_hi_pct=_fmt(in_hi),
                  slew_span=_fmt(span), models=models, netlist=netlist, options=sim["options"],
                  tstart_s=_fmt(tstart), side_sources=side, v_from=_fmt(v_from), v_to=_fmt(v_to),
                  tramp0_end_s=_fmt(tstart + spec_points[0]["tramp_s"]), cload0_f=_fmt(spec_points[0]["load_F"]),
                  ports=ports, out=task.arc.pin, points="\n".join(points))
    spec = {"vdd_V": vdd, "out_edge": e_out, "in_edge": e_in, "pin": task.arc.related_pin, "out": task.arc.pin,
            "points": spec_points, "tstart_s": tstart, "in_th_frac": in_th, "current": params["current"],
            "pin_charge_tail_frac": params["capacitance"]["tail_fraction"],
            "settle_at": [params["capacitance"]["slew_index"], params["capacitance"]["load_index"]],
            "settled_tolerance": params["capacitance"]["settled_tolerance"],
            "shape": [len(grid.index_1), len(grid.index_2)]}
    return Job(task.name, deck, "overtime.measure:reduce_arc_table", spec, [f"p{k}.raw" for k in range(i)])


# --------------------------------------------------------------------------------------------------
# Slowest side state
# --------------------------------------------------------------------------------------------------

def pick_slowest(delays: list[np.ndarray]) -> np.ndarray:
    """Per grid point, the index of the state with the largest delay (the first of equal ones).
    A NaN delay is an error, never a fast or slow value."""
    if not delays:
        raise ValueError("no side state to pick from")
    stack = np.stack([np.asarray(d, dtype=float) for d in delays])
    if not np.all(np.isfinite(stack)):
        raise ValueError("a side state's delay is not finite")
    return np.argmax(stack, axis=0)


# --------------------------------------------------------------------------------------------------
# Tables from results
# --------------------------------------------------------------------------------------------------

def assemble(tasks: list[TableTask], results: list[dict], hdr: kit.Header, cells: dict[str, kit.Cell],
             cell_names: list[str], vdd: float, cap_cfg: dict) -> dict[str, dict]:
    """The tables of each arc and output edge (the slowest side state per grid point, with its current) and the
    input pins' capacitances, from the reduced results of the table runs (tasks[k] gave results[k])."""
    if len(tasks) != len(results):
        raise ValueError(f"{len(tasks)} tasks but {len(results)} results")
    per_cell: dict[str, dict] = {cn: {"arcs": {}, "q_in": {}} for cn in cell_names}
    grouped: dict[tuple, list[tuple[TableTask, dict]]] = {}
    for t, r in zip(tasks, results):
        grouped.setdefault((t.cell, t.arc.key, t.out_edge), []).append((t, r))
    for (cn, akey, edge), items in grouped.items():
        arc = items[0][0].arc
        grid = arc.rise if edge == "rise" else arc.fall
        shape = (len(grid.index_1), len(grid.index_2))
        delays = [np.array([p["delay_s"] for p in r["points"]]).reshape(shape) for _, r in items]
        pick = pick_slowest(delays)
        pts = []
        for n, _ in enumerate(items[0][1]["points"]):
            k = int(pick.ravel()[n])
            p = dict(items[k][1]["points"][n])
            p["state"] = items[k][0].state_label
            pts.append(p)
        table = {"index_1": grid.index_1, "index_2": grid.index_2, "in_edge": items[0][0].in_edge,
                 "delay_s": np.array([p["delay_s"] for p in pts]).reshape(shape),
                 "trans_s": np.array([p["trans_s"] / hdr.slew_derate for p in pts]).reshape(shape),
                 "points": pts, "states": sorted({t.state_label for t, _ in items})}
        per_cell[cn]["arcs"].setdefault(akey, {"arc": arc})[edge] = table
        # input-pin charge of every state's run at the capacitance point, kept for the pin capacitance (the
        # reduction has made sure that the pin had settled there: see overtime.measure.reduce_arc_table)
        for t, r in items:
            n = cap_cfg["slew_index"] * shape[1] + cap_cfg["load_index"]
            p = r["points"][n]
            if list(p["at"]) != [cap_cfg["slew_index"], cap_cfg["load_index"]]:
                raise SpiceError(f"{t.name}: point {n} is {p['at']}, not the capacitance point")
            per_cell[cn]["q_in"].setdefault((arc.related_pin, t.in_edge), []).append(p["q_in_C"])
    for cn in cell_names:
        caps = {}
        for pin in cells[cn].inputs:
            pc = {}
            for e in ("rise", "fall"):
                qs = per_cell[cn]["q_in"].get((pin, e))
                if not qs:
                    raise SpiceError(f"{cn}/{pin}: no {e} run to take its capacitance from")
                q = np.mean([abs(qq) for qq in qs])
                pc[f"{e}_capacitance_F"] = q / vdd
            pc["capacitance_F"] = 0.5 * (pc["rise_capacitance_F"] + pc["fall_capacitance_F"])
            caps[pin] = pc
        per_cell[cn]["pins"] = caps
        del per_cell[cn]["q_in"]
    return per_cell


# --------------------------------------------------------------------------------------------------
# Running the tables
# --------------------------------------------------------------------------------------------------

def run_tables(tasks: list[TableTask], hdr: kit.Header, cells: dict[str, kit.Cell], params: dict, models: Path,
               netlists: dict[str, Path], build: Path, workers: int | None = None,
               only: list[tuple[int, int]] | None = None) -> list[dict]:
    """Run the table decks of the tasks; a table whose output did not finish its edge, or whose input pin had not
    settled at the capacitance point, inside the window (WindowShort) is run again with a window
    window_retry_factor times longer, at most window_retries times; then it is an error."""
    results: list[dict | None] = [None] * len(tasks)
    todo = list(range(len(tasks)))
    for _ in range(int(params["sim"]["window_retries"]) + 1):
        jobs = [table_job(tasks[k], hdr, cells[tasks[k].cell], params, models, netlists[tasks[k].cell], only)
                for k in todo]
        out = run_jobs(jobs, build, workers, tolerate=("WindowShort",))
        again = []
        for k, r in zip(todo, out):
            if "_error" in r:
                again.append(k)
                tasks[k].window_scale *= params["sim"]["window_retry_factor"]
            else:
                results[k] = r
        todo = again
        if not todo:
            break
    if todo:
        raise SpiceError("window still too short after retries: " + ", ".join(tasks[k].name for k in todo))
    return results


# --------------------------------------------------------------------------------------------------
# A whole corner
# --------------------------------------------------------------------------------------------------

def characterise(corner_name: str, cell_names: list[str], build: Path, workers: int | None = None,
                 params: dict | None = None) -> dict:
    """Characterise the cells at a corner. Returns {"header", "cells": {name: kit.Cell}, "results": {...}}."""
    params = params or load_params()
    c = corner(params, corner_name)
    if c["kind"] != "fresh":
        raise SpiceError(f"corner {corner_name}: kind {c['kind']!r} is not built yet")
    hdr, cells = kit.load_cells(cell_names)
    models = write_models(build, cells)
    tasks: list[TableTask] = []
    for cn in cell_names:
        cell = cells[cn]
        for arc in cell.arcs:
            for st in kit.side_states(cell, arc):
                for e in ("rise", "fall"):
                    tasks.append(TableTask(corner_name, cn, arc, e, st))
    netlists = {cn: write_netlist(build, corner_name, cells[cn]) for cn in cell_names}
    results = run_tables(tasks, hdr, cells, params, models, netlists, build, workers)
    per_cell = assemble(tasks, results, hdr, cells, cell_names, float(c["vdd_V"]), params["capacitance"])
    return {"header": hdr, "cells": cells, "corner": c, "results": per_cell,
            "cache": {"hits": sum(1 for r in results if r and r.get("_cache") == "hit"), "runs": len(results)}}
