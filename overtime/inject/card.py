"""Model-card injection (*overtime-ccs: method*, "Step 3: injection"; the white paper *Circuit Level Aging Simulations
Predict the Long-Term Behavior of ICs*, Figure 2(b)): the compact model's threshold parameter of each device changes.

sky130's devices are subcircuits around a binned BSIM4 instance whose `delvto = {...}` expression carries the
kit's threshold offsets. For each device type a cell uses, `aged_model` cuts the kit's subcircuit from
continuous/models_fet.spice at run time and writes a copy named `<model>__aged` with an instance parameter
`dvto` (default 0) added to `delvto`; the cell's transistors are instantiated on the copy with their own `dvto`.
Sign: nMOS dvto > 0 raises Vth; pMOS dvto < 0 raises |Vth| (vth0 is negative in the card).

BSIM4's threshold parameter does not move the constant-current threshold by exactly the same amount, so each
device's dvto is found by a secant search on its own Id-Vg sweep (`find_dvto`), until the extracted shift is within
0.1 mV of the request, in at most 6 evaluations; a device that does not converge is an error."""
from __future__ import annotations

import math
import re
from pathlib import Path
from typing import Callable

import numpy as np

from .. import idvg, kit
from ..netlist import number_text
from ..profile import Device
from .source import check_values, rewrite_body

SUFFIX = "__aged"
# Sign of dvto that degrades the device (|Vth| grows)
SIGN = {"nmos": +1, "pmos": -1}
TOL_V = 1e-4
MAX_EVALS = 6


class NoConvergence(RuntimeError):
    """The secant search did not bring a device's extracted shift within the tolerance."""

    def __init__(self, message: str, indices: list[int]):
        super().__init__(message)
        self.indices = indices


def aged_name(model: str) -> str:
    return model + SUFFIX


def aged_text(model: str, text: str) -> str:
    """The aged copy of a device subckt's text (`aged_model` without the kit read): renamed `<model>__aged` on its
    .subckt and .ends lines, `dvto=0` added to the .subckt line's parameters, and `delvto = {EXPR}` turned into
    `delvto = {(EXPR)+dvto}`. No delvto line, or more than one, is a ValueError."""
    lines = text.rstrip("\n").split("\n")
    m = re.fullmatch(r"(\.subckt\s+)(\S+)(\s.*)", lines[0], re.I)
    if not m or m.group(2) != model:
        raise ValueError(f"the text does not start with .subckt {model}")
    if not re.fullmatch(r"\.ends\s+%s\s*" % re.escape(model), lines[-1], re.I):
        raise ValueError(f"the text does not end with .ends {model}")
    if re.search(r"\bdvto\b", text, re.I):
        raise ValueError(f"{model} already names a dvto")
    lines[0] = f"{m.group(1)}{aged_name(model)}{m.group(3).rstrip()} dvto=0"
    lines[-1] = f".ends {aged_name(model)}"
    hits = [k for k, ln in enumerate(lines) if re.search(r"\bdelvto\b", ln, re.I) and not ln.startswith("*")]
    if len(hits) != 1:
        raise ValueError(f"{model}: {len(hits)} delvto lines (one wanted)")
    k = hits[0]
    mm = re.fullmatch(r"(\+\s*delvto\s*=\s*)\{(.*)\}(\s*)", lines[k], re.I)
    if not mm or not mm.group(2).strip():
        raise ValueError(f"{model}: delvto line not understood: {lines[k]!r}")
    lines[k] = f"{mm.group(1)}{{({mm.group(2)})+dvto}}"
    return "\n".join(lines) + "\n"


def aged_model(model: str) -> str:
    """The aged copy `<model>__aged` of the kit's device subckt, cut from continuous/models_fet.spice now."""
    return aged_text(model, kit.device_subckt(model))


def device_line(dev: Device, dvto: float, d: str | None = None, g: str | None = None, s: str | None = None,
                b: str | None = None) -> str:
    """One transistor on its aged copy; the nodes default to the kit's."""
    return (f"{dev.name} {d or dev.d} {g or dev.g} {s or dev.s} {b or dev.b} {aged_name(dev.model)} {dev.params} "
            f"dvto={number_text(dvto)}")


def aged_netlist(subckt: str, devices: list[Device], dvto: dict[str, float]) -> str:
    """The aged copies of every device type the cell uses, then the kit's .subckt with each transistor on
    `<model>__aged ... dvto=<value>`. Self-contained but for the kit's models and parameters."""
    check_values(devices, dvto, "dvto")
    head, out_body, tail = rewrite_body(subckt, devices, lambda d: [device_line(d, dvto[d.name])])
    models = sorted({d.model for d in devices})
    header = ["* Aged netlist, model-card method: aged copies of the kit's device",
              "* subcircuits (cut from continuous/models_fet.spice, renamed <model>__aged, with dvto added to",
              "* delvto), then the cell with every transistor on its aged copy and its own dvto (nMOS dvto > 0 and",
              "* pMOS dvto < 0 raise |Vth|). Written by overtime.inject.card."]
    header += [f"* {d.name} {d.polarity} {d.model} {d.params}: dvto = {number_text(dvto[d.name])} V" for d in devices]
    parts = ["\n".join(header)]
    for m in models:
        parts.append(f"* ---- {aged_name(m)}: aged copy of {m}")
        parts.append(aged_model(m).rstrip("\n"))
    parts.append("\n".join([head] + out_body + [tail]))
    return "\n".join(parts) + "\n"


# --------------------------------------------------------------------------------------------------
# Secant search
# --------------------------------------------------------------------------------------------------

def secant(evaluate: Callable[[np.ndarray], np.ndarray], request, sign, tol_V: float = TOL_V,
           max_evals: int = MAX_EVALS) -> np.ndarray:
    """dvto per device such that evaluate(dvto) (the extracted shift, positive = degradation) is within tol_V of
    the request. evaluate gets an array with NaN at the devices already converged (it needs not simulate those
    and returns NaN there) and is called at most max_evals times. The first evaluation is at sign x request, the
    second one unit-slope step on (dvto + sign x (request - shift)), then secant steps. A device still off after
    max_evals evaluations, or whose secant step cannot be taken (two equal shifts), raises NoConvergence naming
    it by index; never a default. A non-finite shift for a device still open is a ValueError."""
    req = np.atleast_1d(np.asarray(request, dtype=float))
    sgn = np.broadcast_to(np.asarray(sign, dtype=float), req.shape).copy()
    if req.ndim != 1 or not np.all(np.isfinite(req)):
        raise ValueError("the requests must be a 1-d array of finite numbers")
    if not np.all(np.isin(sgn, (-1.0, 1.0))):
        raise ValueError("sign must be +1 or -1")
    if max_evals < 2:
        raise ValueError("max_evals must be at least 2")
    n = req.size
    x_prev = np.full(n, np.nan)
    e_prev = np.full(n, np.nan)
    x = np.array([float(number_text(v)) for v in sgn * req])
    done = np.zeros(n, dtype=bool)
    failed: dict[int, str] = {}
    last_err = np.full(n, np.nan)
    for k in range(max_evals):
        open_ = ~done & np.array([i not in failed for i in range(n)])
        if not open_.any():
            break
        arg = np.where(open_, x, np.nan)
        got = np.asarray(evaluate(arg.copy()), dtype=float)
        if got.shape != (n,):
            raise ValueError(f"evaluate returned shape {got.shape}, not ({n},)")
        if not np.all(np.isfinite(got[open_])):
            bad = [int(i) for i in np.flatnonzero(open_ & ~np.isfinite(got))]
            raise ValueError(f"evaluate returned a non-finite shift for device(s) {bad}")
        e = got - req
        last_err = np.where(open_, e, last_err)
        conv = open_ & (np.abs(e) <= tol_V)
        done |= conv
        step = open_ & ~conv
        x_new = x.copy()
        for i in np.flatnonzero(step):
            if k == 0:
                x_new[i] = x[i] - sgn[i] * e[i]                # unit slope: shift moves by sign x dvto
            else:
                de = e[i] - e_prev[i]
                dx = x[i] - x_prev[i]
                if de == 0 or dx == 0 or not math.isfinite(dx / de):
                    failed[int(i)] = (f"secant step impossible (shift {got[i]:.6g} V twice, at dvto "
                                      f"{x_prev[i]:.6g} and {x[i]:.6g} V)")
                    continue
                x_new[i] = x[i] - e[i] * dx / de
            x_new[i] = float(number_text(x_new[i]))          # the value written to a netlist, read back
        x_prev = np.where(step, x, x_prev)
        e_prev = np.where(step, e, e_prev)
        x = np.where(step, x_new, x)
    for i in np.flatnonzero(~done):
        failed.setdefault(int(i), f"shift still {last_err[i] * 1e3:+.4f} mV off after {max_evals} evaluations")
    if failed:
        idx = sorted(failed)
        raise NoConvergence("; ".join(f"device {i}: {failed[i]}" for i in idx), idx)
    return x


# --------------------------------------------------------------------------------------------------
# dvto per device, on Id-Vg sweeps
# --------------------------------------------------------------------------------------------------

def write_aged_models(build: Path, models: list[str]) -> list[Path]:
    """The aged copy of each device type as its own include file under build/models/aged/ (rewritten only when
    the text changes, so that cache keys stay)."""
    out = []
    for m in sorted(set(models)):
        p = Path(build).resolve() / "models" / "aged" / f"{aged_name(m)}.spice"
        text = (f"* Aged copy of {m} (overtime.inject.card.aged_model), cut from the kit's "
                f"continuous/models_fet.spice.\n" + aged_model(m))
        p.parent.mkdir(parents=True, exist_ok=True)
        if not p.is_file() or p.read_text() != text:
            p.write_text(text)
        out.append(p)
    return out


def find_dvto(corner: dict, cells: dict[str, list[Device]], requests: dict[str, dict[str, float]], build,
              workers: int | None = None) -> dict[str, dict[str, float]]:
    """Each device's dvto such that its constant-current threshold at |Vds| = 50 mV, at the corner temperature,
    moves by the request (volts, positive = degradation) to within 0.1 mV. One Id-Vg bench (one ngspice process)
    per secant iteration holds every device still open. NoConvergence names the devices that did not converge."""
    build = Path(build)
    flat: list[tuple[str, Device]] = []
    for cn, devs in cells.items():
        if cn not in requests:
            raise ValueError(f"no requests for cell {cn}")
        check_values(devs, requests[cn], "requested dVth")
        flat += [(cn, d) for d in devs]
    extra = sorted(set(requests) - set(cells))
    if extra:
        raise ValueError(f"requests for cell(s) {extra} not given")
    if not flat:
        raise ValueError("no device to search")
    req = np.array([requests[cn][d.name] for cn, d in flat], dtype=float)
    sgn = np.array([SIGN[d.polarity] for _, d in flat], dtype=float)
    includes = write_aged_models(build, [d.model for _, d in flat])
    models = idvg.models_include(build, [d.model for _, d in flat])
    rounds = [0]

    def evaluate(x: np.ndarray) -> np.ndarray:
        rounds[0] += 1
        units = []
        for i in np.flatnonzero(np.isfinite(x)):
            cn, d = flat[i]
            units.append(idvg.Unit(f"{cn}/{d.name}", d.polarity, d.model, d.w_um, d.l_um,
                                   (device_line(d, float(x[i]), "d", "g", "s", "b"),), d.params))
        name = f"{corner['name']}/find_dvto/round{rounds[0]}"
        shifts = idvg.run_benches([idvg.bench(name, corner, units, models, includes)], build, workers)[0]
        out = np.full(x.shape, np.nan)
        for i in np.flatnonzero(np.isfinite(x)):
            cn, d = flat[i]
            out[i] = shifts[f"{cn}/{d.name}"]["lin_V"]
        return out

    try:
        x = secant(evaluate, req, sgn)
    except NoConvergence as e:
        names = [f"{flat[i][0]}/{flat[i][1].name}" for i in e.indices]
        raise NoConvergence(f"corner {corner['name']}: dvto search did not converge for {', '.join(names)}: {e}",
                            e.indices) from None
    out: dict[str, dict[str, float]] = {cn: {} for cn in cells}
    for (cn, d), v in zip(flat, x):
        out[cn][d.name] = float(v)
    return out
