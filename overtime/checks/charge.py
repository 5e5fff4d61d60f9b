"""Check `charge`: the integral of every written output_current vector against C_load x VDD (architecture
section 7; design review R6). The whole swing is the reference, so a vector that starts late or stops short
fails. Bound: 2 % (the specification's)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import liberty
from . import Report

BOUND = 0.02


def vector_error(times: np.ndarray, currents: np.ndarray, load: float, vdd: float, rising: bool) -> float:
    """Relative error of the vector's charge (trapezoid) against load x vdd, signed as Liberty's convention
    wants (positive into the load for rise, negative for fall). Inputs in consistent units (s, A, F, V)."""
    t = np.asarray(times, dtype=float)
    i = np.asarray(currents, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.size != i.size:
        raise ValueError(f"vector has {t.size} times and {i.size} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise ValueError("vector holds a non-finite number")
    if np.any(np.diff(t) <= 0):
        raise ValueError("vector times do not increase")
    if load <= 0 or vdd <= 0:
        raise ValueError("load and VDD must be positive")
    q = float(np.trapezoid(i, t))
    want = load * vdd * (1 if rising else -1)
    return (q - want) / abs(want)


def check_library(path: Path, rep: Report) -> list[tuple[float, str]]:
    """Add one item per output_current vector of the file; returns (error, item) of each vector seen."""
    lib = liberty.read(path)
    u = liberty.units(lib)
    seen: list[tuple[float, str]] = []
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            for k, tg in enumerate(pin.get_groups("timing")):
                rel = str(tg.get("related_pin", "?")).strip('"')
                for edge in ("rise", "fall"):
                    groups = tg.get_groups(f"output_current_{edge}")
                    if not groups:
                        raise liberty.LibertyReadError(f"{cname} timing {k} ({rel}) lacks output_current_{edge}")
                    for vec in groups[0].get_groups("vector"):
                        s = liberty.floats(vec["index_1"])
                        c = liberty.floats(vec["index_2"])
                        t = liberty.floats(vec["index_3"])
                        i = liberty.floats(vec["values"])
                        if s.size != 1 or c.size != 1:
                            raise liberty.LibertyReadError(f"{cname}: vector index_1/index_2 not single values")
                        err = vector_error(t * u["time_s"], i * u["current_A"], c[0] * u["cap_F"], u["vdd_V"],
                                           edge == "rise")
                        item = f"{path.parent.name}/{path.name}:{cname}:{rel}->{str(pin.args[0]).strip(chr(34))}:{edge}:" \
                               f"slew={s[0]:g}:load={c[0]:g}"
                        rep.add(item, abs(err) <= BOUND, f"charge error {err:+.3%} (bound {BOUND:.0%})")
                        seen.append((err, item))
    return seen


def check_files(files: list[Path], expected_cells: int | None = None) -> Report:
    rep = Report("charge")
    if not files:
        rep.errors.append("no Liberty file to check")
        return rep
    if expected_cells is not None and len(files) != expected_cells:
        rep.errors.append(f"{len(files)} Liberty files found, {expected_cells} expected")
    seen: list[tuple[float, str]] = []
    for f in files:
        try:
            got = check_library(Path(f), rep)
            if not got:
                rep.errors.append(f"{f}: no output_current vector")
            seen += got
        except (liberty.LibertyReadError, ValueError, KeyError) as e:
            rep.errors.append(f"{f}: {e}")
    if seen:
        lo, hi = min(seen), max(seen)
        rep.notes.append(f"charge error from {lo[0]:+.3%} ({lo[1]}) to {hi[0]:+.3%} ({hi[1]})")
    return rep
