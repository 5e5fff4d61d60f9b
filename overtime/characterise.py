"""Characterisation on the netlists the caller gives: one arc-table deck per (corner, cell, arc, output edge, side
state), side states screened at five points of each table, the largest delay and the largest transition of the
kept states per grid point, pin capacitance by charge over swing, receiver capacitances."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import kit
from .corners import corner, load_params
from .netlist import write_models
from .spice import Job, SpiceError, render, run_jobs

ROOT = Path(__file__).resolve().parent.parent

# --------------------------------------------------------------------------------------------------
# Index axes: the kit's, or the refined ones of params/axes.toml
# --------------------------------------------------------------------------------------------------

AXES = ROOT / "params" / "axes.toml"


def load_axes(path: Path = AXES) -> dict[tuple[str, str, str], kit.Table]:
    """The refined axes {(cell, arc key, edge): Table}; no file means none. A table listed twice, an axis that does not
    strictly increase, or an unknown edge is an error."""
    path = Path(path)
    if not path.is_file():
        return {}
    out = {}
    for t in tomllib.loads(path.read_text()).get("table", []):
        key = (t["cell"], t["arc"], t["edge"])
        if t["edge"] not in ("rise", "fall"):
            raise ValueError(f"{path}: edge {t['edge']!r} of {key} is neither rise nor fall")
        if key in out:
            raise ValueError(f"{path}: {key} listed twice")
        i1, i2 = np.array(t["index_1"], dtype=float), np.array(t["index_2"], dtype=float)
        for ax in (i1, i2):
            if ax.size < 2 or np.any(np.diff(ax) <= 0):
                raise ValueError(f"{path}: an axis of {key} does not strictly increase")
        out[key] = kit.Table(i1, i2)
    return out


def apply_axes(cells: dict[str, kit.Cell], axes: dict[tuple[str, str, str], kit.Table]) -> None:
    """Put the refined axes on the cells' arcs. A refined axis keeps every kit point (refinement only adds
    interval midpoints); one that does not, or an entry that names no table of the cells, is an error."""
    used = set()
    for c in cells.values():
        for arc in c.arcs:
            for edge in ("rise", "fall"):
                key = (c.name, arc.key, edge)
                if key not in axes:
                    continue
                old, new = getattr(arc, edge), axes[key]
                for a, b in ((old.index_1, new.index_1), (old.index_2, new.index_2)):
                    if not all(np.any(np.isclose(x, b, rtol=1e-9, atol=0)) for x in a):
                        raise ValueError(f"refined axes of {key} drop a kit point")
                setattr(arc, edge, new)
                used.add(key)
    extra = [k for k in axes if k[0] in cells and k not in used]
    if extra:
        raise ValueError(f"refined axes name no table of the cells: {extra[:3]}")


def load_cells(names: list[str], axes_path: Path = AXES) -> tuple[kit.Header, dict[str, kit.Cell]]:
    """The kit's cells with the refined axes of params/axes.toml where it has them."""
    hdr, cells = kit.load_cells(names)
    apply_axes(cells, load_axes(axes_path))
    return hdr, cells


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
    only: list[tuple[int, int]] | None = None      # some (slew index, load index) points only (refinement)

    @property
    def in_edge(self) -> str:
        if self.arc.sense == "positive_unate":
            return self.out_edge
        if self.arc.sense == "negative_unate":
            return "fall" if self.out_edge == "rise" else "rise"
        raise SpiceError(f"{self.name}: {self.arc.sense} arcs are not built (no input edge follows from the sense)")

    @property
    def state_label(self) -> str:
        return kit.state_label(self.state)

    @property
    def name(self) -> str:
        return f"{self.corner}/{self.cell}/{self.arc.key}/{self.out_edge}/{self.state_label}"


def capacitance_point(grid: kit.Table, hdr: kit.Header, cap_cfg: dict) -> tuple[int, int]:
    """The (slew index, load index) of the pin-capacitance point ([capacitance] slew_ns, load_pF) in a table's
    grid; a grid without that point is an error."""
    at = []
    for axis, value in ((grid.index_1, cap_cfg["slew_ns"] * 1e-9 / hdr.time_s),
                        (grid.index_2, cap_cfg["load_pF"] * 1e-12 / hdr.cap_f)):
        hit = np.flatnonzero(np.isclose(np.asarray(axis, dtype=float), value, rtol=1e-6, atol=0))
        if hit.size != 1:
            raise SpiceError(f"the capacitance point {value:g} is not on the axis {list(axis)}")
        at.append(int(hit[0]))
    return at[0], at[1]


def _settle_at(grid: kit.Table, hdr: kit.Header, cap_cfg: dict) -> list[int]:
    """The capacitance point of a deck's grid, where the reduction checks that the pin has settled; a partial grid
    without it (refinement's between points) gets [-1, -1], which no point matches: no capacitance is taken from
    such a run (assemble, which takes it, refuses a grid without the point)."""
    try:
        return list(capacitance_point(grid, hdr, cap_cfg))
    except SpiceError:
        return [-1, -1]


def deck_number(x: float) -> str:
    """A number of a deck, to the kit's 6 significant digits."""
    return f"{x:.6g}"


def max_step(tramp_s: float, tau_s: float, sim: dict) -> float:
    """The largest internal step of a point: the output edge's time scale over steps_per_event, floored at
    tmax_floor_ps. The output edge lasts about the output time constant tau when the input is fast, and about
    step_ramp_fraction of the input ramp when a slow input drags it; it is never slower than the larger of the two.
    The step follows that edge, not the ramp: a slow ramp into a light load gives a fast output edge."""
    edge = max(tau_s, sim["step_ramp_fraction"] * tramp_s)
    return max(edge / sim["steps_per_event"], sim["tmax_floor_ps"] * 1e-12)


@dataclass(frozen=True)
class PointTiming:
    tramp_s: float             # full input ramp
    tau_s: float               # output time-constant estimate
    tstop_s: float             # the window's end, or the ceiling of a point that stops early
    tmax_s: float              # largest internal step
    stop: str                  # the point's `stop when` line, or a comment when it has none


def stop_level(params: dict, vdd: float, out_edge: str) -> float:
    """The output voltage at which a point stops: stop_moved_frac of the swing along the output edge."""
    sim = params["sim"]
    if not params["current"]["end_moved_frac"] < sim["stop_moved_frac"] < 1:
        raise SpiceError(f"stop_moved_frac {sim['stop_moved_frac']} is not between the vector's end "
                         f"({params['current']['end_moved_frac']}) and 1")
    return (sim["stop_moved_frac"] if out_edge == "rise" else 1.0 - sim["stop_moved_frac"]) * vdd


def point_timing(slew_s: float, load_f: float, hdr: kit.Header, cmax: float, params: dict, vdd: float,
                 in_edge: str, out_edge: str, node: str, window_scale: float = 1.0,
                 stops: bool = True) -> PointTiming:
    """The transient of one point (input slew and load in SI, cmax the output pin's max_capacitance in library
    units): its full ramp, window, ceiling, largest step and stop line. The table decks and the unseen-point decks
    both take it from here. The stop watches `node`, the output pin."""
    sim = params["sim"]
    th = hdr.thresholds
    span = (th[f"slew_upper_threshold_pct_{in_edge}"] - th[f"slew_lower_threshold_pct_{in_edge}"]) / 100.0
    tstart = sim["tstart_ps"] * 1e-12
    v_stop = stop_level(params, vdd, out_edge)
    tramp = slew_s * hdr.slew_derate / span
    tau = sim["tau_at_max_capacitance_ps"] * 1e-12 * (load_f + sim["cap_offset_fF"] * 1e-15) / \
        (cmax * hdr.cap_f)
    window = window_scale * (sim["window_factor"] * tau + sim["margin_ps"] * 1e-12)
    tstop = tstart + tramp + window * (sim["stop_ceiling_windows"] if stops else 1.0)
    if stops:
        stop = (f"stop when time > {deck_number(tstart + tramp)} when v({node}) "
                f"{'>' if out_edge == 'rise' else '<'} {deck_number(v_stop)}")
    else:
        stop = "* the pin-capacitance point runs its whole window"
    return PointTiming(tramp, tau, tstop, max_step(tramp, tau, sim), stop)


@dataclass(frozen=True)
class Levels:
    """The corner, edges, thresholds and voltages that a deck of one arc and output edge is built from."""
    corner: dict
    vdd: float
    in_edge: str
    out_edge: str
    in_lo_pct: float           # the input's slew thresholds
    in_hi_pct: float
    span: float                # their distance, as a share of the swing
    in_th: float               # delay thresholds, as a share of VDD
    out_th: float
    cmax: float                # the output pin's max_capacitance, library units
    tstart_s: float
    v_from: float              # the input ramp
    v_to: float
    v_first: float             # the output's slew thresholds in time order along its edge
    v_second: float


def levels(task: TableTask, hdr: kit.Header, cell: kit.Cell, params: dict) -> Levels:
    c = corner(params, task.corner)
    vdd = float(c["vdd_V"])
    th = hdr.thresholds
    e_in, e_out = task.in_edge, task.out_edge
    lo_pct, hi_pct = th[f"slew_lower_threshold_pct_{e_out}"], th[f"slew_upper_threshold_pct_{e_out}"]
    in_lo, in_hi = th[f"slew_lower_threshold_pct_{e_in}"], th[f"slew_upper_threshold_pct_{e_in}"]
    return Levels(c, vdd, e_in, e_out, in_lo, in_hi, (in_hi - in_lo) / 100.0,
                  th[f"input_threshold_pct_{e_in}"] / 100.0, th[f"output_threshold_pct_{e_out}"] / 100.0,
                  kit.max_capacitance(cell, task.arc.pin), params["sim"]["tstart_ps"] * 1e-12,
                  *((0.0, vdd) if e_in == "rise" else (vdd, 0.0)),
                  (lo_pct if e_out == "rise" else hi_pct) / 100.0 * vdd,
                  (hi_pct if e_out == "rise" else lo_pct) / 100.0 * vdd)


def table_job(task: TableTask, hdr: kit.Header, cell: kit.Cell, params: dict, models: Path, netlist: Path,
              only: list[tuple[int, int]] | None = None) -> Job:
    """The deck of one table; `only` (or the task's own) restricts it to some (slew index, load index) points
    (convergence study, grid refinement)."""
    only = only if only is not None else task.only
    lv = levels(task, hdr, cell, params)
    c, vdd, e_in, e_out = lv.corner, lv.vdd, lv.in_edge, lv.out_edge
    in_lo, in_hi, span, in_th, out_th = lv.in_lo_pct, lv.in_hi_pct, lv.span, lv.in_th, lv.out_th
    cmax, tstart, v_from, v_to = lv.cmax, lv.tstart_s, lv.v_from, lv.v_to
    sim = params["sim"]
    grid = task.arc.rise if e_out == "rise" else task.arc.fall
    stop_level(params, vdd, e_out)
    settle_at = _settle_at(grid, hdr, params["capacitance"])
    points, spec_points, steps = [], [], []
    i = 0
    for si, s in enumerate(grid.index_1):
        for li, ld in enumerate(grid.index_2):
            if only is not None and (si, li) not in only:
                continue
            slew_s = float(s) * hdr.time_s
            load_f = float(ld) * hdr.cap_f
            stops = [si, li] != settle_at
            timing = point_timing(slew_s, load_f, hdr, cmax, params, vdd, e_in, e_out, task.arc.pin,
                                  task.window_scale, stops)
            tramp, tau, tstop, tmax, stop = (timing.tramp_s, timing.tau_s, timing.tstop_s, timing.tmax_s,
                                             timing.stop)

            # pool order: a point that stops is costed to about 8 tau after its ramp
            steps.append((tstart + tramp + 8 * tau if stops else tstop, tmax))
            points.append(render("arc_point.sp", i=i, slew_lib=deck_number(s), load_lib=deck_number(ld),
                                 tstart_s=deck_number(tstart), tramp_end_s=deck_number(tstart + tramp),
                                 v_from=deck_number(v_from), v_to=deck_number(v_to),
                                 cload_f=deck_number(load_f), tstep_s=deck_number(tmax), tstop_s=deck_number(tstop), tmax_s=deck_number(tmax),
                                 pin=task.arc.related_pin, out=task.arc.pin, vin_th=deck_number(in_th * vdd),
                                 vout_th=deck_number(out_th * vdd), in_edge=e_in, out_edge=e_out,
                                 vslew_from=deck_number(lv.v_first), vslew_to=deck_number(lv.v_second), stop=stop))
            spec_points.append({"i": i, "slew_s": slew_s, "load_F": load_f, "tramp_s": tramp, "at": [si, li],
                                "tstop_s": float(deck_number(tstop))})
            i += 1
    side = "\n".join(f"V{p} {p} 0 {deck_number(vdd if v else 0.0)}" for p, v in sorted(task.state.items()))
    ports = " ".join(cell.ports)
    deck = render("arc.sp", cell=cell.name, arc=task.arc.key, out_edge_word=f"{e_out} ({task.arc.pin})",
                  in_edge_word=e_in, pin=task.arc.related_pin, side=task.state_label, corner=task.corner,
                  temp_C=deck_number(c["temp_C"]), vdd_V=deck_number(vdd), slew_lo_pct=deck_number(in_lo), slew_hi_pct=deck_number(in_hi),
                  slew_span=deck_number(span), models=models, netlist=netlist, options=sim["options"],
                  tstart_s=deck_number(tstart), side_sources=side, v_from=deck_number(v_from), v_to=deck_number(v_to),
                  tramp0_end_s=deck_number(tstart + spec_points[0]["tramp_s"]), cload0_f=deck_number(spec_points[0]["load_F"]),
                  ports=ports, out=task.arc.pin, points="\n".join(points))
    spec = {"vdd_V": vdd, "out_edge": e_out, "in_edge": e_in, "pin": task.arc.related_pin, "out": task.arc.pin,
            "points": spec_points, "tstart_s": tstart, "in_th_frac": in_th,
            "in_far_frac": (in_hi if e_in == "rise" else in_lo) / 100.0, "current": params["current"],
            "pin_charge_tail_frac": params["capacitance"]["tail_fraction"],
            "settle_at": settle_at,
            "settled_tolerance": params["capacitance"]["settled_tolerance"],
            "shape": [len(grid.index_1), len(grid.index_2)]}
    # the work: about one internal step of at most tmax per point and per tmax of simulated time
    cost = sum(float(tstop_s) / float(tmax_s) for tstop_s, tmax_s in steps)
    return Job(task.name, deck, "overtime.measure:reduce_arc_table", spec, [f"p{k}.raw" for k in range(i)], cost)


# --------------------------------------------------------------------------------------------------
# Slowest side state
# --------------------------------------------------------------------------------------------------

def pick_slowest(values: list[np.ndarray], quantity: str = "delay") -> np.ndarray:
    """Per grid point, the index of the state with the largest value (the first of equal ones). A NaN is an
    error, never a fast or slow value."""
    if not values:
        raise ValueError("no side state to pick from")
    stack = np.stack([np.asarray(v, dtype=float) for v in values])
    if not np.all(np.isfinite(stack)):
        raise ValueError(f"a side state's {quantity} is not finite")
    return np.argmax(stack, axis=0)


def point_values(task_name: str, points: list[dict], key: str) -> list[float]:
    """One measured quantity of every point of a run; a point without it is an error."""
    lost = [tuple(p["at"]) for p in points if key not in p]
    if lost:
        raise SpiceError(f"{task_name}: no {key} at {lost[:3]}")
    return [float(p[key]) for p in points]


def screen_points(grid: kit.Table) -> list[tuple[int, int]]:
    """The (slew index, load index) points of a side-state screen: the grid's four corners and its centre (the
    lower middle index of an axis with an even count)."""
    n1, n2 = len(grid.index_1), len(grid.index_2)
    pts = [(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), ((n1 - 1) // 2, (n2 - 1) // 2)]
    return list(dict.fromkeys(pts))


def kept_states(delays: dict[str, np.ndarray], transitions: dict[str, np.ndarray],
                keep_within_s: float) -> list[str]:
    """The states a screen keeps ({state: its values at the screen points, in one order}, delays and written
    transitions): each state whose delay or transition is the largest at some screened point, or within
    keep_within_s of the largest there, in the order of `delays`. A state without transitions, a missing or
    non-finite value, or states screened at different numbers of points, is an error."""
    if not delays:
        raise ValueError("no side state to screen")
    if set(transitions) != set(delays):
        raise ValueError(f"transitions of states {list(transitions)}, delays of {list(delays)}")
    near = []
    for quantity, values in (("delay", delays), ("transition", transitions)):
        stack = np.stack([np.asarray(values[label], dtype=float) for label in delays])
        if stack.ndim != 2 or stack.shape[1] == 0:
            raise ValueError("the side states were not screened at one set of points")
        if not np.all(np.isfinite(stack)):
            raise ValueError(f"a side state's screened {quantity} is not finite")
        near.append(stack >= stack.max(axis=0) - keep_within_s)
    if near[0].shape != near[1].shape:
        raise ValueError("the delays and transitions were screened at different points")
    keep = near[0].any(axis=1) | near[1].any(axis=1)
    return [label for label, k in zip(delays, keep) if k]


@dataclass(frozen=True)
class ScreenRow:
    """One state at one screened point of one table, as `screen.csv` records it."""
    corner: str
    cell: str
    arc: str
    out_edge: str
    state: str
    at: tuple[int, int]
    slew: float                # library units, as index_1
    load: float                # as index_2
    delay_s: float
    trans_s: float             # as written: the measured time over the slew derate
    kept: bool


def screen(groups: dict[tuple, tuple[kit.Arc, list[dict[str, int]]]], hdr: kit.Header, cells: dict[str, kit.Cell],
           params: dict, models: Path, netlists: dict, build: Path,
           workers: int | None = None) -> tuple[dict[tuple, list[dict[str, int]]], list[ScreenRow]]:
    """Screen the side states of each table {(corner, cell, arc key, output edge): (arc, states)}: a table with
    more than one state runs each at screen_points() and keeps kept_states() of them; a table with one state keeps
    it unscreened. Returns the kept states per table, in the given order, and the screened rows."""
    keep_s = float(params["side_states"]["keep_within_ps"]) * 1e-12
    tasks, owners = [], []
    for key, (arc, states) in groups.items():
        if len(states) < 2:
            continue
        grid = arc.rise if key[3] == "rise" else arc.fall
        for st in states:
            tasks.append(TableTask(key[0], key[1], arc, key[3], st, only=screen_points(grid)))
            owners.append(key)
    results = run_tables(tasks, hdr, cells, params, models, netlists, build, workers) if tasks else []

    # (point, delay, written transition) of every state screened
    got_all: dict[tuple, dict[str, list[tuple[tuple[int, int], float, float]]]] = {}
    for key, t, r in zip(owners, tasks, results):
        delays = point_values(t.name, r["points"], "delay_s")
        trans = [x / hdr.slew_derate for x in point_values(t.name, r["points"], "trans_s")]
        got_all.setdefault(key, {})[t.state_label] = [(tuple(p["at"]), d, tr)
                                                      for p, d, tr in zip(r["points"], delays, trans)]
    kept, rows = {}, []
    for key, (arc, states) in groups.items():
        if len(states) < 2:
            kept[key] = list(states)
            continue
        got = got_all.get(key, {})
        lost = [kit.state_label(st) for st in states if kit.state_label(st) not in got]
        if lost:
            raise SpiceError(f"{'/'.join(key)}: no screen result for state {', '.join(lost)}")
        ats = [p[0] for p in next(iter(got.values()))]
        for label, pts in got.items():
            if [p[0] for p in pts] != ats:
                raise SpiceError(f"{'/'.join(key)}: state {label} was screened at {[p[0] for p in pts]}, "
                                 f"not {ats}")
        try:
            labels = kept_states({label: [p[1] for p in pts] for label, pts in got.items()},
                                 {label: [p[2] for p in pts] for label, pts in got.items()}, keep_s)
        except ValueError as e:
            raise SpiceError(f"{'/'.join(key)}: {e}") from e
        kept[key] = [st for st in states if kit.state_label(st) in labels]
        grid = arc.rise if key[3] == "rise" else arc.fall
        for label, pts in got.items():
            rows += [ScreenRow(*key, label, at, float(grid.index_1[at[0]]), float(grid.index_2[at[1]]), d, tr,
                               label in labels) for at, d, tr in pts]
    return kept, rows


# --------------------------------------------------------------------------------------------------
# Tables from results
# --------------------------------------------------------------------------------------------------

def assemble(tasks: list[TableTask], results: list[dict], hdr: kit.Header, cells: dict[str, kit.Cell],
             cell_names: list[str], vdd: float, cap_cfg: dict) -> dict[str, dict]:
    """The tables of each arc and output edge and the input pins' capacitances, from the reduced results of the
    table runs (tasks[k] gave results[k]). Per grid point, cell_rise/cell_fall take the state with the largest
    delay and rise/fall_transition the state with the largest transition, which can be another one; the output
    current, C1 and C2 come with the delay's state (the point's "state", the transition's is
    "transition_state")."""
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
        delays = [np.array(point_values(t.name, r["points"], "delay_s")).reshape(shape) for t, r in items]
        trans = [np.array(point_values(t.name, r["points"], "trans_s")).reshape(shape) / hdr.slew_derate
                 for t, r in items]
        by_delay = pick_slowest(delays).ravel()
        by_trans = pick_slowest(trans, "transition").ravel()
        every_trans = np.stack(trans).reshape(len(items), -1)
        pts = []
        for n, _ in enumerate(items[0][1]["points"]):
            k, m = int(by_delay[n]), int(by_trans[n])
            p = dict(items[k][1]["points"][n])
            p["state"], p["transition_state"] = items[k][0].state_label, items[m][0].state_label
            pts.append(p)
        table = {"index_1": grid.index_1, "index_2": grid.index_2, "in_edge": items[0][0].in_edge,
                 "delay_s": np.array([p["delay_s"] for p in pts]).reshape(shape),
                 "trans_s": every_trans[by_trans, np.arange(by_trans.size)].reshape(shape),
                 "c1_F": np.array([p["c1_F"] for p in pts]).reshape(shape),
                 "c2_F": np.array([p["c2_F"] for p in pts]).reshape(shape),
                 "points": pts, "states": sorted({t.state_label for t, _ in items})}
        per_cell[cn]["arcs"].setdefault(akey, {"arc": arc})[edge] = table
        # input-pin charge of every state's run at the capacitance point, kept for the pin capacitance (the
        # reduction has made sure that the pin had settled there: see overtime.measure.reduce_arc_table)
        for t, r in items:
            si, li = capacitance_point(grid, hdr, cap_cfg)
            n = si * shape[1] + li
            p = r["points"][n]
            if list(p["at"]) != [si, li]:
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
        per_cell[cn]["receiver"] = receiver_tables(cells[cn], per_cell[cn]["arcs"], hdr, cap_cfg)
    return per_cell


# --------------------------------------------------------------------------------------------------
# Receiver capacitances
# --------------------------------------------------------------------------------------------------

# The receiver check's bound, 2 % of the lag the pin adds; a timing-level table whose C1 or C2 differs from its
# pin's table by more than this somewhere on its grid is written into its timing() group.
RECEIVER_BOUND_FRAC = 0.02


def receiver_tables(cell: kit.Cell, arcs: dict, hdr: kit.Header, cap_cfg: dict) -> dict[tuple[str, str], dict]:
    """The pin-level receiver tables of a cell, {(input pin, input edge): table}, and the timing-level choice on
    every arc table (its "receiver_spread" and "receiver_timing" keys). A pin's table for an edge is the column at
    the capacitance point's load of one arc table whose input has that pin and edge: of several, the one with the
    largest mean C1 + C2, the heaviest for the driver (the first of equal ones). An input pin and edge with no arc
    table is an error."""
    out = {}
    for pin in cell.inputs:
        for edge in ("rise", "fall"):
            best = None
            for akey, ar in arcs.items():
                if ar["arc"].related_pin != pin:
                    continue
                for out_edge in ("rise", "fall"):
                    tb = ar[out_edge]
                    if tb["in_edge"] != edge:
                        continue
                    grid = ar["arc"].rise if out_edge == "rise" else ar["arc"].fall
                    j = capacitance_point(grid, hdr, cap_cfg)[1]
                    score = float(np.mean(tb["c1_F"][:, j] + tb["c2_F"][:, j]))
                    if best is None or score > best[0]:
                        n2 = len(tb["index_2"])
                        best = (score, {"arc": akey, "out_edge": out_edge, "index_1": np.asarray(tb["index_1"]),
                                        "load_index": j, "load_F": float(tb["index_2"][j]) * hdr.cap_f,
                                        "c1_F": tb["c1_F"][:, j].copy(), "c2_F": tb["c2_F"][:, j].copy(),
                                        "states": [tb["points"][i * n2 + j]["state"]
                                                   for i in range(len(tb["index_1"]))]})
            if best is None:
                raise SpiceError(f"{cell.name}/{pin}: no arc table with a {edge} input to take its receiver "
                                 "capacitances from")
            out[(pin, edge)] = best[1]
    for ar in arcs.values():
        for out_edge in ("rise", "fall"):
            tb = ar[out_edge]
            own = out[(ar["arc"].related_pin, tb["in_edge"])]
            spread = 0.0
            for k in ("c1_F", "c2_F"):
                ref = np.interp(np.asarray(tb["index_1"], dtype=float), own["index_1"], own[k])
                spread = max(spread, float(np.max(np.abs(tb[k] / ref[:, None] - 1.0))))
            tb["receiver_spread"] = spread
            tb["receiver_timing"] = spread > RECEIVER_BOUND_FRAC
    return out


# --------------------------------------------------------------------------------------------------
# Running the tables
# --------------------------------------------------------------------------------------------------

def _netlist(netlists: dict, task: TableTask) -> Path:
    """The netlist of a task's corner and cell: `netlists` is keyed by (corner, cell), or by cell when every task
    is of one corner."""
    if (task.corner, task.cell) in netlists:
        return netlists[(task.corner, task.cell)]
    if task.cell in netlists:
        return netlists[task.cell]
    raise KeyError(f"{task.name}: no netlist for cell {task.cell} at corner {task.corner}")


def run_tables(tasks: list[TableTask], hdr: kit.Header, cells: dict[str, kit.Cell], params: dict, models: Path,
               netlists: dict, build: Path, workers: int | None = None,
               only: list[tuple[int, int]] | None = None) -> list[dict]:
    """Run the table decks of the tasks (netlists by (corner, cell), or by cell for tasks of one corner). A point
    whose window was too short (its output had not finished the edge, or its input pin had not settled at the
    capacitance point: measure.reduce_arc_table lists it as short) is run again alone with a window
    window_retry_factor times longer, at most window_retries times, and merged into its table; a table that ngspice
    itself found short (a measure out of interval: which point is not known) is run again whole in the same way.
    What is still short after the last try is an error. The retries of every table run in one pool."""
    factor = float(params["sim"]["window_retry_factor"])
    results: list[dict | None] = [None] * len(tasks)
    # (task index, the points to run or None for the whole table (within `only`), window scale)
    todo: list[tuple[int, list[tuple[int, int]] | None, float]] = [(k, None, tasks[k].window_scale)
                                                                    for k in range(len(tasks))]
    for attempt in range(int(params["sim"]["window_retries"]) + 1):
        jobs = []
        for k, pts, scale in todo:
            t = replace(tasks[k], window_scale=scale)
            jobs.append(table_job(t, hdr, cells[t.cell], params, models, _netlist(netlists, t),
                                  pts if pts is not None else only))
        out = run_jobs(jobs, build, workers, tolerate=("WindowShort",))
        again = []
        for (k, pts, scale), r in zip(todo, out):
            if "_error" in r:
                again.append((k, pts, scale * factor))
                continue
            if results[k] is None:
                results[k] = r
            else:
                _merge(results[k], r)
            if r["short"]:
                again.append((k, [tuple(x["at"]) for x in r["short"]], scale * factor))
        todo = again
        if not todo:
            break
    if todo:
        raise SpiceError("window still too short after retries: "
                         + ", ".join(f"{tasks[k].name}" + (f" at {pts}" if pts else "") for k, pts, _ in todo))
    for r in results:
        r["short"] = []
    return results


def _merge(table: dict, retry: dict) -> None:
    """Put a retry's points into its table's result in place of the short ones, in grid order (row-major, as the
    deck runs them), and renumber them."""
    ats = {tuple(p["at"]) for p in retry["points"]}
    if ats & {tuple(p["at"]) for p in table["points"]}:
        raise SpiceError(f"a retried point was already in its table: {sorted(ats)}")
    table["points"] = sorted(table["points"] + retry["points"], key=lambda p: tuple(p["at"]))
    for n, p in enumerate(table["points"]):
        p["i"] = n


# --------------------------------------------------------------------------------------------------
# A whole corner
# --------------------------------------------------------------------------------------------------

def check_netlists(netlists: dict[str, dict[str, Path]], corner_names: list[str], cell_names: list[str]) -> None:
    """Every cell must have a netlist at every corner ({corner: {cell: path}}); a missing one is a ValueError."""
    missing = [f"{cn}/{cell}" for cn in corner_names for cell in cell_names if cell not in netlists.get(cn, {})]
    if missing:
        raise ValueError(f"no netlist given for {', '.join(missing)}")


def characterise(corner_name: str, cell_names: list[str], build: Path, netlists: dict[str, Path],
                 workers: int | None = None, params: dict | None = None) -> dict:
    """Characterise the cells at a corner on their netlists ({cell: path}). Returns {"header", "cells": {name:
    kit.Cell}, "results": {...}}."""
    return characterise_corners([corner_name], cell_names, build, {corner_name: netlists}, workers,
                                params)[corner_name]


def characterise_corners(corner_names: list[str], cell_names: list[str], build: Path,
                         netlists: dict[str, dict[str, Path]], workers: int | None = None,
                         params: dict | None = None) -> dict[str, dict]:
    """Characterise the cells at each corner on the netlists the caller wrote ({corner: {cell: path}}, every cell at
    every corner): the tables of all corners in one pool (so that no corner's last long table runs alone), then
    each corner's tables and pin capacitances. Returns {corner: {"header", "cells", "corner", "results",
    "cache"}}."""
    params = params or load_params()
    corners = [corner(params, cn) for cn in corner_names]
    for c in corners:
        if c["kind"] not in ("fresh", "aged"):
            raise SpiceError(f"corner {c['name']}: kind {c['kind']!r} is not built")
    check_netlists(netlists, corner_names, cell_names)
    hdr, cells = load_cells(cell_names)
    models = write_models(build, cells)
    paths = {(cn, cell): Path(netlists[cn][cell]).resolve() for cn in corner_names for cell in cell_names}
    groups = {(c["name"], cn, arc.key, e): (arc, kit.side_states(cells[cn], arc))
              for c in corners for cn in cell_names for arc in cells[cn].arcs for e in ("rise", "fall")}
    kept, screened = screen(groups, hdr, cells, params, models, paths, build, workers)
    tasks = [TableTask(key[0], key[1], arc, key[3], st) for key, (arc, _) in groups.items() for st in kept[key]]
    results = run_tables(tasks, hdr, cells, params, models, paths, build, workers)
    out = {}
    for c in corners:
        ks = [k for k, t in enumerate(tasks) if t.corner == c["name"]]
        res = [results[k] for k in ks]
        per_cell = assemble([tasks[k] for k in ks], res, hdr, cells, cell_names, float(c["vdd_V"]),
                            params["capacitance"])
        out[c["name"]] = {"header": hdr, "cells": cells, "corner": c, "results": per_cell,
                          "screen": [row for row in screened if row.corner == c["name"]],
                          "cache": {"hits": sum(1 for r in res if r and r.get("_cache") == "hit"), "runs": len(res)}}
    return out
