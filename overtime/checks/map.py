"""Check `map`: the merged library of each corner is usable by synthesis and by STA.

For every corner:
  * Yosys maps every design with `abc -liberty` on the corner's merged library. An item passes only when
    Yosys exits 0 with no warning of its own, the mapped netlist (`write_verilog -noattr -noexpr`, so any
    internal gate left over appears as an instance) holds at least one instance and only cells of that
    library, and `stat -json -liberty` agrees on the cell count and gives the design a positive area.
  * OpenSTA reads the merged library (`read_liberty`). The item passes only when `sta` exits 0, its log has
    no line with "Warning" or "Error", and the library it loaded holds every cell that the file declares.

A missing tool, library or design, and a run past the time limit, are errors: the check fails.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from . import Report

CELL_PREFIX = "sky130_fd_sc_hd__"
TIMEOUT_S = 600.0

# ABC's scorr prints this for any purely combinational network; it is about the design, not the library.
_ABC_COMBINATIONAL = 'ABC: Warning: The network is combinational'

_CELL_RE = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)
_IDENT = r'(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)'
_INST_RE = re.compile(rf'^  ({_IDENT})\s+(?:#\s*\(|({_IDENT})\s*\()')
_DECL_RE = re.compile(r'^  (?:input|output|inout|wire|reg|tri|supply0|supply1)\b.*;\s*$')
_ASSIGN_RE = re.compile(r'^  assign\s+.+;\s*$')


def _run(argv: list[str], env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run a tool in its own process group; on time-out kill the group (Yosys starts ABC as a child)."""
    with subprocess.Popen(argv, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, env=env, start_new_session=True) as proc:
        try:
            out, err = proc.communicate(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.communicate()
            raise
    return subprocess.CompletedProcess(argv, proc.returncode, out, err)


def _yosys_env() -> dict[str, str]:
    # Yosys' ABC hangs when TERM is unset or "dumb" and TMPDIR is long.
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env["TERM"] = "xterm"
    return env


def library_cells(lib: Path) -> set[str]:
    """Cell names that a Liberty file declares (a plain scan: the tools read the file themselves)."""
    return set(_CELL_RE.findall(lib.read_text(errors="replace")))


def netlist_cells(text: str, top: str) -> tuple[dict[str, int], list[str]]:
    """Instance counts by cell type in module `top` of a Yosys-written netlist, and the lines not understood.

    Written with `write_verilog -noattr -noexpr`: module items sit at two spaces; instance ports and
    parameters deeper. Anything at module level that is not a declaration, a plain `assign` or an
    instance head is returned as not understood.
    """
    counts: dict[str, int] = {}
    bad: list[str] = []
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    inside = found = False
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("//"):
            continue
        m = re.match(rf"^module\s+({_IDENT})\s*[(;]", line)
        if m:
            inside = m.group(1).lstrip("\\") == top
            found |= inside
            continue
        if line.startswith("endmodule"):
            inside = False
            continue
        if not inside or line.startswith("   "):      # ports, parameters, continuation of an item
            continue
        if _DECL_RE.match(line) or _ASSIGN_RE.match(line) or line.strip() in (");", ")"):
            continue
        m = _INST_RE.match(line)
        if m and m.group(1) not in ("always", "initial", "assign", "module", "function", "task", "generate"):
            typ = m.group(1).lstrip("\\")
            counts[typ] = counts.get(typ, 0) + 1
        else:
            bad.append(line.strip())
    if not found:
        bad.append(f"no module {top}")
    return counts, bad


def _yosys_warnings(log: str) -> list[str]:
    out = []
    for line in log.splitlines():
        if "Warning" in line and not line.startswith(_ABC_COMBINATIONAL):
            out.append(line.strip())
    return out


def _last_error(log: str, stderr: str) -> str:
    lines = [l.strip() for l in (log + "\n" + stderr).splitlines() if "ERROR" in l or "rror:" in l]
    return lines[-1] if lines else (stderr.strip().splitlines() or ["no error text"])[-1]


def map_design(lib: Path, design: Path, out_dir: Path, cells: set[str]) -> tuple[bool, str]:
    """Map one design on one library; (passed, detail). Raises subprocess.TimeoutExpired."""
    top = design.stem
    out_dir.mkdir(parents=True, exist_ok=True)
    mapped = out_dir / f"{top}.mapped.v"
    log = out_dir / f"{top}.yosys.log"
    stat = out_dir / f"{top}.stat.json"
    script = out_dir / f"{top}.ys"
    for f in (mapped, log, stat):
        f.unlink(missing_ok=True)
    script.write_text("\n".join([
        f'read_verilog "{design.resolve()}"',
        f"synth -top {top}",
        f'abc -liberty "{lib.resolve()}"',
        "opt_clean",
        f'tee -o "{stat.resolve()}" stat -json -liberty "{lib.resolve()}"',
        f'write_verilog -noattr -noexpr "{mapped.resolve()}"',
    ]) + "\n")
    p = _run(["yosys", "-q", "-l", str(log), "-s", str(script)], env=_yosys_env())
    logtext = log.read_text(errors="replace") if log.is_file() else ""
    if p.returncode != 0:
        return False, f"yosys exit {p.returncode}: {_last_error(logtext, p.stderr)} (log {log})"
    if not logtext:
        return False, f"yosys wrote no log {log}"
    warns = _yosys_warnings(logtext)
    if warns:
        return False, f"yosys warned ({len(warns)}): {warns[0]} (log {log})"
    if not mapped.is_file():
        return False, f"no mapped netlist {mapped}"
    counts, bad = netlist_cells(mapped.read_text(errors="replace"), top)
    if bad:
        return False, f"netlist line not understood: {bad[0]!r} ({mapped})"
    n = sum(counts.values())
    if n == 0:
        return False, f"mapped netlist has no cell instance ({mapped})"
    foreign = sorted(t for t in counts if not t.startswith(CELL_PREFIX) or t not in cells)
    if foreign:
        return False, f"cells not in the library left in the netlist: {', '.join(foreign)} ({mapped})"
    try:
        mod = json.loads(stat.read_text())["modules"][f"\\{top}"]
        st_counts = {k.lstrip("\\"): int(v) for k, v in mod["num_cells_by_type"].items()}
        st_n, area = int(mod["num_cells"]), float(mod["area"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        return False, f"stat -json unreadable ({stat}): {type(e).__name__} {e}"
    if st_counts != counts or st_n != n:
        return False, f"stat counts {st_n} cells {st_counts}, netlist {n} cells {counts}"
    if not area > 0:
        return False, f"stat -liberty area {area} (library areas missing?)"
    used = ", ".join(f"{t.removeprefix(CELL_PREFIX)} x{c}" for t, c in sorted(counts.items()))
    return True, f"{n} cells, area {area:.4g}: {used}"


def read_in_sta(lib: Path, out_dir: Path, cells: set[str]) -> tuple[bool, str]:
    """OpenSTA reads one library; (passed, detail). Raises subprocess.TimeoutExpired."""
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / "read_liberty.tcl"
    log = out_dir / "sta.log"
    log.unlink(missing_ok=True)
    path = str(lib.resolve())
    if any(ch in path for ch in "{}\\"):
        return False, f"library path not usable in Tcl braces: {path}"
    tcl.write_text(f"read_liberty {{{path}}}\n"
                   "puts \"overtime-cells [llength [get_lib_cells */*]]\"\n")
    p = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)])
    text = p.stdout + p.stderr
    log.write_text(text)
    flagged = [l.strip() for l in text.splitlines() if re.search(r"warning|error", l, re.I)]
    if p.returncode != 0:
        return False, f"sta exit {p.returncode}: {(flagged or text.strip().splitlines() or ['no output'])[0]}"
    if flagged:
        return False, f"sta reported ({len(flagged)}): " + " | ".join(flagged[:3])
    m = re.search(r"^overtime-cells (\d+)$", p.stdout, re.M)
    if not m:
        return False, f"sta did not report the cell count (log {log})"
    if int(m.group(1)) != len(cells) or not cells:
        return False, f"sta loaded {m.group(1)} cells, the file declares {len(cells)}"
    return True, f"read clean, {len(cells)} cells"


def check(merged_dir: Path, corners: list[str], designs: list[Path], work: Path,
          full_dir: Path | None = None) -> Report:
    """full_dir: the folder of the libraries with every group (merged_full), which OpenSTA reads too."""
    rep = Report("map")
    merged_dir, work = Path(merged_dir), Path(work)
    tools = {t: shutil.which(t) for t in ("yosys", "sta")}
    for t, where in tools.items():
        if not where:
            rep.errors.append(f"{t} not found on PATH")
    if not corners:
        rep.errors.append("no corner given")
    if not designs:
        rep.errors.append("no design given")
    for d in designs:
        if not Path(d).is_file():
            rep.errors.append(f"design missing: {d}")
    designs = [Path(d) for d in designs if Path(d).is_file()]
    for cn in corners:
        lib = merged_dir / f"{cn}.lib"
        if not lib.is_file():
            rep.errors.append(f"{cn}: merged library missing: {lib}")
            continue
        cells = library_cells(lib)
        out = work / cn
        if tools["yosys"]:
            for d in designs:
                item = f"{cn} {d.stem}: yosys abc -liberty"
                try:
                    rep.add(item, *map_design(lib, d, out, cells))
                except subprocess.TimeoutExpired:
                    rep.errors.append(f"{item}: timed out after {TIMEOUT_S:g} s")
        if tools["sta"]:
            item = f"{cn}: OpenSTA read_liberty"
            try:
                rep.add(item, *read_in_sta(lib, out, cells))
            except subprocess.TimeoutExpired:
                rep.errors.append(f"{item}: timed out after {TIMEOUT_S:g} s")
        if tools["sta"] and full_dir is not None:
            full = Path(full_dir) / f"{cn}.lib"
            item = f"{cn}: OpenSTA read_liberty of merged_full"
            if not full.is_file():
                rep.errors.append(f"{item}: library missing: {full}")
                continue
            try:
                rep.add(item, *read_in_sta(full, out / "full", library_cells(full)))
            except subprocess.TimeoutExpired:
                rep.errors.append(f"{item}: timed out after {TIMEOUT_S:g} s")
    return rep
