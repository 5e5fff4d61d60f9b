"""The three steps of circuit-level ageing for one aged corner (*overtime-ccs: method*, "The ageing flow"; the white
paper *Circuit Level Aging Simulations Predict the Long-Term Behavior of ICs*, "Principles of aging simulation"): the
mission profile's fresh transient gives each device's stress (step 1), a degradation model turns it into a ten-year
threshold shift (step 2), and one of two injection methods writes the aged netlist (step 3) that the characteriser and
`signoff` simulate.

Writes build/netlists/CORNER/CELL.sp and build/ageing/CORNER/shifts.json (the requested shift of every device,
with the figures it came from; the `idvg` check reads it)."""
from __future__ import annotations

import json
import numbers
from pathlib import Path

from . import kit, profile
from .inject import card, source
from .stress import logtime, powerlaw

# Stress models: the log-time model, the DC power law with linear damage accumulation, and
# the all-DC baseline (the power law with every device at Vg_stress = VDD, Vds = 0, alpha = 1).
MODELS = {"logtime": logtime, "powerlaw": powerlaw, "dcworst": powerlaw}
METHODS = ("source", "card")
SECONDS_PER_YEAR = 365.25 * 86400


def requests_path(build: Path, corner_name: str) -> Path:
    return Path(build).resolve() / "ageing" / corner_name / "shifts.json"


def netlist_path(build: Path, corner_name: str, cell: str) -> Path:
    return Path(build).resolve() / "netlists" / corner_name / f"{cell}.sp"


def _write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def shifts(corner: dict, prof: dict[str, dict], prof_params: dict) -> dict[str, dict[str, dict]]:
    """Step 2: every device's ten-year shift under the corner's stress model, with the figures it came from.
    logtime reads each device's duty cycle alpha; powerlaw its Vgs(t) and Vds(t) over the profile's period
    (prof[cell]["t"], ["vgs"], ["vds"]); dcworst neither: every device at Vg_stress = the corner's VDD, Vds = 0,
    alpha = 1, at the corner's temperature."""
    model = corner.get("model")
    if model not in MODELS:
        raise ValueError(f"corner {corner['name']}: stress model {model!r} is not built (known: {sorted(MODELS)})")
    coeffs = MODELS[model].load()
    t_life = float(prof_params["lifetime_years"]) * SECONDS_PER_YEAR
    temp_K = float(corner["temp_C"]) + 273.15
    out: dict[str, dict[str, dict]] = {}
    for cell, pr in prof.items():
        rows = {}
        for d in pr["devices"]:
            if model == "logtime":
                alpha = pr["alpha"][d.name]
                s = logtime.shift(d.polarity, alpha, temp_K, t_life, coeffs)
            elif model == "powerlaw":
                alpha = pr["alpha"][d.name]
                s = powerlaw.shift(d.polarity, pr["t"], pr["vgs"][d.name], pr["vds"][d.name], temp_K, t_life, coeffs)
            else:
                alpha = 1.0
                s = powerlaw.dc_shift(d.polarity, float(corner["vdd_V"]), 0.0, temp_K, t_life, coeffs)
            rows[d.name] = {"polarity": d.polarity, "model": d.model, "w_um": d.w_um, "l_um": d.l_um,
                            "alpha": alpha, **s}
        out[cell] = rows
    return out


def largest(shifts: dict[str, float]) -> str:
    """The model with the largest shift of one device ({model: dVth_V}); models that tie for it are named together,
    joined by " = " in the order given. A value that is not a real number (a bool, a string, a NaN) or no shift at
    all is an error."""
    if not shifts:
        raise ValueError("no shift to compare")
    for m, v in shifts.items():
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or v != v:
            raise ValueError(f"{m}: shift {v!r} is not a number")
    top = max(shifts.values())
    return " = ".join(m for m, v in shifts.items() if v == top)


def mission(cell_names: list[str], build: Path, workers: int | None = None) -> tuple[dict, dict[str, dict]]:
    """Step 1, once for every aged corner of a build: (the profile parameters, profile.run of the cells)."""
    prof_params = profile.load()
    return prof_params, profile.run(cell_names, build, workers, prof_params)


def prepare(corner: dict, cell_names: list[str], build: Path, workers: int | None = None,
            step1: tuple[dict, dict[str, dict]] | None = None) -> dict[str, Path]:
    """Steps 1 to 3 for an aged corner (its dict from params/characterise.toml: kind "aged", `model`, `method`).
    `step1` is what `mission` returned for these cells, when the caller prepares several corners; without it,
    step 1 runs here. Returns the aged netlist of every cell. Every ngspice run goes through the cache."""
    if corner.get("kind") != "aged":
        raise ValueError(f"corner {corner['name']} is not an aged corner")
    method = corner.get("method")
    if method not in METHODS:
        raise ValueError(f"corner {corner['name']}: injection method {method!r} is not one of {METHODS}")
    prof_params, prof = step1 if step1 is not None else mission(cell_names, build, workers)
    missing = [cn for cn in cell_names if cn not in prof]
    if missing:
        raise ValueError(f"corner {corner['name']}: no mission profile of {', '.join(missing)}")
    req = shifts(corner, {cn: prof[cn] for cn in cell_names}, prof_params)
    subckts = {cn: kit.read_subckt(cn)[0] for cn in cell_names}
    devs = {cn: prof[cn]["devices"] for cn in cell_names}
    dvth = {cn: {d: r["dvth_V"] for d, r in req[cn].items()} for cn in cell_names}
    out = {}
    if method == "source":
        for cn in cell_names:
            out[cn] = _write(netlist_path(build, corner["name"], cn),
                             source.aged_netlist(subckts[cn], devs[cn], dvth[cn]))
    else:
        dvto = card.find_dvto(corner, devs, dvth, build, workers)
        for cn in cell_names:
            for d, v in dvto[cn].items():
                req[cn][d]["dvto_V"] = v
            out[cn] = _write(netlist_path(build, corner["name"], cn),
                             card.aged_netlist(subckts[cn], devs[cn], dvto[cn]))
    doc = {"corner": corner["name"], "model": corner["model"], "method": method, "temp_C": float(corner["temp_C"]),
           "vdd_V": float(corner["vdd_V"]), "profile_corner": prof_params["corner"],
           "lifetime_years": float(prof_params["lifetime_years"]),
           "note": f"stress coefficients are assumed and not calibrated to sky130 ({corner['model']} model)",
           "cells": req}
    _write(requests_path(build, corner["name"]), json.dumps(doc, indent=1, sort_keys=True) + "\n")
    return out
