"""overtime: command line. Each sub-command is one flow step; see the README."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def cmd_characterise(a) -> int:
    from . import characterise as ch
    from . import liberty, provenance

    params = ch.load_params()
    corners = a.corner or [c["name"] for c in params["corner"]]
    cells = ch.cell_set(a.set)
    build = Path(a.build)
    for cn in corners:
        t0 = time.time()
        out = ch.characterise(cn, cells, build, a.jobs, params)
        comment = (f"Written by overtime characterise --set {a.set} --corner {cn} (commit {provenance.commit()}); "
                   f"every value from this project's ngspice runs")
        libdir = build / "lib" / a.set / cn
        for f in libdir.glob("*.lib") if libdir.is_dir() else []:
            f.unlink()
        cobj = out["corner"]
        for name in cells:
            liberty.write_library(libdir / f"{name}.lib", liberty.library_name(cn, name), out["header"], cobj,
                                  [out["cells"][name]], out["results"], comment)
        liberty.write_thinning(libdir / liberty.THINNING_FILE, [out["cells"][n] for n in cells], out["results"],
                               out["header"])
        liberty.write_library(build / "lib" / a.set / "merged" / f"{cn}.lib", liberty.library_name(cn),
                              out["header"], cobj, [out["cells"][n] for n in cells], out["results"], comment)
        print(f"[characterise] {cn}: {len(cells)} cells, {out['cache']['runs']} tables "
              f"({out['cache']['hits']} from cache) in {time.time() - t0:.1f} s -> {libdir}", file=sys.stderr)
    return 0


def cmd_check(a) -> int:
    from . import characterise as ch
    from .checks import charge

    params = ch.load_params()
    corners = a.corner or [c["name"] for c in params["corner"]]
    build = Path(a.build)
    rc = 0
    if a.what in ("charge", "all"):
        files = [f for cn in corners for f in sorted((build / "lib" / a.set / cn).glob("*.lib"))]
        rep = charge.check_files(files, expected_cells=len(ch.cell_set(a.set)) * len(corners))
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1
    if a.what == "pending":
        from .checks import pending
        rep = pending.check(ROOT / "signoff" / "pending", ch.cell_set(a.set))
        print(rep.text(a.verbose))
        return 0 if rep.ok else 1
    if a.what in ("map", "all"):
        from .checks import map as cmap
        rep = cmap.check(build / "lib" / a.set / "merged", corners, sorted((ROOT / "tests/cases/map").glob("*.v")),
                         build / "map" / a.set)
        print(rep.text(a.verbose))
        rc |= 0 if rep.ok else 1
    return rc


def cmd_bench(a) -> int:
    from . import bench
    print(bench.run(Path(a.build), a.cell, a.corner))
    return 0


def cmd_converge(a) -> int:
    from . import characterise as ch
    from . import converge

    corners = a.corner or [c["name"] for c in ch.load_params()["corner"]]
    table, worst = converge.study(corners, ch.cell_set(a.set), Path(a.build), a.jobs)
    print(table)
    ok = worst < converge.LIMIT_PS
    print(f"\nlargest move {worst:.3f} ps (limit < {converge.LIMIT_PS} ps): {'PASS' if ok else 'FAIL'}")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="overtime", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("characterise", help="characterise a cell set at corners and write Liberty")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append")
    p.add_argument("-j", "--jobs", type=int, default=None, help="workers (default: the cores)")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_characterise)
    p = sub.add_parser("check", help="the project's own checks on written Liberty")
    p.add_argument("what", choices=["charge", "map", "all", "pending"])
    p.add_argument("-v", "--verbose", action="store_true", help="print passed items too")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append")
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_check)
    p = sub.add_parser("bench", help="overhead benchmark on one table (not a timed test)")
    p.add_argument("--cell", default="sky130_fd_sc_hd__xnor2_1")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--build", default=str(ROOT / "build" / "bench"))
    p.set_defaults(fn=cmd_bench)
    p = sub.add_parser("converge", help="convergence study of the simulation settings (architecture 9.1)")
    p.add_argument("--set", default="sample")
    p.add_argument("--corner", action="append", help="a corner (repeat; default: every corner built)")
    p.add_argument("-j", "--jobs", type=int, default=None)
    p.add_argument("--build", default=str(ROOT / "build"))
    p.set_defaults(fn=cmd_converge)
    a = ap.parse_args(argv)
    return a.fn(a)


if __name__ == "__main__":
    sys.exit(main())
