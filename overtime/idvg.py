"""The Id-Vg bench and the constant-current threshold that the model-card search and the `idvg` check measure with.

The threshold is |Vgs| where |Id| = 100 nA x W/L, at |Vds| = 50 mV and the corner temperature, on a gate sweep
from 0 to VDD in 0.5 mV steps, interpolated linearly in log|Id| between the two sweep points around the crossing.
A bench is one ngspice run (deck `idvg.sp`) of several units, each a `.subckt unit_<k> d g s b` holding the lines
of one device, beside one fresh kit device per type and size; a shift is |Vth| of the unit minus |Vth| of its fresh
reference (positive = degradation in both polarities), at |Vds| = 50 mV and at |Vds| = VDD."""
from __future__ import annotations

import math
import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit
from .netlist import number_text
from .spice import Job, render, run_jobs

VDS_LIN_V = 0.05                   # |Vds| of the linear-region sweep
STEP_V = 0.5e-3                    # gate step
I_CRIT_PER_SQUARE_A = 100e-9       # constant-current criterion: 100 nA x W/L
OPTIONS = "reltol=1e-6 abstol=1e-15 vntol=1e-9"
REDUCE = "overtime.spice:reduce_vectors"


# --------------------------------------------------------------------------------------------------
# Threshold from a sweep
# --------------------------------------------------------------------------------------------------

def crit_current(w_um: float, l_um: float) -> float:
    if not (w_um > 0 and l_um > 0 and math.isfinite(w_um) and math.isfinite(l_um)):
        raise ValueError(f"W and L must be positive: W={w_um!r} L={l_um!r}")
    return I_CRIT_PER_SQUARE_A * w_um / l_um


def vth(vgs: np.ndarray, i_d: np.ndarray, i_crit: float) -> float:
    """|Vgs| where |Id| first reaches i_crit on a rising |Vgs| sweep, interpolated linearly in log|Id| between the
    two sweep points around the crossing. No crossing inside the sweep (never reached, or already above at the
    first point) is a ValueError, as is a sweep that is not rising or holds a non-finite number."""
    v = np.abs(np.asarray(vgs, dtype=float))
    a = np.abs(np.asarray(i_d, dtype=float))
    if v.ndim != 1 or v.size < 2 or v.size != a.size:
        raise ValueError(f"sweep has {v.size} gate and {a.size} current points")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(a))):
        raise ValueError("sweep holds a non-finite number")
    if np.any(np.diff(v) <= 0):
        raise ValueError("gate sweep does not rise")
    if not (i_crit > 0 and math.isfinite(i_crit)):
        raise ValueError(f"criterion current must be positive, not {i_crit!r}")
    above = a >= i_crit
    if above[0]:
        raise ValueError(f"|Id| = {a[0]:.4g} A is already above {i_crit:.4g} A at |Vgs| = {v[0]:.4g} V: no crossing")
    if not above.any():
        raise ValueError(f"|Id| never reaches {i_crit:.4g} A (largest {a.max():.4g} A): no crossing")
    j = int(np.argmax(above))
    if a[j - 1] <= 0:
        raise ValueError(f"|Id| is zero just below the crossing at |Vgs| = {v[j - 1]:.4g} V")
    l0, l1, lc = math.log(a[j - 1]), math.log(a[j]), math.log(i_crit)
    return float(v[j - 1] + (lc - l0) * (v[j] - v[j - 1]) / (l1 - l0))


# --------------------------------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    """One device to sweep: its lines, with the nodes that meet the outside named d g s b."""
    label: str
    polarity: str
    model: str          # the kit's device type (the fresh reference's)
    w_um: float
    l_um: float
    lines: tuple[str, ...]
    params: str         # the kit line's parameters as the kit writes them (w=650000u l=150000u): the reference's


@dataclass
class Bench:
    job: Job
    units: list[Unit]                                     # the judged units, unit_<k> for k < len(units)
    refs: dict[tuple[str, float, float], int] = field(default_factory=dict)   # (model, W, L) -> k of its reference
    corner: str = ""


def reference_line(model: str, params: str) -> str:
    return f"Xref d g s b {model} {params}"


def bench(name: str, corner: dict, units: list[Unit], models: Path, includes: list[Path] = ()) -> Bench:
    """One ngspice run: the units, then one fresh reference unit per (model, W, L) with the kit's plain device
    line. `corner`: name, temp_C, vdd_V."""
    if not units:
        raise ValueError(f"{name}: no unit to sweep")
    labels = [u.label for u in units]
    if len(set(labels)) != len(labels):
        raise ValueError(f"{name}: unit labels repeat")
    vdd = float(corner["vdd_V"])
    if not (vdd > VDS_LIN_V and math.isfinite(vdd)):
        raise ValueError(f"{name}: VDD {vdd!r} V")
    all_units = list(units)
    refs: dict[tuple[str, float, float], int] = {}
    ref_params: dict[tuple[str, float, float], str] = {}
    for u in units:
        if u.polarity not in ("nmos", "pmos"):
            raise ValueError(f"{u.label}: polarity {u.polarity!r}")
        key = (u.model, u.w_um, u.l_um)
        p = u.params
        if not p.strip():
            raise ValueError(f"{u.label}: no device parameters for the fresh reference")
        if key in ref_params and ref_params[key] != p:
            raise ValueError(f"{u.label}: {u.model} W={u.w_um} L={u.l_um} with two parameter texts "
                             f"({ref_params[key]!r}, {p!r})")
        ref_params[key] = p
        if key not in refs:
            refs[key] = len(all_units)
            all_units.append(Unit(f"fresh {u.model} W={u.w_um:g} L={u.l_um:g}", u.polarity, u.model, u.w_um,
                                  u.l_um, (reference_line(u.model, p),), p))
    sub, inst, vec = [], [], ["v(gn)"]
    for k, u in enumerate(all_units):
        sub.append(f"* {u.label}")
        sub.append(f".subckt unit_{k} d g s b")
        sub += list(u.lines)
        sub.append(f".ends unit_{k}")
        if u.polarity == "nmos":
            inst += [f"Vd{k} dn d{k} 0", f"Xu{k} d{k} gn 0 0 unit_{k}"]
        else:
            inst += [f"Vd{k} d{k} dp 0", f"Xu{k} d{k} gp vdd vdd unit_{k}"]
        vec.append(f"i(vd{k})")
    deck = render("idvg.sp", title=name, corner=corner["name"], temp_C=number_text(float(corner["temp_C"])),
                  vdd_V=number_text(vdd), vds_lin_V=number_text(VDS_LIN_V), step_V=number_text(STEP_V),
                  models=Path(models).resolve(),
                  includes="\n".join(f".include {Path(p).resolve()}" for p in includes), options=OPTIONS,
                  vdn_lin_V=number_text(VDS_LIN_V), vdp_lin_V=number_text(vdd - VDS_LIN_V),
                  vdn_sat_V=number_text(vdd), vdp_sat_V=number_text(0.0), units="\n".join(sub),
                  instances="\n".join(inst), vectors=" ".join(vec))
    spec = {"vectors": {"lin.raw": vec, "sat.raw": vec}}
    return Bench(Job(name, deck, REDUCE, spec, ["lin.raw", "sat.raw"]), list(units), refs, corner["name"])


def shifts(b: Bench, result: dict) -> dict[str, dict[str, float]]:
    """Per judged unit: the thresholds of the unit and of its fresh reference at both |Vds| and the shifts
    (lin_V at |Vds| = 50 mV, sat_V at |Vds| = VDD). A unit whose current flows the wrong way at full gate drive,
    or whose threshold cannot be extracted, is a ValueError naming it."""
    th: dict[int, dict[str, float]] = {}
    n_all = len(b.units) + len(b.refs)
    labels = {k: u.label for k, u in enumerate(b.units)}
    labels.update({k: f"fresh {m} W={w:g} L={l:g}" for (m, w, l), k in b.refs.items()})
    wl = {k: (u.w_um, u.l_um) for k, u in enumerate(b.units)}
    wl.update({k: (w, l) for (m, w, l), k in b.refs.items()})
    for k in range(n_all):
        th[k] = {}
        for reg, f in (("lin", "lin.raw"), ("sat", "sat.raw")):
            vecs = result["files"][f]
            i_d = np.asarray(vecs[f"i(vd{k})"], dtype=float)
            if not i_d[-1] > 0:
                raise ValueError(f"{b.job.name}: {labels[k]}: drain current {i_d[-1]:.4g} A at full gate drive "
                                 f"({reg}): it flows the wrong way or not at all")
            try:
                th[k][reg] = vth(vecs["v(gn)"], i_d, crit_current(*wl[k]))
            except ValueError as e:
                raise ValueError(f"{b.job.name}: {labels[k]} ({reg}): {e}") from None
    out = {}
    for k, u in enumerate(b.units):
        r = b.refs[(u.model, u.w_um, u.l_um)]
        out[u.label] = {"vth_lin_V": th[k]["lin"], "vth_sat_V": th[k]["sat"], "fresh_lin_V": th[r]["lin"],
                        "fresh_sat_V": th[r]["sat"], "lin_V": th[k]["lin"] - th[r]["lin"],
                        "sat_V": th[k]["sat"] - th[r]["sat"]}
    return out


def run_benches(benches: list[Bench], build: Path, workers: int | None = None) -> list[dict[str, dict[str, float]]]:
    """Run the benches (cached) and extract every unit's shifts; any failure raises."""
    results = run_jobs([b.job for b in benches], Path(build), workers, progress=False)
    return [shifts(b, r) for b, r in zip(benches, results)]


def models_include(build: Path, models: list[str]) -> Path:
    """The trimmed model include the decks use (build/models/tt.spice, overtime.kit.trimmed_models). When it is
    missing or lacks a device type, it is written with the types it had and the ones asked for."""
    path = Path(build).resolve() / "models" / "tt.spice"
    have: list[str] = []
    if path.is_file():
        m = re.search(r"^\* Devices: (.*)$", path.read_text(), re.M)
        if m:
            have = m.group(1).split()
    need = sorted(set(have) | set(models))
    if path.is_file() and set(models) <= set(have):
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".tt.", suffix=".tmp")
    with os.fdopen(fd, "w") as fh:
        fh.write(kit.trimmed_models(need))
    os.replace(tmp, path)
    return path
