"""Overhead benchmark on one arc table against the CPU budget (*overtime-ccs: method*, "Checks and budgets"): CPU of the
whole characterisation <= 1.3 x the sum of ngspice's own analysis times. A benchmark, not a timed test; it fails only
when a run or a figure fails.

(a) The project's one-process deck (.control block, `alter` per point), uncached, with `rusage time` after each
    `tran`; without a reset between points ngspice prints a running total, so the last figure is the sum.
    CPU = RUSAGE_CHILDREN + RUSAGE_SELF deltas.
(b) One process per point loading the full model library (.lib combined/sky130.lib.spice tt), same circuit,
    top-level .tran/.meas, run sequentially on the grid's corners and centre and extrapolated to the grid. A
    top-level .tran has no stop condition, so (b) runs each point's whole window.
"""
from __future__ import annotations

import datetime
import os
import re
import resource
from pathlib import Path

from . import characterise as ch
from . import corners, kit, measure
from .netlist import write_models, write_netlist
from .provenance import commit
from .spice import Job, SpiceError, ngspice_version, run_job

DELAY_MATCH_TOL_PS = 0.1          # (b) against (a): same model, same circuit
BUDGET_RATIO = 1.3                # CPU over analysis time
_ANALYSIS = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def analysis_seconds(text: str, expected: int | None = None) -> float:
    """ngspice's analysis time from its printed 'Total analysis time (seconds) = X' figures, which are running
    totals within one circuit: the last one. None, a count other than `expected`, or a total that falls, is an
    error."""
    figures = [float(x) for x in _ANALYSIS.findall(text)]
    if not figures:
        raise SpiceError("ngspice printed no 'Total analysis time (seconds)' figure")
    if expected is not None and len(figures) != expected:
        raise SpiceError(f"ngspice printed {len(figures)} analysis-time figures for {expected} analyses")
    if any(b < a for a, b in zip(figures, figures[1:])):
        raise SpiceError("ngspice's analysis-time figures are not a running total")
    return figures[-1]


def with_analysis_time(deck: str) -> str:
    """The deck with `rusage time` after each control-block `tran` line."""
    new, n = re.subn(r"^(tran\s[^\n]*)$", r"\1\nrusage time", deck, flags=re.M)
    if n == 0:
        raise SpiceError("deck has no control-block tran line")
    return new


def point_deck(deck: str, i: int, models: Path, lib: Path) -> str:
    """Point i of a rendered arc.sp deck on its own: the kit library section for the trimmed include, the point's
    values on the .param line, top-level .tran and .meas."""
    head, sep, rest = deck.partition("\n.control\n")
    block = re.search(r"^\* point %d:.*?(?=^\* point |^quit$)" % i, rest, re.M | re.S)
    if not sep or not block:
        raise SpiceError(f"point {i} not found in the deck")
    inc = f".include {models}\n"
    if head.count(inc) != 1:
        raise SpiceError("trimmed model include not found in the deck")
    head = head.replace(inc, f".lib {lib} {kit.MODEL_SECTION}\n")
    b = block.group(0)
    cl = re.search(r"^alter cload (\S+)$", b, re.M)
    pwl = re.search(r"^alter @vin\[pwl\] = \[ ([^\]]+) \]$", b, re.M)
    if not cl or not pwl:
        raise SpiceError(f"point {i}: alter lines for the load and the input ramp not found")
    head, n1 = re.subn(r"^(Cload \S+ 0 )\S+$", r"\g<1>" + cl.group(1), head, flags=re.M)
    head, n2 = re.subn(r"^(Vin \S+ 0 )PWL\([^)]*\)$", r"\g<1>PWL(" + pwl.group(1) + ")", head, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise SpiceError("Cload or Vin line not found in the deck")
    lines = block.group(0).splitlines()
    sim = ["." + ln for ln in lines if ln.startswith(("tran ", "meas "))]
    if len(sim) != 3:
        raise SpiceError(f"point {i}: expected one tran and two meas lines, found {len(sim)}")
    return head + "\n" + lines[0] + "\n" + "\n".join(sim) + "\n.end\n"


def reduce_point(spec: dict, meas: dict, run_dir: Path) -> dict:
    """(b)'s result: the point's delay and transition from ngspice's measures; a missing one is an error."""
    i = spec["i"]
    for k in (f"delay{i}", f"trans{i}"):
        if k not in meas:
            raise SpiceError(f"point {i}: measure {k} missing from ngspice output (deck in {run_dir})")
    return {"delay_s": meas[f"delay{i}"], "trans_s": meas[f"trans{i}"]}


def run_point(deck: str, i: int, run_dir: Path) -> dict:
    """One (b) point through the project's runner, uncached; a retry would distort its CPU, so it is an error."""
    res = run_job(Job(f"bench point {i}", deck, "overtime.bench:reduce_point", {"i": i}), run_dir, None)
    if res["_retries"]:
        raise SpiceError(f"(b) point {i} needed {res['_retries']} retries: its CPU figure covers more than one run")
    return res


def _cpu() -> tuple[float, float]:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime, c.ru_utime + c.ru_stime


def run(build: Path, cell: str, corner: str) -> str:
    params = corners.load_params()
    if corners.corner(params, corner)["kind"] != "fresh":
        raise SpiceError(f"corner {corner}: only fresh corners are built")
    load1, build = os.getloadavg()[0], build.resolve()
    hdr, cells = kit.load_cells([cell])
    c, arc = cells[cell], cells[cell].arcs[0]
    task = ch.TableTask(corner, cell, arc, "fall", kit.side_states(c, arc)[0])
    models = write_models(build, cells)
    job = ch.table_job(task, hdr, c, params, models, write_netlist(build, corner, c))
    (n1, n2), deck_a = job.spec["shape"], job.deck
    npts = n1 * n2

    # (a) the project's way, uncached
    job.deck = with_analysis_time(deck_a)
    s0, c0 = _cpu()
    res_a = measure.complete(run_job(job, build / "run" / "a", None), job.name)
    s1, c1 = _cpu()
    if res_a["_retries"]:
        raise SpiceError(f"(a) needed {res_a['_retries']} retries: its analysis figures cover only the last try")
    ana = analysis_seconds((build / "run" / "a" / "ngspice.out").read_text(), expected=npts)
    py_a, sp_a = s1 - s0, c1 - c0
    cpu_a, budget = py_a + sp_a, "within" if (py_a + sp_a) / ana <= BUDGET_RATIO else "OVER"

    # (b) one process per point with the full model library, on the grid's corners and centre
    picks = sorted({0, n2 - 1, (n1 - 1) * n2, npts - 1, (n1 // 2) * n2 + n2 // 2})
    lib = kit.combined_lib_path()
    cpu_b, d_ps, t_ps = {}, {}, {}
    for i in picks:
        deck_b = point_deck(deck_a, i, models, lib)
        s0, c0 = _cpu()
        rb = run_point(deck_b, i, build / "run" / f"b{i}")
        s1, c1 = _cpu()
        cpu_b[i], pa = (s1 - s0) + (c1 - c0), res_a["points"][i]
        d_ps[i], t_ps[i] = (abs(rb[k] - pa[k]) * 1e12 for k in ("delay_s", "trans_s"))
    total_b = sum(cpu_b.values()) / len(cpu_b) * npts
    worst = max(d_ps, key=d_ps.get)
    match = "match" if d_ps[worst] <= DELAY_MATCH_TOL_PS else "MISMATCH"
    now = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    return "\n".join([
        f"cell      {cell}", f"corner    {corner}", f"table     {task.name} (first arc, output fall, first side state)",
        f"points    {npts} ({n1} slews x {n2} loads)",
        "(a) one process per table, trimmed models, uncached",
        f"  CPU total            {cpu_a:8.3f} s (ngspice {sp_a:.3f} s + Python {py_a:.3f} s)",
        f"  ngspice analysis sum {ana:8.3f} s ({npts} figures; ngspice 45 clocks them as elapsed time)",
        f"  ratio CPU / analysis {cpu_a / ana:8.3f}   (budget <= {BUDGET_RATIO}, {budget})",
        f"  per-point CPU        {cpu_a / npts:8.3f} s",
        f"(b) one process per point, .lib {lib} {kit.MODEL_SECTION}, sequential, whole window (no stop)",
        "  per-point CPU s      " + "  ".join(f"p{i} {cpu_b[i]:.3f}" for i in picks),
        f"  {npts}-point total      {total_b:8.3f} s EXTRAPOLATED from {len(picks)} points (mean x {npts})",
        f"  ratio (b) / (a)      {total_b / cpu_a:8.3f}",
        f"  |delay (b) - (a)|    max {d_ps[worst]:.4f} ps at p{worst} (limit {DELAY_MATCH_TOL_PS} ps: {match}); "
        f"|transition| max {max(t_ps.values()):.4f} ps",
        f"ngspice   {ngspice_version()}", f"date      {now}", f"commit    {commit()}",
        f"load avg  {load1:.2f} (1 min, at start)",
    ])
