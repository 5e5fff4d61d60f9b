"""Direct ngspice runs at the unseen points of the `ccs_sta` gate: the netlist the library came from, driving each
point's pi net, measured at the driver pin (*overtime-ccs: method*, "CCS timing at unseen points")."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from . import kit
from .characterise import TableTask, deck_number, levels, pick_slowest, point_timing
from .measure import INPUT_CROSSING_TOL_S
from .spice import Job, SpiceError, render, run_jobs


def find_arc(cell: kit.Cell, key: str) -> kit.Arc:
    for arc in cell.arcs:
        if arc.key == key:
            return arc
    raise SpiceError(f"{cell.name} has no arc {key}")


def check_netlist(path: Path, cell: kit.Cell) -> None:
    """The netlist must define the cell with the kit's port order, so that the deck's instance line connects every
    pin where the library says it is."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{cell.name}: netlist missing: {path}")
    text = path.read_text(errors="replace")
    m = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise SpiceError(f"{path}: no .subckt {cell.name}")
    if m.group(1).split() != list(cell.ports):
        raise SpiceError(f"{path}: {cell.name} ports {m.group(1).split()}, the kit's are {cell.ports}")
    if not re.search(r"^\.ends\b", text[m.end():], re.M | re.I):
        raise SpiceError(f"{path}: .subckt {cell.name} has no .ends")


# --------------------------------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------------------------------

def group_points(points) -> dict[tuple[str, str, str, str], list]:
    """The points by (corner, cell, arc, output edge), in their given order; every side state of an arc without
    `when` simulates them all."""
    out: dict[tuple[str, str, str, str], list] = {}
    seen = set()
    for p in points:
        if p.id in seen:
            raise SpiceError(f"unseen point {p.id} given twice")
        seen.add(p.id)
        if p.edge not in ("rise", "fall"):
            raise SpiceError(f"{p.id}: output edge {p.edge!r} is neither rise nor fall")
        out.setdefault((p.corner, p.cell, p.arc, p.edge), []).append(p)
    return out


def sensitising_states(cell: kit.Cell, arc: kit.Arc, points) -> list[dict[str, int]]:
    """The side states the arc's table was taken over; a point drawn for any other state is an error."""
    states = kit.side_states(cell, arc)
    labels = {kit.state_label(s) for s in states}
    for p in points:
        if kit.state_label(p.side) not in labels:
            raise SpiceError(f"{p.id}: side state {p.state} does not sensitise {arc.key} "
                             f"(its states: {sorted(labels)})")
    return states


def point_job(corner_name: str, cell: kit.Cell, arc: kit.Arc, out_edge: str, state: dict[str, int], points,
              hdr: kit.Header, params: dict, models: Path, netlist: Path, step_scale: float = 1.0) -> Job:
    """One ngspice process: the points of one arc and output edge, one after another, in one side state; every
    point's largest step times step_scale."""
    task = TableTask(corner_name, cell.name, arc, out_edge, state)
    lv = levels(task, hdr, cell, params)
    c, vdd, e_in, e_out = lv.corner, lv.vdd, lv.in_edge, lv.out_edge
    in_lo, in_hi, span, in_th, out_th = lv.in_lo_pct, lv.in_hi_pct, lv.span, lv.in_th, lv.out_th
    cmax, tstart, v_from, v_to, v_first, v_second = lv.cmax, lv.tstart_s, lv.v_from, lv.v_to, lv.v_first, lv.v_second
    sim = params["sim"]

    # the input reaches its delay threshold after in_th of a rising ramp, after (1 - in_th) of a falling one
    reached = in_th if e_in == "rise" else 1.0 - in_th
    blocks, spec_points, cost = [], [], 0.0
    for i, p in enumerate(points):
        slew_s, c2_f, c1_f = p.slew_ns * 1e-9, p.c2_pF * 1e-12, p.c1_pF * 1e-12
        if not (slew_s > 0 and c2_f > 0 and c1_f >= 0 and p.rpi_ohm > 0):
            raise SpiceError(f"{p.id}: slew {p.slew_ns} ns, c2 {p.c2_pF} pF, rpi {p.rpi_ohm} ohm, c1 {p.c1_pF} pF "
                             f"is not a driver and pi net")
        t = point_timing(slew_s, c2_f + c1_f, hdr, cmax, params, vdd, e_in, e_out, arc.pin)
        tmax = t.tmax_s * step_scale
        cost += (tstart + t.tramp_s + 8 * t.tau_s) / tmax
        blocks.append(render("unseen_point.sp", i=i, id=p.id, slew_lib=deck_number(slew_s / hdr.time_s),
                             c2_lib=deck_number(c2_f / hdr.cap_f), c1_lib=deck_number(c1_f / hdr.cap_f),
                             c2_f=deck_number(c2_f), c1_f=deck_number(c1_f), rpi_ohm=deck_number(p.rpi_ohm),
                             v_from=deck_number(v_from), v_to=deck_number(v_to), tstart_s=deck_number(tstart),
                             tramp_end_s=deck_number(tstart + t.tramp_s), stop=t.stop, tstep_s=deck_number(tmax),
                             tstop_s=deck_number(t.tstop_s), tmax_s=deck_number(tmax), pin=arc.related_pin, out=arc.pin,
                             vin_th=deck_number(in_th * vdd), vout_th=deck_number(out_th * vdd), in_edge=e_in, out_edge=e_out,
                             vslew_from=deck_number(v_first), vslew_to=deck_number(v_second)))
        spec_points.append({"i": i, "id": p.id, "tramp_s": t.tramp_s,
                            "t_in_threshold_s": tstart + reached * t.tramp_s})
    if not blocks:
        raise SpiceError(f"{task.name}: no points")

    first = points[0]
    side = "\n".join(f"V{pin} {pin} 0 {deck_number(vdd if v else 0.0)}" for pin, v in sorted(state.items()))
    label = task.state_label
    deck = render("unseen.sp", cell=cell.name, arc=arc.key, out_edge_word=f"{e_out} ({arc.pin})", in_edge_word=e_in,
                  pin=arc.related_pin, side=label, corner=corner_name, temp_C=deck_number(c["temp_C"]),
                  vdd_V=deck_number(vdd), slew_lo_pct=deck_number(in_lo), slew_hi_pct=deck_number(in_hi), slew_span=deck_number(span),
                  in_th_pct=deck_number(in_th * 100), out_th_pct=deck_number(out_th * 100), models=models, netlist=netlist,
                  options=sim["options"], tstart_s=deck_number(tstart), side_sources=side, v_from=deck_number(v_from),
                  v_to=deck_number(v_to), tramp0_end_s=deck_number(tstart + spec_points[0]["tramp_s"]),
                  ports=" ".join(cell.ports), out=arc.pin, c20_f=deck_number(first.c2_pF * 1e-12),
                  rpi0_ohm=deck_number(first.rpi_ohm), c10_f=deck_number(first.c1_pF * 1e-12), points="\n".join(blocks))
    spec = {"vectors": {}, "group": [corner_name, cell.name, arc.key, out_edge], "state": label,
            "points": spec_points}
    return Job(f"{task.name}/unseen", deck, "overtime.spice:reduce_vectors", spec, [], cost)


def direct_jobs(points, hdr: kit.Header, cells: dict[str, kit.Cell], params: dict, models: Path,
                netlists: dict[tuple[str, str], Path], step_scale: float = 1.0) -> list[Job]:
    """The jobs of the points: one per (corner, cell, arc, output edge, side state), every sensitising state of
    the arc, each on the netlist of its (corner, cell)."""
    jobs = []
    for (corner_name, cell_name, arc_key, edge), pts in group_points(points).items():
        if cell_name not in cells:
            raise SpiceError(f"{pts[0].id}: cell {cell_name} not loaded")
        cell = cells[cell_name]
        arc = find_arc(cell, arc_key)
        if (corner_name, cell_name) not in netlists:
            raise SpiceError(f"{pts[0].id}: no netlist for {cell_name} at {corner_name}")
        netlist = Path(netlists[(corner_name, cell_name)]).resolve()
        check_netlist(netlist, cell)
        for state in sensitising_states(cell, arc, pts):
            jobs.append(point_job(corner_name, cell, arc, edge, state, pts, hdr, params, models, netlist,
                                  step_scale))
    return jobs


# --------------------------------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------------------------------

def point_measures(job: Job, result: dict) -> dict[str, dict]:
    """{point id: {"delay_s", "slew_s" (the measured time, not yet derated)}} of one run. A missing or non-finite
    measure, or an input that crossed its threshold away from the intended ramp's crossing, is an error."""
    meas = result["measures"]
    out = {}
    for p in job.spec["points"]:
        i = p["i"]
        for k in (f"tin{i}", f"delay{i}", f"trans{i}"):
            if k not in meas or not np.isfinite(meas[k]):
                raise SpiceError(f"{job.name}: measure {k} ({p['id']}) missing from ngspice output")

        # a point whose `alter` of the ramp did not take effect would carry another point's edge
        if abs(meas[f"tin{i}"] - p["t_in_threshold_s"]) > INPUT_CROSSING_TOL_S:
            raise SpiceError(f"{job.name}: {p['id']}: input crossed its threshold at {meas[f'tin{i}']:.6g} s, "
                             f"the ramp asks for {p['t_in_threshold_s']:.6g} s")
        out[p["id"]] = {"delay_s": meas[f"delay{i}"], "trans_s": meas[f"trans{i}"]}
    return out


def slowest(states: dict[str, dict]) -> str:
    """The label of the state with the largest delay (the first of equal ones), as the table takes it per grid
    point; a missing or NaN delay is an error."""
    labels = list(states)
    if not labels:
        raise SpiceError("no side state to pick from")
    for label in labels:
        if "delay_s" not in states[label]:
            raise SpiceError(f"side state {label}: no delay")
    try:
        k = int(pick_slowest([np.array([states[label]["delay_s"]], dtype=float) for label in labels])[0])
    except ValueError as e:
        raise SpiceError(f"side states {labels}: {e}") from e
    return labels[k]


def reduce_direct(points, jobs: list[Job], results: list[dict], slew_derate: float) -> dict[str, dict]:
    """{point id: {"delay_s", "slew_s", "state", "states": {label: {"delay_s", "slew_s"}}}}: every state's delay
    and slew at the driver pin (slew as the library's, the measured time / slew_derate), and the slowest state's
    as the point's reference. A point that a state's run did not give is an error."""
    if len(jobs) != len(results):
        raise SpiceError(f"{len(jobs)} jobs but {len(results)} results")
    per_point: dict[str, dict[str, dict]] = {}
    for job, result in zip(jobs, results):
        label = job.spec["state"]
        for pid, m in point_measures(job, result).items():
            states = per_point.setdefault(pid, {})
            if label in states:
                raise SpiceError(f"{pid}: side state {label} run twice")
            states[label] = {"delay_s": m["delay_s"], "slew_s": m["trans_s"] / slew_derate}
    out = {}
    for key, pts in group_points(points).items():
        labels = {job.spec["state"] for job in jobs if tuple(job.spec["group"]) == key}
        for p in pts:
            states = per_point.get(p.id, {})
            if not labels or set(states) != labels:
                raise SpiceError(f"{p.id}: side states {sorted(states)} measured, {sorted(labels)} run")
            pick = slowest(states)
            out[p.id] = {"delay_s": states[pick]["delay_s"], "slew_s": states[pick]["slew_s"], "state": pick,
                         "states": states}
    return out


# ngspice 45 can stop a transient with "Timestep too small" on a rounding remainder next to a breakpoint (seen at
# the ramp's start of an aged controlled-source netlist, 4.8e-25 s); the same point with a 10 % smaller largest step
# runs. The reference is then taken at a finer step than the tables, never a coarser one.
STEP_RETRY_SCALE = 0.9
STEP_RETRIES = 2
RETRIED = ("SpiceError", "WindowShort")


def run_direct(points, hdr: kit.Header, cells: dict[str, kit.Cell], params: dict, models: Path,
               netlists: dict[tuple[str, str], Path], build: Path, workers: int | None = None) -> dict[str, dict]:
    """Run the points' decks in the runner's pool and cache, and reduce them (reduce_direct). A run that fails is
    run again with every largest step STEP_RETRY_SCALE times smaller, at most STEP_RETRIES times; a run that still
    fails is an error."""
    jobs = direct_jobs(points, hdr, cells, params, models, netlists)
    results = run_jobs(jobs, Path(build), workers, tolerate=RETRIED)
    scale = 1.0
    for _ in range(STEP_RETRIES):
        again = [k for k, r in enumerate(results) if "_error" in r]
        if not again:
            break
        scale *= STEP_RETRY_SCALE
        retry = [direct_jobs([p for p in points if p.id in {q["id"] for q in jobs[k].spec["points"]}], hdr, cells,
                             params, models, netlists, scale) for k in again]
        retry = [next(j for j in js if j.spec["state"] == jobs[k].spec["state"]) for k, js in zip(again, retry)]
        for k, job, r in zip(again, retry, run_jobs(retry, Path(build), workers, tolerate=RETRIED)):
            jobs[k], results[k] = job, r
    failed = [f"{jobs[k].name}: {r['_error']}" for k, r in enumerate(results) if "_error" in r]
    if failed:
        raise SpiceError(f"{len(failed)} of {len(jobs)} runs failed after {STEP_RETRIES} tries with smaller "
                         "steps:\n" + "\n".join(failed))
    return reduce_direct(points, jobs, results, hdr.slew_derate)
