"""The `receiver` check: the written receiver model (receiver_capacitance1/2) played back in ngspice against the
transistor input pin, both behind one ramp source and series resistance, compared on the lag the pin adds
(*overtime-ccs: method*, "Receiver playback")."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..measure import INPUT_CROSSING_TOL_S
from . import Report
from .ccs_sta import nearest_index

ROOT = Path(__file__).resolve().parent.parent.parent
SETTINGS = ROOT / "params" / "receiver.toml"
SETTING_KEYS = {"lag_target_ps", "interval_fraction", "window_rc", "margin_ps", "steps_per_rc",
                "model_steps_per_rc"}

BOUND_FRAC = 0.02                # the model's lag within 2 % of the transistor pin's, at both crossings
MIN_LAG_S = 20e-12               # the transistor pin's lag at the delay threshold, at least
MOVE_PCT = 0.02                  # a listed model's error may move this many points of per cent ...
MOVE_FRAC = 0.001                # ... or this share of the value listed
PENDING_PREFIX = "overtime:receiver_capacitance:"


def load_settings(path: Path = SETTINGS) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"receiver settings missing: {path}")
    s = tomllib.loads(path.read_text())
    if set(s) != SETTING_KEYS:
        raise ValueError(f"{path}: keys {sorted(s)}, not {sorted(SETTING_KEYS)}")
    if not 0 < s["interval_fraction"] < 1 or s["interval_fraction"] == 0.5:
        raise ValueError(f"{path}: interval_fraction {s['interval_fraction']} is not inside (0, 1) or is a midpoint")
    if min(s["lag_target_ps"], s["window_rc"], s["steps_per_rc"], s["model_steps_per_rc"]) <= 0 or \
            s["margin_ps"] < 0:
        raise ValueError(f"{path}: a length or count is not positive")
    return s


# --------------------------------------------------------------------------------------------------
# The tables of a written library
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """A receiver table in SI units: C1 and C2 over index_1 (slew, s) and, at timing level, index_2 (load, F)."""
    index_1: np.ndarray
    index_2: np.ndarray | None
    c1: np.ndarray
    c2: np.ndarray

    def at(self, slew_s: float, load_F: float | None = None) -> tuple[float, float]:
        """C1 and C2 at a slew (and load), linear in each axis as an STA tool interpolates. A point outside an
        axis is an error: the model would be extrapolated there."""
        from ..interp import bilinear

        axes = [(self.index_1, slew_s, "slew")] + ([(self.index_2, load_F, "load")] if self.index_2 is not None
                                                   else [])
        for axis, x, what in axes:
            if x is None or not axis[0] <= x <= axis[-1]:
                raise ValueError(f"{what} {x} is outside the table's axis {axis[0]:.6g} to {axis[-1]:.6g}")
        if self.index_2 is None:
            return (float(np.interp(slew_s, self.index_1, self.c1)), float(np.interp(slew_s, self.index_1, self.c2)))
        return (bilinear(self.index_1, self.index_2, self.c1, slew_s, load_F),
                bilinear(self.index_1, self.index_2, self.c2, slew_s, load_F))


def _values(group, kind: str, units: dict, two_d: bool, where: str) -> tuple[np.ndarray, np.ndarray | None, np.ndarray]:
    from .. import liberty

    i1 = liberty.floats(group.get("index_1")) * units["time_s"]
    i2 = liberty.floats(group.get("index_2")) * units["cap_F"] if two_d else None
    v = liberty.floats(group.get("values")) * units["cap_F"]
    shape = (i1.size, i2.size) if two_d else (i1.size,)
    if v.size != int(np.prod(shape)) or i1.size < 2 or (two_d and i2.size < 2):
        raise liberty.LibertyReadError(f"{where}: {kind} has {v.size} values for axes {shape}")
    for axis in (i1, i2) if two_d else (i1,):
        if np.any(np.diff(axis) <= 0):
            raise liberty.LibertyReadError(f"{where}: an axis of {kind} does not strictly increase")
    if not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise liberty.LibertyReadError(f"{where}: {kind} holds a value that is not a positive capacitance")
    return i1, i2, v.reshape(shape)


def _pair(found: dict, where: str, two_d: bool) -> Table:
    from .. import liberty

    if set(found) != {1, 2}:
        raise liberty.LibertyReadError(f"{where}: receiver_capacitance{({1, 2} - set(found)).pop()} missing beside "
                                       f"its partner")
    (a1, b1, c1), (a2, b2, c2) = found[1], found[2]
    if not np.array_equal(a1, a2) or (two_d and not np.array_equal(b1, b2)):
        raise liberty.LibertyReadError(f"{where}: C1 and C2 tables on different axes")
    return Table(a1, b1, c1, c2)


def library_receivers(path: Path) -> dict:
    """The receiver tables and input-pin capacitances of a written library: {"pin": {(cell, pin, input edge):
    Table}, "timing": {(cell, arc key, input edge): Table}, "caps": {(cell, pin): (rise, fall) in F}}. A table
    without its C1/C2 partner, of the wrong shape, on axes that do not increase, or holding a value that is not a
    positive capacitance, and an input pin without capacitances, are errors."""
    from .. import kit, liberty

    lib = liberty.read(path)
    units = liberty.units(lib)
    out = {"pin": {}, "timing": {}, "caps": {}, "related": {}}

    def name(v) -> str:
        return str(v).strip().strip('"')

    for cell in lib.get_groups("cell"):
        cname = name(cell.args[0])
        for pin in cell.get_groups("pin"):
            pname = name(pin.args[0])
            if name(pin.get("direction", "")) != "input":
                continue
            try:
                out["caps"][(cname, pname)] = (float(pin["rise_capacitance"]) * units["cap_F"],
                                               float(pin["fall_capacitance"]) * units["cap_F"])
            except (KeyError, TypeError, ValueError) as e:
                raise liberty.LibertyReadError(f"{path}: {cname}/{pname} lacks rise/fall_capacitance") from e
            groups = pin.get_groups("receiver_capacitance")
            if len(groups) > 1:
                raise liberty.LibertyReadError(f"{path}: {cname}/{pname}: {len(groups)} receiver_capacitance groups")
            for g in groups:
                for edge in ("rise", "fall"):
                    found = {}
                    for n in (1, 2):
                        tabs = g.get_groups(f"receiver_capacitance{n}_{edge}")
                        if len(tabs) > 1:
                            raise liberty.LibertyReadError(f"{path}: {cname}/{pname} receiver_capacitance{n}_{edge} "
                                                           "given twice")
                        if tabs:
                            where = f"{path}: {cname}/{pname}"
                            i1, _, v = _values(tabs[0], f"receiver_capacitance{n}_{edge}", units, False, where)
                            found[n] = (i1, None, v)
                    if found:
                        out["pin"][(cname, pname, edge)] = _pair(found, f"{path}: {cname}/{pname} {edge}", False)
    for cname, pname, rel, sense, when, tg in liberty.timing_groups(lib):
        key = kit.Arc(rel, pname, sense, "", when or None, None, None).key
        for edge in ("rise", "fall"):
            found = {}
            where = f"{path}: {cname} {key}"
            for n in (1, 2):
                tabs = tg.get_groups(f"receiver_capacitance{n}_{edge}")
                if len(tabs) > 1:
                    raise liberty.LibertyReadError(f"{where}: receiver_capacitance{n}_{edge} given twice")
                if tabs:
                    found[n] = _values(tabs[0], f"receiver_capacitance{n}_{edge}", units, True, where)
            if found:
                if (cname, key, edge) in out["timing"]:
                    raise liberty.LibertyReadError(f"{where}: {edge} receiver tables given twice")
                out["timing"][(cname, key, edge)] = _pair(found, f"{where} {edge}", True)
                out["related"][(cname, key)] = rel
    return out


# --------------------------------------------------------------------------------------------------
# Playback points
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Playback:
    id: str                    # CORNER/CELL/PIN/EDGE/pin/k or CORNER/CELL/PIN/EDGE/ARC/k
    corner: str
    cell: str
    pin: str
    edge: str                  # the input's edge
    level: str                 # "pin" or "timing"
    arc: str                   # the arc whose output carries the load (timing level: the table's own)
    slew_s: float              # the source's slew
    load_F: float
    state: str                 # side state label
    r_ohm: float

    @property
    def model(self) -> tuple[str, str, str, str]:
        return self.corner, self.cell, self.pin, self.edge


def inside(axis, k: int, fraction: float) -> float:
    """A value at `fraction` of interval k of an axis, on a log scale."""
    lo, hi = float(axis[k]), float(axis[k + 1])
    return math.exp(math.log(lo) + fraction * (math.log(hi) - math.log(lo)))


def intervals(n: int) -> list[int]:
    """The first, middle and last interval of an axis of n values (fewer when they coincide)."""
    return sorted({0, (n - 2) // 2, n - 2})


def resistance(caps: tuple[float, float], lag_target_s: float) -> float:
    """lag_target over the smaller pin capacitance, rounded up to three significant digits."""
    c = min(caps)
    if not c > 0:
        raise ValueError(f"pin capacitance {c} F is not positive")
    r = lag_target_s / c
    step = 10.0 ** (math.floor(math.log10(r)) - 2)
    return math.ceil(r / step - 1e-9) * step


def plan(corner: str, tables: dict, pin_rows: dict, states: dict, arcs: dict, settings: dict) -> list[Playback]:
    """The playback points of one corner. pin_rows: {(cell, pin, edge): (arc key, load F, [state per index_1])}
    from receiver.csv; states: {(cell, arc key, output edge): {(i, j): state}} from points.csv; arcs: {(cell, arc
    key): kit.Arc}. A pin-level table without its row, or a timing-level table without its states, is an error."""
    from ..sta import input_edge

    out = []
    f = settings["interval_fraction"]
    lag = settings["lag_target_ps"] * 1e-12
    for (cell, pin, edge), t in sorted(tables["pin"].items()):
        if (cell, pin, edge) not in pin_rows:
            raise ValueError(f"{corner}/{cell}/{pin} {edge}: pin-level table with no row in the receiver file")
        arc, load, row_states = pin_rows[(cell, pin, edge)]
        if len(row_states) != t.index_1.size:
            raise ValueError(f"{corner}/{cell}/{pin} {edge}: {len(row_states)} states for {t.index_1.size} slews")
        r = resistance(tables["caps"][(cell, pin)], lag)
        for n, k in enumerate(intervals(t.index_1.size)):
            s = inside(t.index_1, k, f)
            out.append(Playback(f"{corner}/{cell}/{pin}/{edge}/pin/{n}", corner, cell, pin, edge, "pin", arc, s, load,
                                row_states[nearest_index(t.index_1, s)], r))
    for (cell, key, edge), t in sorted(tables["timing"].items()):
        a = arcs.get((cell, key))
        if a is None:
            raise ValueError(f"{corner}/{cell}: timing-level receiver table of unknown arc {key}")
        out_edge = next(e for e in ("rise", "fall") if input_edge(a.sense, e) == edge)
        grid_states = states.get((cell, key, out_edge))
        if not grid_states:
            raise ValueError(f"{corner}/{cell} {key} {out_edge}: no side states in the points file")
        r = resistance(tables["caps"][(cell, a.related_pin)], lag)
        n1, n2 = t.index_1.size - 2, t.index_2.size - 2
        for n, (i, j) in enumerate(sorted({(n1, 0), (0, n2), (n1 // 2, n2 // 2)})):
            s, ld = inside(t.index_1, i, f), inside(t.index_2, j, f)
            at = (nearest_index(t.index_1, s), nearest_index(t.index_2, ld))
            if at not in grid_states:
                raise ValueError(f"{corner}/{cell} {key} {out_edge}: no side state at grid point {at}")
            out.append(Playback(f"{corner}/{cell}/{a.related_pin}/{edge}/{key}/{n}", corner, cell, a.related_pin, edge,
                                "timing", key, s, ld, grid_states[at], r))
    return out


# --------------------------------------------------------------------------------------------------
# Crossings and the comparison
# --------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Levels:
    vdd: float
    v_threshold: float         # the delay threshold
    v_far: float               # the far slew threshold
    v_lo: float
    v_hi: float
    span: float                # slew thresholds' distance, as a share of the swing
    slew_derate: float
    tstart_s: float


def levels(hdr, vdd: float, edge: str, tstart_s: float) -> Levels:
    th = hdr.thresholds
    lo, hi = th[f"slew_lower_threshold_pct_{edge}"] / 100, th[f"slew_upper_threshold_pct_{edge}"] / 100
    return Levels(vdd, th[f"input_threshold_pct_{edge}"] / 100 * vdd, (hi if edge == "rise" else lo) * vdd, lo * vdd,
                  hi * vdd, hi - lo, hdr.slew_derate, tstart_s)


def ramp(slew_s: float, lv: Levels) -> float:
    """The full source ramp of a slew."""
    return slew_s * lv.slew_derate / lv.span


def source_crossing(v: float, slew_s: float, lv: Levels, edge: str) -> float:
    """When the source ramp itself crosses v: the crossing of the pin's node with no pin on it."""
    share = v / lv.vdd if edge == "rise" else 1.0 - v / lv.vdd
    return lv.tstart_s + share * ramp(slew_s, lv)


@dataclass(frozen=True)
class Lags:
    threshold_s: float         # lag at the delay threshold
    far_s: float               # lag at the far slew threshold
    slew_s: float              # the slew the node saw, as the library's index (measured / slew_derate)


def lags(meas: dict, i: int, slew_s: float, lv: Levels, edge: str, what: str) -> Lags:
    """The lags of point i from a run's measures. A missing or non-finite measure, or a source that did not cross
    where the ramp asks, is an error."""
    from ..spice import SpiceError

    got = {}
    for k in ("tsrc", "tth", "tfar", "tlo", "thi"):
        v = meas.get(f"{k}{i}")
        if v is None or not np.isfinite(v):
            raise SpiceError(f"{what}: measure {k}{i} missing from ngspice output")
        got[k] = float(v)
    want = source_crossing(lv.v_threshold, slew_s, lv, edge)
    if abs(got["tsrc"] - want) > INPUT_CROSSING_TOL_S:
        raise SpiceError(f"{what}: the source crossed its threshold at {got['tsrc']:.6g} s, the ramp asks for "
                         f"{want:.6g} s")
    return Lags(got["tth"] - want, got["tfar"] - source_crossing(lv.v_far, slew_s, lv, edge),
                abs(got["thi"] - got["tlo"]) / lv.slew_derate)


@dataclass
class Result:
    point: Playback
    pin: Lags
    model: Lags
    c1_F: float
    c2_F: float

    @property
    def errors(self) -> tuple[float, float]:
        """The model's lag over the transistor pin's, less one, at the delay and the far threshold."""
        return self.model.threshold_s / self.pin.threshold_s - 1.0, self.model.far_s / self.pin.far_s - 1.0

    @property
    def worst(self) -> tuple[float, str]:
        """The error of larger size and where it is (the delay threshold of equal ones)."""
        e_th, e_far = self.errors
        return (e_far, "far") if abs(e_far) > abs(e_th) else (e_th, "delay")

    def text(self) -> str:
        e_th, e_far = self.errors
        p = self.point
        return (f"{p.id} (source slew {p.slew_s * 1e12:.4g} ps, pin slew {self.pin.slew_s * 1e12:.4g} ps, load "
                f"{p.load_F * 1e15:.4g} fF, Rs {p.r_ohm:g} ohm, C1 {self.c1_F * 1e15:.4g} fF, C2 {self.c2_F * 1e15:.4g} "
                f"fF): lag at the delay threshold {self.pin.threshold_s * 1e12:.2f} ps, model "
                f"{self.model.threshold_s * 1e12:.2f} ps ({e_th:+.2%}); at the far threshold "
                f"{self.pin.far_s * 1e12:.2f} ps, model {self.model.far_s * 1e12:.2f} ps ({e_far:+.2%})")


def lag_problems(results: list[Result]) -> list[str]:
    """A transistor pin that lags by less than MIN_LAG_S at the delay threshold: its resistance hides the pin."""
    return [f"{r.point.id}: Rs {r.point.r_ohm:g} ohm gives a lag of {r.pin.threshold_s * 1e12:.3f} ps at the delay "
            f"threshold, under {MIN_LAG_S * 1e12:g} ps" for r in results if not r.pin.threshold_s >= MIN_LAG_S]


def worst(results: list[Result]) -> Result:
    """The point whose larger error is largest in size (the first of equal ones)."""
    if not results:
        raise ValueError("no point to pick the worst from")
    best = results[0]
    for r in results[1:]:
        if abs(r.worst[0]) > abs(best.worst[0]):
            best = r
    return best


def within(r: Result) -> bool:
    return all(abs(e) <= BOUND_FRAC for e in r.errors)


def listed_moved(row: dict, error_frac: float) -> list[str]:
    got = 100 * error_frac
    if abs(got - row["error_pct"]) > max(MOVE_PCT, MOVE_FRAC * abs(row["error_pct"])):
        return [f"error {got:+.3f} %, listed {row['error_pct']:+.3f} %"]
    return []


def judge(results: list[Result], left_out: list[dict], corners: list[str]) -> Report:
    """One item per receiver model (corner, cell, input pin, input edge): every playback point within 2 % of the
    lag at both crossings; for a listed model, it still misses and its worst error has not moved. A listed model
    with no playback point, and a transistor lag under the floor, are errors."""
    rep = Report("receiver")
    rows = {(r["corner"], r["cell"], r["pin"], r["edge"]): r for r in left_out if r["corner"] in corners}
    rep.errors += lag_problems(results)
    by_model: dict[tuple, list[Result]] = {}
    for r in results:
        by_model.setdefault(r.point.model, []).append(r)
    for key, rs in sorted(by_model.items()):
        w = worst(rs)
        item = "/".join(key)
        row = rows.get(key)
        ok = all(within(r) for r in rs)
        if row is None:
            rep.add(item, ok, f"{len(rs)} points, worst {w.text()}")
        else:
            why = (["now within 2 % of the lag: take it off the list"] if ok else []) + listed_moved(row, w.worst[0])
            rep.add(item, not why, f"left out, listed; {len(rs)} points, worst {w.text()}"
                    + (f"; {'; '.join(why)}" if why else ""))
    rep.errors += [f"left-out receiver model {'/'.join(k)} has no playback point" for k in sorted(set(rows) - set(by_model))]
    for corner in sorted({r.point.corner for r in results}):
        rs = [r for r in results if r.point.corner == corner]
        models = {r.point.model for r in rs}
        kept = sum(1 for m in models if all(within(r) for r in by_model[m]))
        errs = np.array([r.worst[0] for r in rs])
        rep.notes.append(f"{corner}: {kept} of {len(models)} receiver models within 2 % of the lag at every point; "
                         f"{sum(1 for r in rs if within(r))} of {len(rs)} points within it, median error "
                         f"{np.median(errs):+.2%}, worst {worst(rs).text()}")
    return rep


# --------------------------------------------------------------------------------------------------
# Published against full library, pending rows, drafts
# --------------------------------------------------------------------------------------------------

def published_problems(full: dict, published: dict, left_out: set[tuple[str, str, str]], corner: str,
                       edges_gone: set[tuple[str, str, str]] = frozenset()) -> list[str]:
    """A listed model (cell, pin, edge) must be written at neither level in the published library, nor must a
    timing-level table of an arc edge left out whole (edges_gone: cell, arc key, input edge); every other table of
    the full library must be there with the same values."""
    out = []
    for level in ("pin", "timing"):
        for key, t in full[level].items():
            cell, edge = key[0], key[2]
            pin = key[1] if level == "pin" else full["related"][(cell, key[1])]
            gone = (cell, pin, edge) in left_out or (level == "timing" and key in edges_gone)
            got = published[level].get(key)
            name = f"{corner}/{'/'.join(key)} ({level} level)"
            if gone and got is not None:
                out.append(f"{name}: left out but written in the published library")
            elif not gone and (got is None or not (np.array_equal(got.c1, t.c1) and np.array_equal(got.c2, t.c2))):
                out.append(f"{name}: not written as in the full library")
    return out


def coverage_problems(full: dict, inputs: dict[str, list[str]], corner: str) -> list[str]:
    """Every input pin of every cell ({cell: [input pins]}) must have a pin-level table for both edges in the full
    library; one that has none would never be played back."""
    return [f"{corner}/{cell}/{pin} {edge}: no pin-level receiver table in the full library"
            for cell, pins in sorted(inputs.items()) for pin in pins for edge in ("rise", "fall")
            if (cell, pin, edge) not in full["pin"]]


def pending_key(key: tuple[str, str, str, str]) -> str:
    return PENDING_PREFIX + "/".join(key)


def pending_problems(left_out: list[dict], pending_text: str) -> list[str]:
    """Every listed model must stand on signoff/pending as overtime:receiver_capacitance:CORNER/CELL/PIN/EDGE, and
    every such row must be a listed model."""
    listed = {pending_key((r["corner"], r["cell"], r["pin"], r["edge"])) for r in left_out}
    rows = {line.split()[0] for line in pending_text.splitlines()
            if line.strip() and not line.lstrip().startswith("#") and line.split()[0].startswith(PENDING_PREFIX)}
    return ([f"{k} is left out but has no row on signoff/pending" for k in sorted(listed - rows)]
            + [f"signoff/pending row {k} names no left-out receiver model" for k in sorted(rows - listed)])


def draft_text(results: list[Result]) -> tuple[str, str]:
    """The [[model]] rows for params/receiver_left_out.toml and their signoff/pending lines: every model with a
    point past the bound. A draft to read and commit, never written by CI."""
    by_model: dict[tuple, list[Result]] = {}
    for r in results:
        by_model.setdefault(r.point.model, []).append(r)
    toml, pending = [], []
    for key, rs in sorted(by_model.items()):
        if all(within(r) for r in rs):
            continue
        w = worst(rs)
        err, where = w.worst
        toml += ["", "[[model]]"] + [f'{k} = "{v}"' for k, v in zip(("corner", "cell", "pin", "edge"), key)]
        toml += [f"error_pct = {round(100 * err, 3)}", f'point = "{w.point.id}"']
        pending.append(f"{pending_key(key)}   receiver model left out (receiver_capacitance1/2_{key[3]}, pin and timing "
                       f"level): its playback lags {100 * err:+.2f} % off the transistor pin's at the "
                       f"{'far slew' if where == 'far' else 'delay'} threshold, point {w.point.id.split('/', 4)[4]} "
                       f"(pin slew {w.pin.slew_s * 1e12:.4g} ps, Rs {w.point.r_ohm:g} ohm), bound 2 % of the lag")
    return "\n".join(toml) + "\n", "\n".join(pending) + "\n"


# --------------------------------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------------------------------

def timing(p: Playback, lv: Levels, caps: tuple[float, float], settings: dict,
           model: bool = False) -> tuple[float, float, float]:
    """The ramp, the run's stop time and its largest step for a point (of the transistor pin, or of the model)."""
    tramp = ramp(p.slew_s, lv)
    rc = p.r_ohm * max(caps)
    tstop = lv.tstart_s + tramp + settings["window_rc"] * rc + settings["margin_ps"] * 1e-12
    return tramp, tstop, min(tramp, rc) / settings["model_steps_per_rc" if model else "steps_per_rc"]


def _point_values(i: int, p: Playback, lv: Levels, tramp: float, tstop: float, tmax: float, node: str) -> dict:
    from ..characterise import deck_number as n

    v_from, v_to = (0.0, lv.vdd) if p.edge == "rise" else (lv.vdd, 0.0)
    return dict(i=i, id=p.id, r_ohm=n(p.r_ohm), v_from=n(v_from), v_to=n(v_to), tstart_s=n(lv.tstart_s),
                tramp_end_s=n(lv.tstart_s + tramp), tstep_s=n(tmax), tstop_s=n(tstop), tmax_s=n(tmax),
                v_th=n(lv.v_threshold), v_far=n(lv.v_far), v_lo=n(lv.v_lo), v_hi=n(lv.v_hi), edge=p.edge, node=node)


def pin_jobs(points: list[Playback], hdr, cells: dict, params: dict, settings: dict, caps: dict, models: Path,
             netlists: dict) -> list:
    """One ngspice process per (corner, cell, input pin, edge, side state, loaded output): the transistor pin
    behind Rs at each of its points."""
    from ..characterise import deck_number as n
    from ..corners import corner
    from ..direct import check_netlist, find_arc
    from ..spice import Job, render
    from ..unseen import parse_state

    groups: dict[tuple, list[Playback]] = {}
    for p in points:
        out_pin = find_arc(cells[p.cell], p.arc).pin
        groups.setdefault((p.corner, p.cell, p.pin, p.edge, p.state, out_pin), []).append(p)
    jobs = []
    for (cn, cell_name, pin, edge, state, out_pin), pts in sorted(groups.items()):
        cell = cells[cell_name]
        c = corner(params, cn)
        vdd = float(c["vdd_V"])
        lv = levels(hdr, vdd, edge, params["sim"]["tstart_ps"] * 1e-12)
        netlist = Path(netlists[(cn, cell_name)]).resolve()
        check_netlist(netlist, cell)
        blocks, spec, cost = [], [], 0.0
        for i, p in enumerate(pts):
            tramp, tstop, tmax = timing(p, lv, caps[(cn, cell_name, pin)], settings)
            cost += tstop / tmax
            blocks.append(render("receiver_point.sp", slew_lib=n(p.slew_s / hdr.time_s), load_lib=n(p.load_F / hdr.cap_f),
                                 cload_f=n(p.load_F), **_point_values(i, p, lv, tramp, tstop, tmax, pin)))
            spec.append({"i": i, "id": p.id})
        side = "\n".join(f"V{q} {q} 0 {n(vdd if v else 0.0)}" for q, v in sorted(parse_state(state).items()))
        v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        th = hdr.thresholds
        deck = render("receiver.sp", cell=cell_name, pin=pin, edge=edge, side=state, out=out_pin, corner=cn,
                      temp_C=n(c["temp_C"]), vdd_V=n(vdd), slew_lo_pct=n(th[f"slew_lower_threshold_pct_{edge}"]),
                      slew_hi_pct=n(th[f"slew_upper_threshold_pct_{edge}"]), slew_span=n(lv.span),
                      tstart_s=n(lv.tstart_s), models=models, netlist=netlist, options=params["sim"]["options"],
                      side_sources=side, v_from=n(v_from), v_to=n(v_to),
                      tramp0_end_s=n(lv.tstart_s + ramp(pts[0].slew_s, lv)), r0_ohm=n(pts[0].r_ohm),
                      ports=" ".join(cell.ports), cload0_f=n(pts[0].load_F), points="\n".join(blocks))
        jobs.append(Job(f"{cn}/{cell_name}/{pin}/{edge}/{state}/receiver", deck, "overtime.spice:reduce_vectors",
                        {"vectors": {}, "points": spec}, [], cost))
    return jobs


def model_jobs(points: list[Playback], values: dict[str, tuple[float, float]], hdr, params: dict, settings: dict,
               caps: dict, libraries: dict[str, Path]) -> list:
    """One ngspice process per (corner, cell, input pin, edge): the two-piece model behind Rs at each point, with
    the C1 and C2 of values[point id]."""
    from ..characterise import deck_number as n
    from ..corners import corner
    from ..spice import Job, render

    groups: dict[tuple, list[Playback]] = {}
    for p in points:
        groups.setdefault(p.model, []).append(p)
    jobs = []
    for (cn, cell_name, pin, edge), pts in sorted(groups.items()):
        vdd = float(corner(params, cn)["vdd_V"])
        lv = levels(hdr, vdd, edge, params["sim"]["tstart_ps"] * 1e-12)
        blocks, spec, cost = [], [], 0.0
        for i, p in enumerate(pts):
            c1, c2 = values[p.id]
            tramp, tstop, tmax = timing(p, lv, caps[(cn, cell_name, pin)], settings, model=True)
            cost += tstop / tmax
            blocks.append(render("receiver_model_point.sp", c1_f=n(c1), c2_f=n(c2), c1_lib=n(c1 / hdr.cap_f),
                                 c2_lib=n(c2 / hdr.cap_f), **_point_values(i, p, lv, tramp, tstop, tmax, "pin")))
            spec.append({"i": i, "id": p.id})
        v_from, v_to = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        c10, c20 = values[pts[0].id]
        deck = render("receiver_model.sp", cell=cell_name, pin=pin, edge=edge, corner=cn, library=libraries[cn],
                      v_th=n(lv.v_threshold), first_side="<" if edge == "rise" else ">",
                      options=params["sim"]["options"], c10_f=n(c10), c20_f=n(c20), r0_ohm=n(pts[0].r_ohm),
                      v_from=n(v_from), v_to=n(v_to), tstart_s=n(lv.tstart_s),
                      tramp0_end_s=n(lv.tstart_s + ramp(pts[0].slew_s, lv)), points="\n".join(blocks))
        jobs.append(Job(f"{cn}/{cell_name}/{pin}/{edge}/receiver_model", deck, "overtime.spice:reduce_vectors",
                        {"vectors": {}, "points": spec}, [], cost))
    return jobs


def job_lags(jobs: list, results: list[dict], by_id: dict[str, Playback], hdr, params: dict) -> dict[str, Lags]:
    """{point id: Lags} of every point of the jobs' runs. A failed run or a point measured twice is an error."""
    from ..corners import corner
    from ..spice import SpiceError

    out = {}
    for job, res in zip(jobs, results):
        if "_error" in res:
            raise SpiceError(f"{job.name}: {res['_error']}")
        for sp in job.spec["points"]:
            p = by_id[sp["id"]]
            lv = levels(hdr, float(corner(params, p.corner)["vdd_V"]), p.edge, params["sim"]["tstart_ps"] * 1e-12)
            if p.id in out:
                raise SpiceError(f"{p.id}: measured twice")
            out[p.id] = lags(res["measures"], sp["i"], p.slew_s, lv, p.edge, f"{job.name} {p.id}")
    return out


# --------------------------------------------------------------------------------------------------
# Files beside the library
# --------------------------------------------------------------------------------------------------

def read_pin_rows(path: Path, cap_f: float) -> dict[tuple[str, str, str], tuple[str, float, list[str]]]:
    """receiver.csv: {(cell, pin, edge): (arc key, load in F, [state per slew])}."""
    from .. import liberty

    out: dict[tuple, tuple] = {}
    for _, row in liberty.csv_rows(path, liberty.RECEIVER_COLUMNS):
        key = (row["cell"], row["pin"], row["edge"])
        load = float(row["load"]) * cap_f
        arc, ld, states = out.setdefault(key, (row["arc"], load, []))
        if (arc, ld) != (row["arc"], load):
            raise ValueError(f"{path}: {'/'.join(key)} taken from two arc tables or loads")
        states.append(row["state"])
    return out


def read_states(path: Path) -> dict[tuple[str, str, str], dict[tuple[int, int], str]]:
    """points.csv: {(cell, arc key, output edge): {(slew index, load index): side state}}."""
    from .. import kit, liberty

    rows: dict[tuple, list[tuple[float, float, str]]] = {}
    for _, row in liberty.csv_rows(path, liberty.POINTS_COLUMNS):
        key = kit.Arc(row["related_pin"], row["pin"], row["timing_sense"], "", row["when"] or None, None, None).key
        rows.setdefault((row["cell"], key, row["edge"]), []).append(
            (float(row["index_1"]), float(row["index_2"]), row["state"]))
    out = {}
    for key, pts in rows.items():
        i1, i2 = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
        out[key] = {(i1.index(a), i2.index(b)): s for a, b, s in pts}
    return out


# --------------------------------------------------------------------------------------------------
# The whole check on a build
# --------------------------------------------------------------------------------------------------

def run(set_name: str, corners: list[str], build: Path, pending_path: Path, workers: int | None = None,
        left_out_path: Path | None = None, draft: Path | None = None, settings_path: Path | None = None) -> Report:
    """The check on a build, at the corners given. With draft, the models that this measurement finds past the
    bound are written to draft (TOML) and draft.pending (signoff/pending lines), to read and commit by hand."""
    import time

    from .. import liberty, sta
    from ..characterise import load_cells
    from ..corners import cell_set, load_params
    from ..spice import SpiceError, run_jobs

    rep = Report("receiver")
    try:
        settings = load_settings(settings_path or SETTINGS)
        params = load_params()
        hdr, cells = load_cells(cell_set(set_name))
        left_out = liberty.load_receiver_left_out(left_out_path or liberty.RECEIVER_LEFT_OUT)
        edge_rows = liberty.load_edges_left_out()
        pending_text = Path(pending_path).read_text()
    except (OSError, ValueError, KeyError) as e:
        rep.errors.append(str(e))
        return rep
    rep.errors += pending_problems(left_out, pending_text)
    left_run = liberty.rows_of_run(left_out, corners, cells)
    edges_run = liberty.rows_of_run(edge_rows, corners, cells)

    build = Path(build)
    models = build.resolve() / "models" / "tt.spice"
    netlists = {(c, cell): build.resolve() / "netlists" / c / f"{cell}.sp" for c in corners for cell in cells}
    libdir = build / "lib" / set_name
    fulls = {c: libdir / "merged_full" / f"{c}.lib" for c in corners}
    files = [models, *netlists.values(), *fulls.values()]
    files += [libdir / "merged" / f"{c}.lib" for c in corners]
    files += [libdir / c / name for c in corners for name in (liberty.RECEIVER_FILE, liberty.POINTS_FILE)]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        rep.errors.append(f"{len(missing)} file(s) missing, first {missing[0]}: run `overtime characterise`")
        return rep

    arcs = {(cn, a.key): a for cn, c in cells.items() for a in c.arcs}
    points: list[Playback] = []
    tables: dict[str, dict] = {}
    problems = []
    for c in corners:
        try:
            tables[c] = library_receivers(fulls[c])
            published = library_receivers(libdir / "merged" / f"{c}.lib")
            problems += coverage_problems(tables[c], {name: cell.inputs for name, cell in cells.items()}, c)
            gone = {(cell, key, sta.input_edge(arcs[(cell, key)].sense, edge))
                    for cell, key, edge in liberty.left_out_at(edges_run, c)}
            problems += published_problems(tables[c], published, {(r["cell"], r["pin"], r["edge"]) for r in left_run
                                                                  if r["corner"] == c}, c, gone)
            points += plan(c, tables[c], read_pin_rows(libdir / c / liberty.RECEIVER_FILE, hdr.cap_f),
                           read_states(libdir / c / liberty.POINTS_FILE), arcs, settings)
        except (liberty.LibertyReadError, OSError, ValueError, KeyError) as e:
            rep.errors.append(f"{c}: {e}")
    if rep.errors:
        return rep
    caps = {(c, cell, pin): v for c in corners for (cell, pin), v in tables[c]["caps"].items()}
    by_id = {p.id: p for p in points}

    t0 = time.monotonic()
    try:
        jobs = pin_jobs(points, hdr, cells, params, settings, caps, models, netlists)
        pin_lags = job_lags(jobs, run_jobs(jobs, build, workers), by_id, hdr, params)
        values, results = {}, []
        for p in points:
            t = tables[p.corner]["pin"][(p.cell, p.pin, p.edge)] if p.level == "pin" else \
                tables[p.corner]["timing"][(p.cell, p.arc, p.edge)]
            try:
                values[p.id] = t.at(pin_lags[p.id].slew_s, p.load_F if p.level == "timing" else None)
            except ValueError as e:
                problems.append(f"{p.id}: the pin saw a slew of {pin_lags[p.id].slew_s * 1e12:.4g} ps: {e}")
        ready = [p for p in points if p.id in values]
        mjobs = model_jobs(ready, values, hdr, params, settings, caps, fulls)
        model_lags = job_lags(mjobs, run_jobs(mjobs, build, workers), by_id, hdr, params)
    except SpiceError as e:
        rep.errors.append(f"ngspice runs: {e}")
        return rep
    results = [Result(p, pin_lags[p.id], model_lags[p.id], *values[p.id]) for p in ready]
    judged = judge(results, left_run, corners)
    judged.errors = problems + judged.errors + rep.errors
    judged.notes.append(f"cost: {len(points)} points, {len(jobs)} transistor and {len(mjobs)} model runs in "
                        f"{time.monotonic() - t0:.1f} s wall time (runs from the cache count as none)")
    if draft is not None:
        toml, pending = draft_text(results)
        Path(draft).write_text(toml)
        Path(f"{draft}.pending").write_text(pending)
    return judged
