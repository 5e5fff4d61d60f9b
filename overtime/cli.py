"""overtime: command line. Each sub-command is one flow step; see the README."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AXES = ROOT / "params" / "axes.toml"
CHECK_ALL = ("charge", "idvg", "map", "ccs_sta", "receiver")          # what `overtime check all` runs


def corner_netlists(params: dict, corner_names: list[str], cells: list[str], build: Path,
                    workers: int | None = None) -> dict[str, dict[str, Path]]:
    """Every cell's netlist at every corner: the kit's subckt at a fresh corner, the ageing steps' aged netlist at
    an aged one. A corner of another kind gets none (the characteriser refuses it)."""
    from . import ageing, kit
    from .corners import corner
    from .netlist import write_netlist

    entries = [corner(params, name) for name in corner_names]
    out = {}
    kit_cells = None
    step1 = None
    for c in entries:
        if c["kind"] == "fresh":
            kit_cells = kit_cells or kit.load_cells(cells)[1]
            out[c["name"]] = {cn: write_netlist(build, c["name"], kit_cells[cn]) for cn in cells}
        elif c["kind"] == "aged":
            step1 = step1 or ageing.mission(cells, build, workers)       # step 1 once for every aged corner
            out[c["name"]] = ageing.prepare(c, cells, build, workers, step1)
    return out


def cmd_characterise(a) -> int:
    from . import characterise as ch
    from . import liberty, provenance
    from .corners import cell_set, load_params

    params = load_params()
    corners = a.corner or [c["name"] for c in params["corner"]]
    cells = cell_set(a.set)
    build = Path(a.build)
    t0 = time.time()
    netlists = corner_netlists(params, corners, cells, build, a.jobs)
    outs = ch.characterise_corners(corners, cells, build, netlists, a.jobs, params)
    print(f"[characterise] {len(corners)} corner(s) in {time.time() - t0:.1f} s", file=sys.stderr)
    left_out = liberty.load_left_out()
    edges_left_out = liberty.load_edges_left_out()
    receiver_left_out = liberty.load_receiver_left_out()
    for cn in corners:
        out = outs[cn]
        comment = (f"Written by overtime characterise --set {a.set} --corner {cn} (commit {provenance.commit()}); "
                   f"every value from this project's ngspice runs")
        libdir = build / "lib" / a.set / cn
        for f in libdir.glob("*.lib") if libdir.is_dir() else []:
            f.unlink()
        cobj = out["corner"]
        dropped = liberty.left_out_at(left_out, cn)
        edges_dropped = liberty.left_out_at(edges_left_out, cn)
        receivers_dropped = liberty.receiver_left_out_at(receiver_left_out, cn)
        for name in cells:
            liberty.write_library(libdir / f"{name}.lib", liberty.library_name(cn, name), out["header"], cobj,
                                  [out["cells"][name]], out["results"], comment, dropped, receivers_dropped,
                                  edges_dropped)
        liberty.write_thinning(libdir / liberty.THINNING_FILE, [out["cells"][n] for n in cells], out["results"],
                               out["header"], dropped | edges_dropped)
        liberty.write_points(libdir / liberty.POINTS_FILE, [out["cells"][n] for n in cells], out["results"],
                             out["header"])
        liberty.write_receiver(libdir / liberty.RECEIVER_FILE, [out["cells"][n] for n in cells], out["results"],
                               out["header"])
        liberty.write_screen(libdir / liberty.SCREEN_FILE, out["screen"])
        liberty.write_library(build / "lib" / a.set / "merged" / f"{cn}.lib", liberty.library_name(cn),
                              out["header"], cobj, [out["cells"][n] for n in cells], out["results"], comment,
                              dropped, receivers_dropped, edges_dropped)

        # the checks measure a left-out group or edge on a library that still has it
        liberty.write_library(build / "lib" / a.set / "merged_full" / f"{cn}.lib", liberty.library_name(cn),
                              out["header"], cobj, [out["cells"][n] for n in cells], out["results"],
                              comment + "; every output_current and receiver group, for the ccs_sta and receiver "
                              "checks only")
        every_group = frozenset((n, ar, e) for n in cells for ar in out["results"][n]["arcs"] for e in ("rise", "fall"))
        liberty.write_library(build / "lib" / a.set / "merged_nldm" / f"{cn}.lib", liberty.library_name(cn),
                              out["header"], cobj, [out["cells"][n] for n in cells], out["results"],
                              comment + "; every arc edge and no output_current group, for the ccs_sta check only",
                              every_group, receivers_dropped)
        screened = {(r.cell, r.arc, r.out_edge) for r in out["screen"]}
        print(f"[characterise] {cn}: {len(cells)} cells, {out['cache']['runs']} state tables "
              f"({out['cache']['hits']} from cache) -> {libdir}; {len(screened)} tables screened at "
              f"{len(out['screen'])} state points", file=sys.stderr)
    return 0


def cmd_age(a) -> int:
    """Steps 1 to 3 of the ageing flow for aged corners: profile, stress, injection -> build/netlists/CORNER/."""
    from . import ageing
    from .corners import cell_set, corner, load_params

    params = load_params()
    aged = [c["name"] for c in params["corner"] if c["kind"] == "aged"]
    corners = a.corner or aged
    cells = cell_set(a.set)
    step1 = ageing.mission(cells, Path(a.build), a.jobs)
    for cn in corners:
        c = corner(params, cn)
        t0 = time.time()
        nets = ageing.prepare(c, cells, Path(a.build), a.jobs, step1)
        print(f"[age] {cn}: {len(nets)} aged netlists in {time.time() - t0:.1f} s -> "
              f"{Path(a.build) / 'netlists' / cn}; requests {ageing.requests_path(Path(a.build), cn)}",
              file=sys.stderr)
    return 0


def cmd_report(a) -> int:
    from . import liberty, report
    from .corners import cell_set

    build = Path(a.build)
    cells = cell_set(a.set)
    model = a.model
    src, crd = f"tt_125C_1v80_10y_{model}_source", f"tt_125C_1v80_10y_{model}_card"
    if a.what == "devices":
        from . import ageing, profile

        prof_params, prof = ageing.mission(cells, build)
        alphas = {cn: {} for cn in cells}
        for level in report.ALPHA_LEVELS_V:
            for cn in cells:
                for dev, alpha in profile.alphas_at(prof[cn], level).items():
                    alphas[cn].setdefault(dev, {})[level] = alpha
        text = report.device_table(build, cells, f"overtime report devices --set {a.set}", alphas,
                                   float(prof_params["V_stress_V"]))
        out = ROOT / "reports" / "devices.md"
    elif a.what == "screening":
        text = screening_study(a, build)
        out = ROOT / "reports" / "screening.md"
    elif a.what == "reference":
        corner = "tt_025C_1v80"
        rows = report.read_reference(build / "signoff" / f"ageing-{a.set}" / "models" / f"reference.{corner}.csv")
        every = report.kit_median_per_cell([dict(r, cell="all") for r in rows])["all"]
        text = report.reference_text(report.kit_median_per_cell(rows), every, corner,
                                     f"overtime report reference --set {a.set}", a.set)
        out = ROOT / "reports" / f"reference_{a.set}.md"
    else:
        lib = build / "lib" / a.set
        pts = {cn: report.read_points(lib / cn / liberty.POINTS_FILE) for cn in (src, crd, "tt_125C_1v80")}
        stats = report.method_difference(pts[crd], pts[src], pts["tt_125C_1v80"])
        per_cell = {}
        for cell in cells:
            sub = {k: {kk: v for kk, v in pts[cn].items() if kk[0] == cell} for k, cn in
                   (("card", crd), ("source", src), ("fresh", "tt_125C_1v80"))}
            per_cell[cell] = report.method_difference(sub["card"], sub["source"], sub["fresh"])
        text = report.methods_text(stats, per_cell, crd, src, "tt_125C_1v80",
                                   f"overtime report methods --set {a.set} --model {model}")
        out = ROOT / "reports" / f"methods_{model}.md"
    if a.print_only:
        print(text)
    else:
        out.write_text(text)
        print(f"[report] {out}", file=sys.stderr)
    return 0


def screening_study(a, build: Path) -> str:
    """Every side state at every grid point of the table with the most states of each multi-state cell of the set
    (or of the arc given with --arc) at the corners asked for, against the tables and screens of the set's build,
    and the screen counts of those corners."""
    import numpy as np

    from . import characterise as ch
    from . import kit, liberty, report
    from .corners import cell_set, corner, load_params
    from .netlist import write_models

    params = load_params()
    names = cell_set(a.set)
    strays = sorted(set(a.cell or []) - set(names))
    if strays:
        raise SystemExit(f"ERROR {', '.join(strays)} not in the {a.set} set")
    corners = a.corner or [c["name"] for c in params["corner"]]
    for cn in corners:
        try:
            corner(params, cn)
        except KeyError as e:
            raise SystemExit(f"ERROR {e.args[0]}") from e
    hdr, cells = ch.load_cells(names)
    chosen = [n for n in names if not a.cell or n in a.cell]
    if a.arc:
        if len(chosen) != 1:
            raise SystemExit("ERROR --arc goes with exactly one --cell")
        arcs = {chosen[0]: a.arc}
    else:
        arcs = report.largest_tables({n: [(x.key, len(kit.side_states(cells[n], x))) for x in cells[n].arcs]
                                      for n in chosen})
        if not arcs:
            raise SystemExit(f"ERROR no cell of {', '.join(chosen)} has an arc with more than one side state")
    tables = {}
    for name, key in arcs.items():
        arc = next((x for x in cells[name].arcs if x.key == key), None)
        if arc is None:
            raise SystemExit(f"ERROR {name} has no arc {key}")
        states = kit.side_states(cells[name], arc)
        if len(states) < 2:
            raise SystemExit(f"ERROR {name} {key} has one side state: there is nothing to screen")
        tables[name] = (arc, states)

    # every state on the whole grid, every corner in one pool
    nets = {}
    for cn in corners:
        for name in tables:
            netlist = build / "netlists" / cn / f"{name}.sp"
            if not netlist.is_file():
                raise SystemExit(f"ERROR {netlist} missing: run `overtime characterise --set {a.set}` first")
            nets[(cn, name)] = netlist.resolve()
    models = write_models(build, cells)
    edges = ("rise", "fall")
    tasks = [ch.TableTask(cn, name, arc, e, st) for cn in corners for name, (arc, states) in tables.items()
             for e in edges for st in states]
    results = ch.run_tables(tasks, hdr, cells, params, models, nets, build, a.jobs)

    # each table against the build's screen and written values
    keep_s = float(params["side_states"]["keep_within_ps"]) * 1e-12
    lib = build / "lib" / a.set
    studies, screens = [], {}
    for cn in corners:
        screens[cn] = report.read_screen(lib / cn / liberty.SCREEN_FILE)
        written = report.read_points(lib / cn / liberty.POINTS_FILE)
        for name, (arc, _) in tables.items():
            for e in edges:
                grid = getattr(arc, e)
                shape = (len(grid.index_1), len(grid.index_2))
                runs = {}
                for t, r in zip(tasks, results):
                    if (t.corner, t.cell, t.out_edge) != (cn, name, e):
                        continue
                    trans = np.array(ch.point_values(t.name, r["points"], "trans_s")) / hdr.slew_derate
                    runs[t.state_label] = {"delay_s": np.array(ch.point_values(t.name, r["points"], "delay_s"))
                                           .reshape(shape), "transition_s": trans.reshape(shape)}
                try:
                    kept = report.kept_of(screens[cn], name, arc.key, e, list(runs))
                    table = report.written_table(written, name, arc, e, grid.index_1, grid.index_2)
                    study = report.screen_study(runs, kept, table, keep_s, len(ch.screen_points(grid)))
                except ValueError as err:
                    raise SystemExit(f"ERROR {cn}: {err}") from err
                studies.append({"corner": cn, "cell": name, "arc": arc.key, "edge": e,
                                "index_1": grid.index_1, "index_2": grid.index_2, **study})

    # the screen's counts over the set's every table
    grid_points = {(c.name, x.key, e): len(getattr(x, e).index_1) * len(getattr(x, e).index_2)
                   for c in cells.values() for x in c.arcs for e in edges}
    counts = {cn: report.screen_counts(screens[cn], grid_points) for cn in corners}
    command = (f"overtime report screening --set {a.set}" + "".join(f" --corner {c}" for c in (a.corner or []))
               + "".join(f" --cell {c}" for c in (a.cell or [])) + (f" --arc {a.arc}" if a.arc else ""))
    return report.screening_text(studies, counts, command, a.set, bool(a.arc), len(tasks),
                                 float(params["side_states"]["keep_within_ps"]))


def cmd_refine(a) -> int:
    """Grid refinement -> params/axes.toml; with --check-only, the between-point check of its axes as they stand."""
    from . import refine
    from .corners import cell_set, load_params

    params = load_params()
    corners = a.corner or [c["name"] for c in params["corner"]]
    cells = cell_set(a.set)
    strays = sorted(set(a.cell or []) - set(cells))
    if strays:
        print(f"ERROR {', '.join(strays)} not in the {a.set} set", file=sys.stderr)
        return 1
    cells = [c for c in cells if c in a.cell] if a.cell else cells
    t0 = time.time()
    nets = corner_netlists(params, corners, cells, Path(a.build), a.jobs)
    cmd = (f"overtime refine --set {a.set}" + "".join(f" --corner {c}" for c in (a.corner or []))
           + "".join(f" --cell {c}" for c in (a.cell or [])))
    if a.check_only:
        tables, ran = refine.check_axes(corners, cells, Path(a.build), nets, a.jobs, AXES)
        text, ok = refine.check_text(tables, corners, cmd + " --check-only", AXES, ran)
        print(text + f"in {time.time() - t0:.0f} s")
        return 0 if ok else 1
    tables, rounds = refine.refine(corners, cells, Path(a.build), nets, a.jobs,
                                   log=lambda m: print(m, file=sys.stderr))
    out = Path(a.out)
    text = refine.axes_text(tables, corners, cmd, rounds)
    if a.cell:
        text = refine.merge_axes(text, out, cells)
    candidate = Path(a.build) / "refine" / "axes.toml"
    try:
        refine.write_axes(text, out, candidate, cells)
    except (OSError, ValueError) as e:
        print(f"[refine] {out} not written, the unseen points do not serve the refined axes: {e}\n"
              f"Draw them on the new axes with `overtime unseen --set {a.set} --axes {candidate}` and run "
              "this command again (its runs come from the cache).", file=sys.stderr)
        return 1
    left = [t for t in tables.values() if t.missed]
    print(f"[refine] {len(tables)} tables, {sum(1 for t in tables.values() if len(t.i1) > 7 or len(t.i2) > 7)} "
          f"refined, {len(left)} still past half the bound, in {time.time() - t0:.0f} s -> {out}", file=sys.stderr)
    return 0


def cmd_check(a) -> int:
    from .checks import charge
    from .corners import cell_set, corner, load_params

    params = load_params()
    corners = a.corner or [c["name"] for c in params["corner"]]
    build = Path(a.build)
    rc = 0
    wanted = CHECK_ALL if a.what == "all" else (a.what,)
    if a.draft_left_out and a.what not in ("ccs_sta", "receiver"):
        print("ERROR --draft-left-out goes with `check ccs_sta` or `check receiver` alone")
        return 1
    ran = set()
    if "charge" in wanted:
        ran.add("charge")
        files = [f for cn in corners for f in sorted((build / "lib" / a.set / cn).glob("*.lib"))]
        from . import liberty
        rep = charge.check_files(files, expected_cells=len(cell_set(a.set)) * len(corners),
                                 left_out=liberty.load_left_out() + liberty.load_edges_left_out())
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1
    if "idvg" in wanted:
        ran.add("idvg")
        from .checks import idvg
        aged = [cn for cn in corners if corner(params, cn)["kind"] == "aged"]
        if aged or a.what == "idvg":
            rep = idvg.check(aged, cell_set(a.set), build)
            print(rep.text(a.verbose))
            rc |= 0 if rep.ok else 1
    if a.what == "pending":
        from .checks import pending
        rep = pending.check(ROOT / "signoff" / "pending", cell_set(a.set))
        print(rep.text(a.verbose))

        # gates with no check yet
        try:
            gates = pending.gates_text(CHECK_ALL)
        except ValueError as e:
            print(f"ERROR {e}")
            return 1
        print()
        print(gates)
        return 0 if rep.ok else 1
    if "map" in wanted:
        ran.add("map")
        from .checks import map as cmap
        rep = cmap.check(build / "lib" / a.set / "merged", corners, sorted((ROOT / "tests/cases/map").glob("*.v")),
                         build / "map" / a.set, build / "lib" / a.set / "merged_full")
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1

    if "ccs_sta" in wanted:
        ran.add("ccs_sta")
        from .checks import ccs_sta
        rep = ccs_sta.run(a.set, corners, build, ROOT / "signoff" / "pending", a.jobs,
                          draft=Path(a.draft_left_out) if a.draft_left_out else None)
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1

    if "receiver" in wanted:
        ran.add("receiver")
        from .checks import receiver
        rep = receiver.run(a.set, corners, build, ROOT / "signoff" / "pending", a.jobs,
                           draft=Path(a.draft_left_out) if a.draft_left_out else None)
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1

    # a name in CHECK_ALL with no branch above would drop off the printed list of unbuilt gates
    if set(wanted) - ran:
        print(f"ERROR no check runs for {', '.join(sorted(set(wanted) - ran))}")
        rc = 1
    return rc


def cmd_unseen(a) -> int:
    """Draw the unseen points of the `ccs_sta` gate -> tests/cases/unseen/points.toml."""
    from . import provenance, unseen
    from .characterise import load_cells
    from .corners import cell_set, load_params

    settings = unseen.load_settings()
    corners = [c["name"] for c in load_params()["corner"]]
    cells = load_cells(cell_set(a.set), Path(a.axes))[1]
    points = unseen.draw(cells, corners, settings)
    axes = "" if Path(a.axes).resolve() == AXES.resolve() else f" --axes {a.axes}"
    rpis = ", ".join(f"{r:g}" for r in settings["top_rpi_ohm"])
    header = [f"Generated by `overtime unseen --set {a.set}{axes}` (overtime/unseen.py) at commit "
              f"{provenance.commit()}; do not edit by hand.",
              f"Seed {settings['seed']} and {settings['points_per_arc']} points per (corner, cell, arc, output edge, "
              f"side state), from params/unseen.toml: one in each",
              "corner cell of the grid, the rest anywhere. Then the group's shielded points "
              f"({settings['shielded_points_per_arc']}): a slew in the",
              "first slew interval, a total load in the last load interval, c2 at c2_share_min of it and rpi at",
              f"rpi_max_ohm. Then its top points, one per rpi of top_rpi_ohm ({rpis}",
              f"ohm): a slew in the first slew interval, a total load of top_load_fraction "
              f"({settings['top_load_fraction']:g}) of index_2[-1] and",
              "c2 at c2_share_min of it. Each group draws from its own generator keyed by its names, so adding a cell",
              "or corner moves no other group.",
              "slew_ns is the input_net_transition; c2_pF sits at the driver pin, c1_pF at the far end of rpi_ohm.",
              "These points are never used to build or refine a table (overtime.unseen.select refuses a point on a",
              "grid index or an interval midpoint of today's axes)."]
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(unseen.points_text(points, header))
    print(f"[unseen] {len(points)} points in {len({p.group for p in points})} groups -> {out}", file=sys.stderr)
    return 0


def cmd_bench(a) -> int:
    from . import bench
    print(bench.run(Path(a.build), a.cell, a.corner))
    return 0


def cmd_converge(a) -> int:
    from . import converge
    from .corners import cell_set, load_params

    # the settings are studied at the fresh corners: an aged netlist is the same kit devices with shifted
    # thresholds, simulated with the same settings
    corners = a.corner or [c["name"] for c in load_params()["corner"] if c["kind"] == "fresh"]
    table, worst = converge.study(corners, cell_set(a.set), Path(a.build), a.jobs)
    print(table)
    ok = worst < converge.LIMIT_PS
    print(f"\nlargest move {worst:.3f} ps (limit < {converge.LIMIT_PS} ps): {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


def build_lock(build: Path):
    """An exclusive lock on a build folder, held while the returned file stays open; None when another process
    holds it. Two commands that run ngspice on one build would share its run folders (build/run/wN) and spoil each
    other's runs, so the second one must stop at once."""
    import fcntl

    build.mkdir(parents=True, exist_ok=True)
    f = open(build / "run.lock", "w")
    try:
        fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        f.close()
        return None
    return f


def runs_ngspice(a) -> bool:
    """Whether a command may run ngspice in its build's run folders."""
    if a.cmd == "check":
        return a.what != "pending"
    if a.cmd == "report":
        return a.what not in ("methods", "reference")
    return a.cmd in ("characterise", "age", "refine", "converge", "bench")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="overtime", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("characterise", help="characterise a cell set at corners and write Liberty")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append")
    p.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores)")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_characterise)
    p = sub.add_parser("age", help="ageing flow steps 1-3 (profile, stress, injection) for aged corners")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append", help="an aged corner (repeat; default: every aged corner)")
    p.add_argument("-j", "--jobs", type=int, default=None)
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_age)
    p = sub.add_parser("refine", help="grid refinement of the set's tables -> params/axes.toml")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append", help="a corner (repeat; default: every corner built)")
    p.add_argument("-j", "--jobs", type=int, default=None)
    p.add_argument("--cell", action="append",
                   help="refine only this cell of the set (repeat); the other tables of --out are kept")
    p.add_argument("--out", default=str(ROOT / "params" / "axes.toml"))
    p.add_argument("--check-only", action="store_true",
                   help="judge the between points of params/axes.toml as they stand and print the misses; "
                        "nothing is refined or written")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_refine)
    p = sub.add_parser("report",
                       help="reports/devices.md (every stress model), reports/methods_MODEL.md, "
                            "reports/screening.md or reports/reference_SET.md from the build")
    p.add_argument("what", choices=["devices", "methods", "screening", "reference"])
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append",
                   help="screening: a corner of the study (repeat; default: every corner of the parameters)")
    p.add_argument("--cell", action="append", help="screening: a cell of the set to study (repeat; default: all)")
    p.add_argument("--arc", help="screening: with one --cell, this arc instead of the one with the most states")
    p.add_argument("-j", "--jobs", type=int, default=None)
    p.add_argument("--model", default="logtime", choices=["logtime", "powerlaw", "dcworst"],
                   help="the stress model of `methods`")
    p.add_argument("--print-only", action="store_true", help="print instead of writing under reports/")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_report)
    p = sub.add_parser("check", help="the project's own checks on written Liberty")
    p.add_argument("what", choices=["charge", "map", "idvg", "ccs_sta", "receiver", "all", "pending"])
    p.add_argument("-j", "--jobs", type=int, default=None, help="workers of the ngspice runs (default: the cores)")
    p.add_argument("--draft-left-out", metavar="FILE",
                   help="ccs_sta, receiver: write the groups or models this run finds missing to FILE and "
                        "FILE.pending, to commit by hand")
    p.add_argument("-v", "--verbose", action="store_true", help="print passed items too")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_check)
    p = sub.add_parser("unseen", help="draw the unseen points of the ccs_sta gate -> tests/cases/unseen/points.toml")
    p.add_argument("--set", default="sample")
    p.add_argument("--out", default=str(ROOT / "tests" / "cases" / "unseen" / "points.toml"))
    p.add_argument("--axes", default=str(AXES), help="the axes to draw on (default params/axes.toml)")
    p.set_defaults(fn=cmd_unseen)
    p = sub.add_parser("bench", help="overhead benchmark on one table (not a timed test)")
    p.add_argument("--cell", default="sky130_fd_sc_hd__xnor2_1")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--build", default=str(ROOT / "build" / "bench"))
    p.set_defaults(fn=cmd_bench)
    p = sub.add_parser("converge", help="convergence study of the simulation settings")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append", help="a corner (repeat; default: every corner built)")
    p.add_argument("-j", "--jobs", type=int, default=None)
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_converge)
    a = ap.parse_args(argv)
    lock = None
    if runs_ngspice(a):
        lock = build_lock(Path(a.build))
        if lock is None:
            print(f"ERROR another overtime command is running on {a.build}; its run folders would be shared",
                  file=sys.stderr)
            return 1
    try:
        return a.fn(a)
    finally:
        if lock is not None:
            lock.close()


if __name__ == "__main__":
    sys.exit(main())
