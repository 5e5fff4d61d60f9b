"""Step 1 of the ageing flow: the mission profile, the stress waveforms and each device's duty cycle
(*overtime-ccs: method*, "Step 1: mission profile and duty cycle")."""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, kit
from .netlist import write_models, write_netlist
from .spice import Job, render, run_jobs

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "params" / "profile.toml"

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "meg": 1e6}


@dataclass(frozen=True)
class Device:
    """One transistor of a kit cell subckt: `X<n> d g s b model w=... l=...`."""
    name: str
    model: str
    polarity: str          # "nmos" or "pmos"
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    params: str


def _spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[munpfk]?)", text.strip().lower())
    if not m:
        raise ValueError(f"cannot read the number {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def devices(subckt: str) -> list[Device]:
    """Every transistor (X line) of a kit .subckt, in file order. The kit writes w and l with a `u` suffix on
    numbers in micrometres times 1e6 (w=650000u is 0.65 um); any other line shape is an error."""
    out = []
    for line in subckt.splitlines():
        head = line.strip()[:1]
        if head in ("", "*") or line.lower().startswith((".subckt", ".ends")):
            continue
        if head not in ("X", "x"):
            raise ValueError(f"line not understood in the kit subckt (only X device lines are): {line!r}")
        tok = line.split()
        if len(tok) < 8:
            raise ValueError(f"device line not understood: {line!r}")
        name, d, g, s, b, model = tok[:6]
        rest = tok[6:]
        kv = {}
        for t in rest:
            k, eq, v = t.partition("=")
            if not eq:
                raise ValueError(f"device parameter not understood in {line!r}: {t!r}")
            kv[k.lower()] = v
        if "w" not in kv or "l" not in kv:
            raise ValueError(f"device line without w and l: {line!r}")
        if "nfet" in model:
            pol = "nmos"
        elif "pfet" in model:
            pol = "pmos"
        else:
            raise ValueError(f"{name}: model {model!r} is neither an nfet nor a pfet")
        w_um, l_um = _spice_number(kv["w"]), _spice_number(kv["l"])
        if not (math.isfinite(w_um) and math.isfinite(l_um) and w_um > 0 and l_um > 0):
            raise ValueError(f"{name}: w and l must be positive, not w={kv['w']} l={kv['l']}")
        out.append(Device(name, model, pol, d, g, s, b, w_um, l_um, " ".join(rest)))
    if not out:
        raise ValueError("no device in the subckt")
    return out


# --------------------------------------------------------------------------------------------------
# The profile file
# --------------------------------------------------------------------------------------------------

# Every cell's profile has at least one input at this signal probability.
LOW_PROBABILITY = 0.2
TOP_KEYS = ("corner", "V_stress_V", "lifetime_years", "tmax_ps", "cell")
CELL_KEYS = ("vector_ns", "vectors", "seed", "load_fF", "probability")
SECONDS_PER_YEAR = 365.25 * 86400.0
RAW = "profile.raw"


def _number(where: str, key: str, v, low: float = 0.0, strict: bool = True) -> float:
    """A finite number (not a boolean) above `low` (at or above when strict is False); else ValueError."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ValueError(f"{where}: {key} must be a finite number, not {v!r}")
    if (strict and not v > low) or (not strict and not v >= low):
        raise ValueError(f"{where}: {key} must be {'>' if strict else '>='} {low}, not {v!r}")
    return float(v)


def _integer(where: str, key: str, v, low: int) -> int:
    if isinstance(v, bool) or not isinstance(v, int) or v < low:
        raise ValueError(f"{where}: {key} must be an integer >= {low}, not {v!r}")
    return v


def _keys(where: str, table: dict, keys) -> None:
    """Every key of `keys` present and no other; a ValueError names the first missing or unknown one."""
    for k in keys:
        if k not in table:
            raise ValueError(f"{where}: missing key {k!r}")
    for k in table:
        if k not in keys:
            raise ValueError(f"{where}: unknown key {k!r}")


def validate(params: dict, cells: dict[str, kit.Cell] | None = None) -> dict:
    """Check a profile (as read from params/profile.toml) and return it. With `cells`, every one of them must have
    a table whose probability pins are exactly the cell's input pins. Every fault is a ValueError that names the
    key, the cell and the pin."""
    if not isinstance(params, dict):
        raise ValueError("profile: not a table")
    _keys("profile", params, TOP_KEYS)
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ValueError(f"profile: corner must be a corner name, not {params['corner']!r}")
    _number("profile", "V_stress_V", params["V_stress_V"])
    _number("profile", "lifetime_years", params["lifetime_years"])
    _number("profile", "tmax_ps", params["tmax_ps"])
    table = params["cell"]
    if not isinstance(table, dict) or not table:
        raise ValueError("profile: [cell] holds no cell table")
    for name, prof in table.items():
        if not isinstance(prof, dict):
            raise ValueError(f"{name}: not a table")
        _keys(name, prof, CELL_KEYS)
        _number(name, "vector_ns", prof["vector_ns"])
        _integer(name, "vectors", prof["vectors"], 2)
        _integer(name, "seed", prof["seed"], 0)
        _number(name, "load_fF", prof["load_fF"], strict=False)
        prob = prof["probability"]
        if not isinstance(prob, dict) or not prob:
            raise ValueError(f"{name}: probability must be a table of input pins")
        for pin, p in prob.items():
            if isinstance(p, bool) or not isinstance(p, (int, float)) or not 0.0 <= p <= 1.0:
                raise ValueError(f"{name} pin {pin}: probability {p!r} is outside [0, 1]")
        if not any(p == LOW_PROBABILITY for p in prob.values()):
            raise ValueError(f"{name}: no input pin at probability {LOW_PROBABILITY} (pins "
                             + ", ".join(f"{k}={v}" for k, v in sorted(prob.items())) + ")")
    if cells is not None:
        for name, cell in cells.items():
            if name not in table:
                raise ValueError(f"{name}: no table [cell.{name}] in the profile")
            prob = table[name]["probability"]
            for pin in cell.inputs:
                if pin not in prob:
                    raise ValueError(f"{name} pin {pin}: input pin missing from the probability table")
            for pin in prob:
                if pin not in cell.inputs:
                    raise ValueError(f"{name} pin {pin}: the cell has no such input pin")
    return params


def load(path: Path = PARAMS, cells: dict[str, kit.Cell] | None = None) -> dict:
    """Read and check params/profile.toml (see `validate`). A missing file is a FileNotFoundError; a file that is
    not TOML is a ValueError (tomllib.TOMLDecodeError)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"profile parameters missing: {path}")
    return validate(tomllib.loads(path.read_text()), cells)


def lifetime_s(params: dict) -> float:
    """The mission lifetime in seconds: lifetime_years x 365.25 x 86400."""
    return _number("profile", "lifetime_years", params["lifetime_years"]) * SECONDS_PER_YEAR


# --------------------------------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------------------------------

def stimulus(p: float, n: int, rng: np.random.Generator) -> np.ndarray:
    """n vectors (0/1) of which exactly round(p n) are 1 (Python's round: halves to even), in an order shuffled
    by `rng`, then rotated left by the least number of places that makes the last vector equal the first, so
    that the stimulus is periodic. A sequence that alternates at every vector, the wrap included, has no such
    rotation: ValueError."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 2:
        raise ValueError(f"the number of vectors must be an integer >= 2, not {n!r}")
    if isinstance(p, bool) or not isinstance(p, (int, float)) or not 0.0 <= p <= 1.0:
        raise ValueError(f"probability {p!r} is outside [0, 1]")
    ones = round(p * n)
    base = np.zeros(int(n), dtype=np.int64)
    base[:ones] = 1
    bits = rng.permutation(base)
    # r such that bits[r - 1] == bits[r] (r = 0 compares the last with the first): rotating left by r puts
    # bits[r] first and bits[r - 1] last.
    same = np.flatnonzero(bits == np.roll(bits, 1))
    if same.size == 0:
        raise ValueError(f"the shuffled stimulus alternates at every vector ({''.join(map(str, bits))}): no "
                         "rotation makes its last vector equal its first")
    return np.roll(bits, -int(same[0]))


def _bits(bits) -> np.ndarray:
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < 1 or not np.all((b == 0) | (b == 1)):
        raise ValueError(f"a stimulus is a sequence of 0 and 1, not {bits!r}")
    return b.astype(np.int64)


def _ramp_args(vector_s: float, tramp_s: float) -> None:
    if not (math.isfinite(vector_s) and math.isfinite(tramp_s) and 0.0 < tramp_s < vector_s):
        raise ValueError(f"the ramp ({tramp_s} s) must be > 0 and shorter than a vector ({vector_s} s)")


def pwl(bits, vector_s: float, tramp_s: float, vdd: float) -> list[tuple[float, float]]:
    """The PWL points of a stimulus: vector k is at its level (0 or vdd) from k x vector_s; where the level
    changes, a straight ramp of tramp_s starts at the vector boundary. The waveform ends at n x vector_s."""
    b = _bits(bits)
    _ramp_args(vector_s, tramp_s)
    level = [0.0, float(vdd)]
    pts = [(0.0, level[b[0]])]
    for k in range(1, b.size):
        if b[k] != b[k - 1]:
            pts.append((k * vector_s, level[b[k - 1]]))
            pts.append((k * vector_s + tramp_s, level[b[k]]))
    pts.append((b.size * vector_s, level[b[-1]]))
    return pts


def ramp_alpha(bits, vector_s: float, tramp_s: float, vdd: float, v_level: float) -> float:
    """The fraction of the period [0, n x vector_s] during which the waveform of `pwl` is below v_level
    (0 < v_level < vdd), in closed form. With x = v_level / vdd, a rising ramp crosses v_level x tramp_s after
    its start and a falling ramp (1 - x) tramp_s after its start, so

        alpha = (n0 vector_s + n_rise x tramp_s - n_fall (1 - x) tramp_s) / (n vector_s)

    with n0 the vectors at 0 and n_rise, n_fall the rising and falling changes. For a pMOS whose gate is the pin
    and whose source is VPWR, -Vgs > V_stress while the pin is below vdd - V_stress: its alpha is
    ramp_alpha(..., vdd - V_stress)."""
    b = _bits(bits)
    _ramp_args(vector_s, tramp_s)
    if not 0.0 < v_level < vdd:
        raise ValueError(f"the level {v_level} V must lie strictly between 0 and {vdd} V")
    x = v_level / vdd
    d = np.diff(b)
    n_rise, n_fall = int(np.sum(d == 1)), int(np.sum(d == -1))
    n0 = int(np.sum(b == 0))
    return (n0 * vector_s + n_rise * x * tramp_s - n_fall * (1.0 - x) * tramp_s) / (b.size * vector_s)


# --------------------------------------------------------------------------------------------------
# Per device: Vgs, Vds, duty cycle
# --------------------------------------------------------------------------------------------------

def vgs_vds(dev: Device, v: dict[str, np.ndarray]) -> tuple[np.ndarray, np.ndarray]:
    """Vgs(t) and Vds(t) of a device from its node voltages (v by kit node name). The source is, at every time
    point, the lower of the drain and source nodes for an nMOS and the higher for a pMOS (so Vds >= 0 for an
    nMOS, <= 0 for a pMOS)."""
    vd, vg, vs = (np.asarray(v[n], dtype=float) for n in (dev.d, dev.g, dev.s))
    if dev.polarity == "nmos":
        src, drn = np.minimum(vd, vs), np.maximum(vd, vs)
    elif dev.polarity == "pmos":
        src, drn = np.maximum(vd, vs), np.minimum(vd, vs)
    else:
        raise ValueError(f"{dev.name}: polarity {dev.polarity!r} is neither nmos nor pmos")
    return vg - src, drn - src


def stress_voltage(dev: Device, vgs: np.ndarray) -> np.ndarray:
    """The gate-source voltage in the stressing direction: Vgs for an nMOS, -Vgs for a pMOS."""
    if dev.polarity == "nmos":
        return np.asarray(vgs, dtype=float)
    if dev.polarity == "pmos":
        return -np.asarray(vgs, dtype=float)
    raise ValueError(f"{dev.name}: polarity {dev.polarity!r} is neither nmos nor pmos")


def duty_cycle(t: np.ndarray, stress_v: np.ndarray, v_stress: float) -> float:
    """The fraction of [t[0], t[-1]] during which stress_v > v_stress, the waveform taken as linear between the
    saved points (each crossing interpolated linearly). t must be non-decreasing and span a positive time; a
    NaN, a length mismatch or fewer than two points is a ValueError."""
    t = np.asarray(t, dtype=float)
    s = np.asarray(stress_v, dtype=float)
    if t.ndim != 1 or s.shape != t.shape or t.size < 2:
        raise ValueError(f"duty_cycle needs two equal 1-d arrays of >= 2 points, not {t.shape} and {s.shape}")
    if isinstance(v_stress, bool) or not math.isfinite(v_stress):
        raise ValueError(f"stress level {v_stress!r} is not a finite number")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(s))):
        raise ValueError("duty_cycle: a time or voltage is not finite")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise ValueError("duty_cycle: time goes backwards")
    span = t[-1] - t[0]
    if not span > 0:
        raise ValueError("duty_cycle: the time points span no time")
    a = s[:-1] - v_stress
    b = s[1:] - v_stress
    above = np.where((a > 0) & (b > 0), dt, 0.0)
    up = (a <= 0) & (b > 0)             # enters stress inside the interval
    down = (a > 0) & (b <= 0)           # leaves stress inside the interval
    above[up] = dt[up] * b[up] / (b[up] - a[up])
    above[down] = dt[down] * a[down] / (a[down] - b[down])
    alpha = float(np.sum(above) / span)
    return alpha


def alphas_at(result: dict, v_level: float) -> dict[str, float]:
    """Every device's duty cycle at another stress level, from one cell's profile result (as `run` returns it)."""
    return {d.name: duty_cycle(result["t"], stress_voltage(d, result["vgs"][d.name]), v_level)
            for d in result["devices"]}


# --------------------------------------------------------------------------------------------------
# The profile deck and the run
# --------------------------------------------------------------------------------------------------

def _g(x: float) -> str:
    return f"{x:.15g}"


def mid_grid_ramp(hdr: kit.Header, cell: kit.Cell) -> tuple[float, float]:
    """(slew_s, tramp_s): the middle of index_1 of the cell's first arc (rise table), a slew between the kit
    header's slew thresholds, and the full ramp slew / (upper - lower) x slew_derate (as characterise.table_job).
    An axis of even length has no middle point; rise and fall thresholds that differ give no single ramp: both
    are errors."""
    if not cell.arcs:
        raise ValueError(f"{cell.name}: no timing arc to take the mid-grid slew from")
    axis = np.asarray(cell.arcs[0].rise.index_1, dtype=float)
    if axis.size % 2 != 1:
        raise ValueError(f"{cell.name}: index_1 of its first arc has {axis.size} points, no middle one")
    th = hdr.thresholds
    spans = {e: (th[f"slew_upper_threshold_pct_{e}"] - th[f"slew_lower_threshold_pct_{e}"]) / 100.0
             for e in ("rise", "fall")}
    if spans["rise"] != spans["fall"] or not spans["rise"] > 0:
        raise ValueError(f"slew thresholds give rise span {spans['rise']} and fall span {spans['fall']}: "
                         "no single ramp for both edges")
    slew_s = float(axis[axis.size // 2]) * hdr.time_s
    return slew_s, slew_s / spans["rise"] * hdr.slew_derate


def node_vector(node: str, ports: list[str]) -> str:
    """The raw-file name of a kit node: v(a) for a port of the cell (a top-level node of the deck), v(xdut.a_47_47#)
    for an internal node of instance XDUT."""
    return f"v({node.lower()})" if node in ports else f"v(xdut.{node.lower()})"


def profile_job(cell: kit.Cell, hdr: kit.Header, params: dict, corner: dict, options: str, models: Path,
                netlist: Path) -> tuple[Job, dict]:
    """The profile deck of one cell and what the run needs to read it back."""
    prof = params["cell"][cell.name]
    vdd, temp_C = float(corner["vdd_V"]), float(corner["temp_C"])
    n = int(prof["vectors"])
    vector_s = float(prof["vector_ns"]) * 1e-9
    period_s = n * vector_s
    slew_s, tramp_s = mid_grid_ramp(hdr, cell)
    _ramp_args(vector_s, tramp_s)
    rng = np.random.default_rng(prof["seed"])
    pins = sorted(prof["probability"])
    stim = {pin: stimulus(prof["probability"][pin], n, rng) for pin in pins}
    sources = []
    for pin in pins:
        pts = pwl(stim[pin], vector_s, tramp_s, vdd)
        sources.append(f"V{pin} {pin} 0 PWL(\n" + "\n".join(f"+ {_g(t)} {_g(v)}" for t, v in pts) + " )")
    if not cell.outputs:
        raise ValueError(f"{cell.name}: no output pin to load")
    loads = "\n".join(f"Cload_{o} {o} 0 {_g(prof['load_fF'] * 1e-15)}" for o in cell.outputs)
    devs = devices(cell.subckt)
    nodes = sorted({nd for d in devs for nd in (d.d, d.g, d.s)})
    vectors = ["time"] + [node_vector(nd, cell.ports) for nd in nodes]
    th = hdr.thresholds
    deck = render("profile.sp", cell=cell.name, corner=corner["name"], temp_C=_g(temp_C), vdd_V=_g(vdd),
                  vectors=n, vector_s=_g(vector_s), period_s=_g(period_s), seed=prof["seed"],
                  probabilities=" ".join(f"{p}={prof['probability'][p]}" for p in pins),
                  tramp_s=_g(tramp_s), slew_s=_g(slew_s), slew_lo_pct=_g(th["slew_lower_threshold_pct_rise"]),
                  slew_hi_pct=_g(th["slew_upper_threshold_pct_rise"]),
                  slew_span=_g((th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]) / 100),
                  raw=RAW, models=models, netlist=netlist, options=options, sources="\n".join(sources),
                  ports=" ".join(cell.ports), loads=loads, tmax_s=_g(float(params["tmax_ps"]) * 1e-12))
    job = Job(f"profile/{corner['name']}/{cell.name}", deck, "overtime.spice:reduce_vectors",
              {"vectors": {RAW: vectors}}, [RAW])
    info = {"devices": devs, "nodes": nodes, "stimulus": stim, "period_s": period_s, "vector_s": vector_s,
            "slew_s": slew_s, "tramp_s": tramp_s, "vdd_V": vdd, "temp_C": temp_C}
    return job, info


def run(cell_names, build: Path, workers: int | None = None, params: dict | None = None) -> dict[str, dict]:
    """Step 1 for the cells: one profile transient per cell at the profile's fresh corner (cached by the runner),
    then, outside the cache, every device's Vgs(t), Vds(t) and duty cycle alpha. Per cell:
    {"devices", "alpha": {dev: float}, "period_s", "corner", "stimulus": {pin: bits}, "t", "vgs": {dev: array},
    "vds": {dev: array}}, and beside them "vector_s", "slew_s", "tramp_s", "vdd_V", "temp_C", "V_stress_V"."""
    cell_names = list(cell_names)
    if not cell_names:
        raise ValueError("no cell to profile")
    build = Path(build)
    hdr, cells = kit.load_cells(cell_names)
    params = load(PARAMS, cells) if params is None else validate(params, cells)
    ch_params = corners.load_params()
    corner = corners.corner(ch_params, params["corner"])
    if corner.get("kind") != "fresh":
        raise ValueError(f"profile corner {params['corner']} is not a fresh corner (kind {corner.get('kind')!r})")
    v_stress = float(params["V_stress_V"])
    if not v_stress < float(corner["vdd_V"]):
        raise ValueError(f"V_stress_V {v_stress} is not below VDD {corner['vdd_V']} V of {params['corner']}")
    models = write_models(build, cells)
    jobs, infos = [], []
    for cn in cell_names:
        netlist = write_netlist(build, params["corner"], cells[cn])
        job, info = profile_job(cells[cn], hdr, params, corner, ch_params["sim"]["options"], models, netlist)
        jobs.append(job)
        infos.append(info)
    results = run_jobs(jobs, build, workers)
    out: dict[str, dict] = {}
    for cn, job, info, res in zip(cell_names, jobs, infos, results):
        raw = res["files"][RAW]
        t = np.asarray(raw["time"], dtype=float)
        if t.size < 2 or t[0] != 0.0 or abs(t[-1] - info["period_s"]) > 1e-9 * info["period_s"]:
            raise ValueError(f"{job.name}: the transient covers [{t[0] if t.size else None}, "
                             f"{t[-1] if t.size else None}] s, not one period of {info['period_s']} s")
        v = {nd: np.asarray(raw[node_vector(nd, cells[cn].ports)], dtype=float) for nd in info["nodes"]}
        vgs, vds = {}, {}
        for d in info["devices"]:
            vgs[d.name], vds[d.name] = vgs_vds(d, v)
        alpha = alphas_at({"devices": info["devices"], "t": t, "vgs": vgs}, v_stress)
        out[cn] = {"devices": info["devices"], "alpha": alpha, "period_s": info["period_s"],
                   "corner": params["corner"], "stimulus": info["stimulus"], "t": t, "vgs": vgs, "vds": vds,
                   "vector_s": info["vector_s"], "slew_s": info["slew_s"], "tramp_s": info["tramp_s"],
                   "vdd_V": info["vdd_V"], "temp_C": info["temp_C"], "V_stress_V": v_stress}
    return out
