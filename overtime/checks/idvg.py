"""Check `idvg`: the threshold shift that each injected device of an aged netlist really shows, against the requested
one (*overtime-ccs: method*, "Id-Vg check"). Bound: 1 mV (the specification's), every device, both methods. The shifts
are measured on overtime.idvg's benches at |Vds| = 50 mV; the |Vds| = VDD shift is reported beside them, not judged.

Each device is cut from the aged netlist for its bench unit (the X line and, for the controlled-source method, its
V..._age and E..._dvth lines), the nodes that meet the outside replaced by the unit's ports by position. Before
any sweep, each aged netlist is compared with the kit's .subckt of its cell (`wiring`). The ports and the devices
must be the kit's, and so must each device's drain, source and bulk nets, the net driving its gate, its device
type, W, L and other parameters. We need this because the sweeps cut each device out of its cell and cannot see a
gate moved to another net. A miswired cell is an error and is not swept."""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import corners as corner_table
from .. import kit, profile
from ..idvg import VDS_LIN_V, Bench, Unit, bench, models_include, shifts
from ..spice import SpiceError, run_jobs
from . import Report

BOUND_V = 1e-3                     # |extracted shift - requested shift|, the specification's bound
METHODS = ("source", "card")


# --------------------------------------------------------------------------------------------------
# Aged netlists: the devices and their units
# --------------------------------------------------------------------------------------------------

@dataclass
class Injected:
    """One device of an aged netlist."""
    device: profile.Device          # as parsed from the aged X line (for the source method, g is <dev>_gi)
    model: str                      # the kit's device type
    params: str                     # the kit line's parameters (without dvto)
    unit_lines: list[str]
    value: float                    # dVth of V<dev>_age (source) or dvto (card)
    gate: str                       # the net driving the gate: E<dev>_dvth's first node (source), else the X line's


_V = re.compile(r"V(\S+)_age\s+(\S+)\s+0\s+DC\s+(\S+)", re.I)
_E = re.compile(r"E(\S+)_dvth\s+(\S+)\s+(\S+)\s+(\S+)\s+0\s+(\S+)", re.I)


def _float(text: str, where: str) -> float:
    try:
        x = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(x):
        raise ValueError(f"{where}: {text!r} is not finite")
    return x


def cell_block(text: str, cell: str) -> list[str]:
    """The lines of the cell's .subckt block (between its .subckt and the next .ends) in an aged netlist."""
    m = re.search(r"^\.subckt\s+%s\s[^\n]*\n(.*?)^\.ends\b[^\n]*$" % re.escape(cell), text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} ... .ends in the netlist")
    if len(re.findall(r"^\.subckt\s+%s\s" % re.escape(cell), text, re.M | re.I)) != 1:
        raise ValueError(f"more than one .subckt {cell} in the netlist")
    return m.group(1).split("\n")


def parse_netlist(text: str, cell: str, method: str) -> dict[str, Injected]:
    """Every device of the cell in an aged netlist, with the lines of its unit. A line that is none of the
    method's (comment, blank, X line, and for the source method V<dev>_age and E<dev>_dvth), a device with a line
    missing or repeated, or an X line of the other method is a ValueError."""
    if method not in METHODS:
        raise ValueError(f"injection method {method!r} is not one of {METHODS}")
    xs: dict[str, str] = {}
    vs: dict[str, tuple[str, float]] = {}
    es: dict[str, str] = {}
    for ln in cell_block(text, cell):
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        c = s[0].upper()
        if c == "X":
            name = s.split()[0]
            if name in xs:
                raise ValueError(f"{cell}: device {name} twice")
            xs[name] = s
        elif c == "V" and method == "source" and (m := _V.fullmatch(s)):
            if m.group(2) != f"{m.group(1)}_age":
                raise ValueError(f"{cell}: control source on node {m.group(2)}, not {m.group(1)}_age: {s!r}")
            if m.group(1) in vs:
                raise ValueError(f"{cell}: two control sources for {m.group(1)}")
            vs[m.group(1)] = (s, _float(m.group(3), f"{cell}: {s!r}"))
        elif c == "E" and method == "source" and (m := _E.fullmatch(s)):
            dev = m.group(1)
            if m.group(3) != f"{dev}_gi" or m.group(4) != f"{dev}_age":
                raise ValueError(f"{cell}: E source of {dev} not between its gate, {dev}_gi and {dev}_age: {s!r}")
            _float(m.group(5), f"{cell}: gain in {s!r}")
            if dev in es:
                raise ValueError(f"{cell}: two E sources for {dev}")
            es[dev] = s
        else:
            raise ValueError(f"{cell}: line not understood for the {method} method: {s!r}")
    if not xs:
        raise ValueError(f"{cell}: no device in the netlist")
    out: dict[str, Injected] = {}
    for name, s in xs.items():
        (d,) = profile.devices(s)
        tok = s.split()
        if method == "source":
            if d.model.endswith("__aged"):
                raise ValueError(f"{cell}: {name} is on an aged model copy in a controlled-source netlist")
            if d.g != f"{name}_gi":
                raise ValueError(f"{cell}: {name}'s gate is {d.g}, not {name}_gi: no controlled source drives it")
            if name not in vs or name not in es:
                raise ValueError(f"{cell}: {name} lacks its V{name}_age or E{name}_dvth line")
            e = es[name].split()
            gate = e[1]
            e[1] = "g"
            x = tok[:]
            x[1], x[3], x[4] = "d", "s", "b"
            out[name] = Injected(d, d.model, d.params, [vs[name][0], " ".join(e), " ".join(x)], vs[name][1], gate)
        else:
            if not d.model.endswith("__aged"):
                raise ValueError(f"{cell}: {name} is on {d.model}, not an aged copy, in a model-card netlist")
            dv = [t for t in tok[6:] if t.lower().startswith("dvto=")]
            if len(dv) != 1:
                raise ValueError(f"{cell}: {name} has {len(dv)} dvto parameters (one wanted)")
            value = _float(dv[0].split("=", 1)[1], f"{cell}: {name} dvto")
            params = " ".join(t for t in tok[6:] if not t.lower().startswith("dvto="))
            x = tok[:]
            x[1], x[2], x[3], x[4] = "d", "g", "s", "b"
            out[name] = Injected(d, d.model[: -len("__aged")], params, [" ".join(x)], value, d.g)
    extra = sorted((set(vs) | set(es)) - set(xs))
    if extra:
        raise ValueError(f"{cell}: control lines for device(s) {extra} that the netlist does not hold")
    return out


def _parameters(text: str) -> dict[str, str]:
    return {k.lower(): v for k, _, v in (t.partition("=") for t in text.split())}


def wiring(text: str, subckt: str, cell: str, method: str) -> list[str]:
    """Every way in which the cell in an aged netlist departs from the kit's .subckt `subckt`, one message per
    device and field: the ports, the set of devices, and per device its drain, source and bulk nets, the net that
    drives its gate, its device type, W, L and other parameters (dvto aside on a model card). An empty list when
    they agree; a netlist that parse_netlist refuses is a ValueError."""
    inj = parse_netlist(text, cell, method)
    head = re.match(r"\.subckt\s+(\S+)([^\n]*)", subckt, re.I)
    if not head or head.group(1) != cell:
        raise ValueError(f"the kit text is not the .subckt of {cell}")
    kit_devices = {d.name: d for d in profile.devices(subckt)}
    out = []

    # ports and devices
    ports = re.search(r"^\.subckt\s+%s\s([^\n]*)$" % re.escape(cell), text, re.M | re.I).group(1).split()
    if ports != head.group(2).split():
        out.append(f"ports {' '.join(ports)}, the kit's {head.group(2).strip()}")
    out += [f"{name}: in the kit but not in the netlist" for name in sorted(set(kit_devices) - set(inj))]
    out += [f"{name}: in the netlist but not in the kit" for name in sorted(set(inj) - set(kit_devices))]

    # each device against its kit line
    for name, want in kit_devices.items():
        if name not in inj:
            continue
        it = inj[name]
        x = it.device
        for what, seen, expected in (("drain net", x.d, want.d), ("gate net", it.gate, want.g),
                                     ("source net", x.s, want.s), ("bulk net", x.b, want.b),
                                     ("model", it.model, want.model)):
            if seen != expected:
                out.append(f"{name}: {what} {seen}, the kit's {expected}")
        for what, seen, expected in (("W", x.w_um, want.w_um), ("L", x.l_um, want.l_um)):
            if not math.isclose(seen, expected, rel_tol=1e-9):
                out.append(f"{name}: {what} {seen:g} um, the kit's {expected:g} um")
        given, kit_given = _parameters(it.params), _parameters(want.params)
        for key in sorted((set(given) | set(kit_given)) - {"w", "l"}):
            if given.get(key) != kit_given.get(key):
                out.append(f"{name}: parameter {key} {given.get(key, 'absent')}, "
                           f"the kit's {kit_given.get(key, 'absent')}")
    return out


# --------------------------------------------------------------------------------------------------
# Judging
# --------------------------------------------------------------------------------------------------

def worst(rows: list[dict]) -> dict:
    """The row with the largest |error| (the first of equal ones)."""
    if not rows:
        raise ValueError("no device to pick from")
    best = rows[0]
    for r in rows[1:]:
        if abs(r["error_V"]) > abs(best["error_V"]):
            best = r
    return best


def judge(rep: Report, corner_name: str, rows: list[dict]) -> None:
    """One item per device (|lin_V - request_V| <= BOUND_V) and the corner's worst device as a note, with its
    |Vds| = VDD shift beside it. rows: cell, device, request_V, lin_V, sat_V."""
    judged = []
    for r in rows:
        err = r["lin_V"] - r["request_V"]
        r = dict(r, error_V=err)
        judged.append(r)
        rep.add(f"{corner_name}:{r['cell']}:{r['device']}", abs(err) <= BOUND_V,
                f"shift {r['lin_V'] * 1e3:+.4f} mV at |Vds| = {VDS_LIN_V * 1e3:g} mV, requested "
                f"{r['request_V'] * 1e3:+.4f} mV, error {err * 1e3:+.4f} mV (bound {BOUND_V * 1e3:g} mV); "
                f"at |Vds| = VDD {r['sat_V'] * 1e3:+.4f} mV")
    if judged:
        w = worst(judged)
        rep.notes.append(f"{corner_name}: worst device {w['cell']}/{w['device']}: error {w['error_V'] * 1e3:+.4f} mV "
                         f"(shift {w['lin_V'] * 1e3:+.4f} mV for {w['request_V'] * 1e3:+.4f} mV requested; at "
                         f"|Vds| = VDD {w['sat_V'] * 1e3:+.4f} mV) over {len(judged)} devices")


def _requests(path: Path, corner: dict) -> dict:
    if not path.is_file():
        raise ValueError(f"requests file missing: {path}")
    try:
        doc = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ValueError(f"{path}: cannot read: {e}") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("cells"), dict):
        raise ValueError(f"{path}: no cells")
    for k, want in (("corner", corner.get("name")), ("method", corner.get("method"))):
        if doc.get(k) != want:
            raise ValueError(f"{path}: {k} {doc.get(k)!r}, the corner's is {want!r}")
    for k in ("temp_C", "vdd_V"):
        if not isinstance(doc.get(k), (int, float)) or float(doc[k]) != float(corner[k]):
            raise ValueError(f"{path}: {k} {doc.get(k)!r}, the corner's is {corner[k]!r}")
    return doc


def _match(cell: str, inj: dict[str, Injected], req: dict, method: str) -> None:
    """The requests and the netlist name the same devices, with the same model, polarity, W and L."""
    if not isinstance(req, dict):
        raise ValueError(f"{cell}: requests not a table")
    miss_net = sorted(set(req) - set(inj))
    miss_req = sorted(set(inj) - set(req))
    if miss_net or miss_req:
        raise ValueError(f"{cell}: device(s) {miss_net} requested but not in the netlist, {miss_req} in the netlist "
                         f"but not requested")
    for name, it in inj.items():
        r = req[name]
        dv = r.get("dvth_V") if isinstance(r, dict) else None
        if isinstance(dv, bool) or not isinstance(dv, (int, float)) or not math.isfinite(dv):
            raise ValueError(f"{cell}/{name}: requested dvth_V {dv!r} is not a finite number")
        d = it.device
        if (r.get("model"), r.get("polarity")) != (it.model, d.polarity) or \
                not (isinstance(r.get("w_um"), (int, float)) and isinstance(r.get("l_um"), (int, float))) or \
                not (math.isclose(r["w_um"], d.w_um, rel_tol=1e-9) and math.isclose(r["l_um"], d.l_um, rel_tol=1e-9)):
            raise ValueError(f"{cell}/{name}: requests say {r.get('polarity')} {r.get('model')} W={r.get('w_um')} "
                             f"L={r.get('l_um')}, the netlist {d.polarity} {it.model} W={d.w_um:g} L={d.l_um:g}")
        if method == "card":
            dvto = r.get("dvto_V")
            if not isinstance(dvto, (int, float)) or not math.isclose(dvto, it.value, rel_tol=1e-6, abs_tol=1e-12):
                raise ValueError(f"{cell}/{name}: requests give dvto_V {dvto!r}, the netlist dvto={it.value!r}")


def check(corners: list[str], cell_names: list[str], build: Path, workers: int | None = None,
          params: dict | None = None) -> Report:
    """Every device of every cell's aged netlist at every aged corner given: extracted shift against the request
    (build/ageing/CORNER/shifts.json), within BOUND_V. A cell whose netlist is wired otherwise than the kit's
    subckt is an error per difference and gets no bench. A fresh corner has nothing injected and is noted."""
    rep = Report("idvg")
    build = Path(build)
    try:
        params = params if params is not None else corner_table.load_params()
    except (OSError, ValueError) as e:
        rep.errors.append(f"parameters: {e}")
        return rep
    if not cell_names:
        rep.errors.append("no cell given")
    todo: list[tuple[dict, str, Path, list[Unit], dict[str, tuple[str, str, float]]]] = []
    kit_subckts: dict[str, str] = {}
    rows_by_corner: dict[str, list[dict]] = {}
    aged = 0
    for cname in corners:
        try:
            corner = corner_table.corner(params, cname)
        except KeyError as e:
            rep.errors.append(str(e.args[0]) if e.args else repr(e))
            continue
        if corner.get("kind") != "aged":
            rep.notes.append(f"{cname}: kind {corner.get('kind')!r}, nothing injected")
            continue
        aged += 1
        rows_by_corner[cname] = []
        method = corner.get("method")
        try:
            doc = _requests(build / "ageing" / cname / "shifts.json", corner)
        except ValueError as e:
            rep.errors.append(f"{cname}: {e}")
            continue
        left = sorted(set(doc["cells"]) - set(cell_names))
        if left:
            rep.notes.append(f"{cname}: requests for {len(left)} cell(s) not checked here: {', '.join(left)}")
        for cell in cell_names:
            path = build / "netlists" / cname / f"{cell}.sp"
            try:
                if not path.is_file():
                    raise ValueError(f"aged netlist missing: {path}")
                if cell not in doc["cells"]:
                    raise ValueError(f"no requests for {cell}")
                text = path.read_text()
                if cell not in kit_subckts:
                    kit_subckts[cell] = kit.read_subckt(cell)[0]
                miswired = wiring(text, kit_subckts[cell], cell, method)
                if miswired:
                    rep.errors += [f"{cname}: {cell}: wiring: {m}" for m in miswired]
                    continue
                inj = parse_netlist(text, cell, method)
                _match(cell, inj, doc["cells"][cell], method)
            except (ValueError, OSError, kit.KitError) as e:
                rep.errors.append(f"{cname}: {cell}: {e}")
                continue
            units, who = [], {}
            for name, it in inj.items():
                label = f"{cell}/{name}"
                units.append(Unit(label, it.device.polarity, it.model, it.device.w_um, it.device.l_um,
                                  tuple(it.unit_lines), it.params))
                who[label] = (cell, name, float(doc["cells"][cell][name]["dvth_V"]))
            todo.append((corner, cell, path, units, who))
    benches: list[tuple[Bench, dict[str, tuple[str, str, float]]]] = []
    if todo:
        try:
            models = models_include(build, sorted({u.model for t in todo for u in t[3]}))
            for corner, cell, path, units, who in todo:
                benches.append((bench(f"{corner['name']}/{cell}/idvg", corner, units, models, [path]), who))
        except (ValueError, OSError, kit.KitError, SpiceError) as e:
            rep.errors.append(f"benches: {e}")
            benches = []
    if not aged:
        rep.errors.append("no aged corner given: nothing to check")
    if benches:
        try:
            results = run_jobs([b.job for b, _ in benches], build, workers, progress=False, tolerate=("SpiceError",))
        except SpiceError as e:
            rep.errors.append(str(e))
            results = []
        for (b, who), res in zip(benches, results):
            if "_error" in res:
                rep.errors.append(f"{b.job.name}: {res['_error']}")
                continue
            try:
                got = shifts(b, res)
            except (ValueError, KeyError) as e:
                rep.errors.append(f"{b.job.name}: {e}")
                continue
            for label, (cell, name, req) in who.items():
                s = got[label]
                rows_by_corner[b.corner].append({"cell": cell, "device": name, "request_V": req,
                                                 "lin_V": s["lin_V"], "sat_V": s["sat_V"]})
    for cname, rows in rows_by_corner.items():
        judge(rep, cname, rows)
    return rep
