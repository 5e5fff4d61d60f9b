"""Runner: deck rendering, ngspice runs, the raw reader, the cache and the worker pool
(*overtime-ccs: method*, "Runner").

One ngspice process fills one table. A run that fails is retried at most twice, each time with a stated change of
options (RETRY_OPTIONS); then it is an error. A failed run is never cached and never yields a number.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

# The retries of a run that failed, in order, each a stated change appended to the deck's .option line:
# 1. a 10x larger iteration limit per time point (itl4) and DC gmin stepping;
# 2. as 1, plus source stepping and a 10x looser charge tolerance.
RETRY_OPTIONS = ["itl4=100 gminsteps=20", "itl4=100 gminsteps=20 srcsteps=20 chgtol=1e-16"]
# Source files that read and reduce raw files: their text is part of every cache key, so that a fix in the
# extraction invalidates cached results.
REDUCER_SOURCES = ["overtime/spice.py", "overtime/measure.py"]
# The .spiceinit of every run folder: one thread per ngspice run. It changes how ngspice runs, so its text is
# part of every cache key too.
SPICEINIT = "set num_threads=1\n"


class SpiceError(RuntimeError):
    """An ngspice run failed, or its output could not be read."""


class WindowShort(SpiceError):
    """The output did not finish its edge inside the simulation window (a measure out of interval, or less than
    the required share of the swing moved). The caller may re-render the deck with a longer window."""


def render(template: str, **values) -> str:
    """Render decks/TEMPLATE with string.Template; a missing value is an error."""
    path = DECKS / template
    if not path.is_file():
        raise SpiceError(f"deck template missing: {path}")
    return Template(path.read_text()).substitute(**values)


_VERSION: str | None = None


def ngspice_version() -> str:
    global _VERSION
    if _VERSION is None:
        exe = shutil.which("ngspice")
        if not exe:
            raise SpiceError("ngspice not found on PATH")
        out = subprocess.run([exe, "--version"], capture_output=True, text=True, timeout=60).stdout
        m = re.search(r"ngspice-\S+", out)
        if not m:
            raise SpiceError(f"cannot read ngspice version from {out!r}")
        _VERSION = m.group(0)
    return _VERSION


def included_files(deck: str) -> list[Path]:
    files = []
    for m in re.finditer(r"^\.(?:include|lib)\s+\"?([^\s\"]+)\"?", deck, re.M | re.I):
        files.append(Path(m.group(1)))
    return files


def portable(text: str) -> str:
    """Text of a deck with the project's root as a placeholder. A copy of the project at another path (a planted
    fault's copy) then finds the runs of the build it carries in the cache."""
    return text.replace(str(ROOT), "$ROOT")


def cache_key(deck: str, extra: str = "") -> str:
    h = hashlib.sha256()
    h.update(portable(deck).encode())
    for f in included_files(deck):
        if not f.is_file():
            raise SpiceError(f"included file missing: {f}")
        h.update(portable(str(f)).encode())
        h.update(hashlib.sha256(f.read_bytes()).digest())
    h.update(ngspice_version().encode())
    h.update(SPICEINIT.encode())
    for src in REDUCER_SOURCES:
        h.update((ROOT / src).read_bytes())
    h.update(extra.encode())
    return h.hexdigest()


# --------------------------------------------------------------------------------------------------
# Raw files
# --------------------------------------------------------------------------------------------------

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ascii, real data, first plot). Names are lower case."""
    data = Path(path).read_bytes()
    pos = 0
    nvars = npts = None
    names: list[str] = []
    flags = ""
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode(errors="replace")
        pos = end + 1
        key, _, val = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            flags = val.strip().lower()
        elif key == "no. variables":
            nvars = int(val)
        elif key == "no. points":
            npts = int(val)
        elif key == "variables":
            if nvars is None:
                raise SpiceError(f"{path}: variables before their count")
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode().split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if nvars is None or npts is None or len(names) != nvars:
        raise SpiceError(f"{path}: header incomplete")
    if "complex" in flags:
        raise SpiceError(f"{path}: complex data not supported")
    if key == "binary":
        need = nvars * npts * 8
        if len(data) - pos < need:
            raise SpiceError(f"{path}: truncated ({len(data) - pos} of {need} bytes)")
        arr = np.frombuffer(data, dtype="<f8", count=nvars * npts, offset=pos).reshape(npts, nvars)
    else:
        nums = data[pos:].decode().split()
        vals = []
        i = 0
        while i < len(nums) and len(vals) < npts * nvars:
            if len(vals) % nvars == 0:
                i += 1          # point index
            vals.append(float(nums[i]))
            i += 1
        if len(vals) != npts * nvars:
            raise SpiceError(f"{path}: truncated ascii data")
        arr = np.array(vals).reshape(npts, nvars)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


_MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.I | re.M)


def parse_measures(stdout: str) -> dict[str, float]:
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(stdout)}


_STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\b.*$", re.M)
_PAUSE = re.compile(r"^doAnalyses: pause requested\s*$", re.M)


def _failed(stdout: str, stderr: str, rc: int) -> str | None:
    text = stdout + "\n" + stderr
    if rc != 0:
        first = re.search(r"^.*\berror\b.*$", text, re.M | re.I)
        return f"ngspice exit {rc}" + (f": {first.group(0).strip()}" if first else "")

    # a deck's own `stop when` pauses its run; any other pause is a failure
    stops, pauses = len(_STOP_MET.findall(text)), len(_PAUSE.findall(text))
    if pauses > stops:
        return f"{pauses} pauses of a transient but {stops} stop conditions met"
    text = _PAUSE.sub("", text)
    for pat in (r"^\s*Error\b.*", r".*\bfailed!?\s*$", r".*timestep too small.*", r".*singular matrix.*",
                r".*doAnalyses: .*", r".*no such vector.*", r".*could not find.*"):
        m = re.search(pat, text, re.M | re.I)
        if m:
            return m.group(0).strip()
    return None


def reduce_vectors(spec: dict, meas: dict, run_dir: Path) -> dict:
    """Generic reduction: the named vectors of each raw file, as ngspice wrote them (names in lower case), and the
    measures. spec = {"vectors": {"file.raw": ["time", "v(a)", ...]}}. Whatever is computed from them is computed
    by the caller, outside the cache. A missing file or vector raises SpiceError."""
    files = {}
    for fname, names in spec["vectors"].items():
        path = Path(run_dir) / fname
        if not path.is_file():
            raise SpiceError(f"raw file {fname} not written")
        raw = read_raw(path)
        missing = [n for n in names if n.lower() not in raw]
        if missing:
            raise SpiceError(f"{fname}: no such vector(s) {missing[:5]}")
        files[fname] = {n.lower(): raw[n.lower()] for n in names}
    return {"files": files, "measures": dict(meas)}


# --------------------------------------------------------------------------------------------------
# Jobs, cache, pool
# --------------------------------------------------------------------------------------------------

@dataclass
class Job:
    """One deck run. `reduce` names a function 'module:function' called as f(spec, measures, run_dir) -> dict
    (JSON-able values and numpy arrays), which reads the raw files the deck wrote."""
    name: str
    deck: str
    reduce: str
    spec: dict = field(default_factory=dict)
    raw_files: list[str] = field(default_factory=list)
    # an estimate of the run's work, for the pool's order only (the largest start first); not part of the key
    cost: float = 0.0


def _with_options(deck: str, extra: str) -> str:
    if not extra:
        return deck
    new, n = re.subn(r"^(\.option[s]?\s+[^\n]*)$", r"\1 " + extra, deck, count=1, flags=re.M | re.I)
    if n != 1:
        raise SpiceError("deck has no .option line to extend on retry")
    return new


MAX_FINAL_STEP_NUDGES = 3
_FINAL_STEP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
_TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+)(\S+)(\s+0\s+)(\S+)(\s*)$", re.M | re.I)


def _nudge_final_step(deck: str, why: str) -> str | None:
    """ngspice 45 can abort a transient on its very last step: the time left to the stop time is a rounding
    remainder (seen: 1.2e-25 s at a stop time of 4.35669e-10 s) below its least step, and it reports "Timestep too
    small" at the stop time itself. For such a failure, the deck with that `tran TSTEP TSTOP 0 TMAX` line's stop
    time moved later by half its largest step (a window longer by a fraction of a step, after the edge has been
    measured); None for any other failure, or when no tran line stops at that time."""
    m = _FINAL_STEP.search(why)
    if not m:
        return None
    t_fail = float(m.group(1))
    hit = False

    def move(mm: re.Match) -> str:
        nonlocal hit
        try:
            tstop, tmax = float(mm.group(4)), float(mm.group(6))
        except ValueError:
            return mm.group(0)
        if not (tstop > 0 and tmax > 0) or abs(t_fail - tstop) > 1e-5 * tstop:
            return mm.group(0)
        hit = True
        return (mm.group(1) + mm.group(2) + mm.group(3) + f"{tstop + 0.5 * tmax:.9g}" + mm.group(5) + mm.group(6)
                + mm.group(7))

    new = _TRAN.sub(move, deck)
    return new if hit else None


def _call(name: str):
    mod, fn = name.split(":")
    module = __import__(mod, fromlist=[fn])
    return getattr(module, fn)


def _store(cdir: Path, result: dict) -> None:
    tmp = cdir.with_name(cdir.name + ".tmp")
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir(parents=True)
    arrays = {}

    def strip(o, path):
        if isinstance(o, np.ndarray):
            k = f"a{len(arrays)}"
            arrays[k] = o
            return {"__array__": k}
        if isinstance(o, dict):
            return {k: strip(v, f"{path}/{k}") for k, v in o.items()}
        if isinstance(o, (list, tuple)):
            return [strip(v, path) for v in o]
        if isinstance(o, (np.floating, np.integer)):
            return o.item()
        return o

    meta = strip(result, "")
    np.savez_compressed(tmp / "arrays.npz", **arrays)
    (tmp / "result.json").write_text(json.dumps(meta))
    (tmp / "DONE").write_text("ok\n")
    if cdir.exists():
        shutil.rmtree(cdir)
    tmp.rename(cdir)


def _load(cdir: Path) -> dict | None:
    """A complete cache entry, or None; an incomplete or unreadable entry is removed."""
    if not cdir.exists():
        return None
    try:
        if not (cdir / "DONE").is_file():
            raise ValueError("no DONE marker")
        meta = json.loads((cdir / "result.json").read_text())
        with np.load(cdir / "arrays.npz") as z:
            arrays = {k: z[k] for k in z.files}

        def fill(o):
            if isinstance(o, dict):
                if set(o) == {"__array__"}:
                    return arrays[o["__array__"]]
                return {k: fill(v) for k, v in o.items()}
            if isinstance(o, list):
                return [fill(v) for v in o]
            return o
        return fill(meta)
    except Exception:
        shutil.rmtree(cdir, ignore_errors=True)
        return None


def run_job(job: Job, run_dir: Path, cache_dir: Path | None, timeout_s: float = 1800) -> dict:
    """Run one job (from the cache when its key is there). Raises SpiceError when every try failed."""
    key = cache_key(job.deck, job.reduce + json.dumps(job.spec, sort_keys=True))
    cdir = cache_dir / key if cache_dir else None
    if cdir is not None:
        hit = _load(cdir)
        if hit is not None:
            hit["_cache"] = "hit"
            return hit
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    errors = []
    tries = [""] + RETRY_OPTIONS
    attempt, nudges, base = 0, 0, job.deck
    while attempt < len(tries):
        extra = tries[attempt]
        for f in list(run_dir.glob("*.raw")):
            f.unlink()
        deck = _with_options(base, extra)
        (run_dir / "deck.sp").write_text(deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        t0 = time.monotonic()
        try:
            p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True, text=True,
                               timeout=timeout_s, env=env)
        except subprocess.TimeoutExpired:
            errors.append(f"try {attempt}: time-out after {timeout_s} s")
            attempt += 1
            continue
        (run_dir / "ngspice.out").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
        why = _failed(p.stdout, p.stderr, p.returncode)
        missing = [f for f in job.raw_files if not (run_dir / f).is_file()]
        if why is None and missing:
            why = f"raw files not written: {missing[:3]}"
        if why is not None and "out of interval" in why:
            raise WindowShort(f"{job.name}: {why}")
        if why is not None:
            errors.append(f"try {attempt} ({extra or 'deck options'}): {why}")
            nudged = _nudge_final_step(base, why) if nudges < MAX_FINAL_STEP_NUDGES else None
            if nudged is not None:
                base, nudges = nudged, nudges + 1          # the same try again, with that stop time moved
            else:
                attempt += 1
            continue
        result = _call(job.reduce)(job.spec, parse_measures(p.stdout), run_dir)
        result["_retries"] = attempt
        result["_final_step_nudges"] = nudges
        # wall time of the successful try (ngspice and the reduction), kept in the cache entry to see where build
        # time goes; nothing reads it, and it is not part of the key
        result["_seconds"] = round(time.monotonic() - t0, 3)
        for f in job.raw_files:
            (run_dir / f).unlink(missing_ok=True)
        if cdir is not None:
            _store(cdir, result)
        result["_cache"] = "miss"
        return result
    raise SpiceError(f"{job.name}: every try failed: " + "; ".join(errors) + f" (deck in {run_dir})")


def default_workers() -> int:
    """The cores this process may run on (taskset and cgroup-pinned CI included)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


_WORKER_DIR: Path | None = None


def _init_worker(base: str, counter) -> None:
    global _WORKER_DIR
    with counter.get_lock():
        counter.value += 1
        n = counter.value
    _WORKER_DIR = Path(base) / f"w{n}"


def _pool_run(args):
    job, cache_dir = args
    try:
        return run_job(job, _WORKER_DIR, Path(cache_dir) if cache_dir else None)
    except Exception as e:                       # carried back and raised in the parent, never a value
        return {"_error": f"{type(e).__name__}: {e}", "_error_type": type(e).__name__}


def run_jobs(jobs: list[Job], build: Path, workers: int | None = None, progress: bool = True,
             tolerate: tuple[str, ...] = ()) -> list[dict]:
    """Run jobs on a pool of N workers, one run folder each; results in the jobs' order (deterministic for any N).
    Any failed job raises SpiceError after all jobs ended, except errors of a type named in `tolerate`, which
    come back as {"_error": ..., "_error_type": ...} for the caller to handle (never as a value)."""
    import multiprocessing as mp

    workers = workers or default_workers()
    cache_dir = build / "cache"
    run_base = build / "run"
    cache_dir.mkdir(parents=True, exist_ok=True)
    failures = []
    counter = mp.Value("i", 0)
    # the costliest jobs start first, so that no long run is left alone at the end; results in the jobs' order
    order = sorted(range(len(jobs)), key=lambda k: -jobs[k].cost)
    results: list[dict | None] = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers, initializer=_init_worker,
                             initargs=(str(run_base), counter)) as ex:
        for n, (k, res) in enumerate(zip(order, ex.map(_pool_run, [(jobs[k], str(cache_dir)) for k in order]))):
            if "_error" in res and res["_error_type"] not in tolerate:
                failures.append(f"{jobs[k].name}: {res['_error']}")
            results[k] = res
            if progress:
                print(f"\r[spice] {n + 1}/{len(jobs)} done, {len(failures)} failed", end="", file=sys.stderr)
    if progress:
        print(file=sys.stderr)
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return results
