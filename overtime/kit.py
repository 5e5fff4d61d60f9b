"""Kit reader: the kit Liberty (header, grids, arcs, pins), the cell subckts and the trimmed model include.

The kit Liberty is read only for its header values, index grids, arc list, pin directions, functions, areas,
max_capacitance and max_transition; no timing value of it is ever written to an output library. A value the project
needs that the kit does not give (the header's default_max_transition, an output pin's max_capacitance or
max_transition) is an error when the kit is read, never a stand-in.
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
KIT_LIB_CORNER = "tt_025C_1v80"
MODEL_SECTION = "tt"
COMBINED = "libs.tech/combined"


class KitError(RuntimeError):
    """The kit or a part of it cannot be read."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit: str = KIT_NAME) -> Path:
    d = pdk_root() / kit
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", kit) or not d.is_dir():
        raise KitError(f"kit {kit!r} not found under {pdk_root()} (set PDK_ROOT)")
    return d


def kit_liberty_path(kit: str = KIT_NAME) -> Path:
    p = kit_dir(kit) / f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{KIT_LIB_CORNER}.lib"
    if not p.is_file():
        raise KitError(f"kit Liberty missing: {p}")
    return p


def kit_spice_path(kit: str = KIT_NAME) -> Path:
    p = kit_dir(kit) / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"
    if not p.is_file():
        raise KitError(f"kit cell netlist missing: {p}")
    return p


def combined_lib_path(kit: str = KIT_NAME) -> Path:
    p = kit_dir(kit) / COMBINED / "sky130.lib.spice"
    if not p.is_file():
        raise KitError(f"kit model library missing: {p}")
    return p


# --------------------------------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------------------------------

@dataclass
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    cap_unit: tuple[float, str]
    thresholds: dict[str, float]          # input_threshold_pct_rise ... slew_upper_threshold_pct_fall
    slew_derate: float
    nom_voltage: float
    default_max_transition: float         # library time unit

    @property
    def time_s(self) -> float:
        return unit_seconds(self.time_unit)

    @property
    def cap_f(self) -> float:
        v, u = self.cap_unit
        return v * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[u.lower()]

    @property
    def current_a(self) -> float:
        return unit_value(self.current_unit, "A")


@dataclass
class Table:
    index_1: np.ndarray       # input_net_transition, library time unit
    index_2: np.ndarray       # total_output_net_capacitance, library cap unit


@dataclass
class Arc:
    related_pin: str
    pin: str
    sense: str                # positive_unate / negative_unate / non_unate
    timing_type: str
    when: str | None
    rise: Table               # grid of cell_rise (output rising)
    fall: Table               # grid of cell_fall (output falling)

    @property
    def key(self) -> str:
        w = f"_when_{re.sub(r'[^A-Za-z0-9]+', '_', self.when)}" if self.when else ""
        return f"{self.related_pin}_{self.pin}_{self.sense}{w}"


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    max_capacitance: float | None = None     # library cap unit; every output pin has one (read_kit_liberty)
    max_transition: float | None = None      # library time unit; every output pin has one (read_kit_liberty)
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class Cell:
    name: str
    area: float
    pins: dict[str, Pin]
    pg_pins: list[dict]
    arcs: list[Arc]
    ports: list[str] = field(default_factory=list)   # subckt port order
    subckt: str = ""                                  # the kit's .subckt text

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins.values() if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins.values() if p.direction == "output"]


def unit_value(text: str, base: str) -> float:
    m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([a-zA-Z]*)\s*", text)
    if not m or not m.group(2).endswith(base):
        raise KitError(f"cannot read unit {text!r} (expected ...{base})")
    mult = float(m.group(1) or 1)
    prefix = m.group(2)[: -len(base)]
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}
    if prefix not in scale:
        raise KitError(f"cannot read unit prefix in {text!r}")
    return mult * scale[prefix]


def unit_seconds(text: str) -> float:
    return unit_value(text, "s")


def _cut(text: str, cells: list[str]) -> str:
    """Header plus the named cell groups, cut from the text before parsing (parsing all 12 MB takes ~16 s)."""
    first = re.search(r"\n    cell \(", text)
    if not first:
        raise KitError("kit Liberty has no cell group")
    parts = [text[: first.start()]]
    for c in cells:
        m = re.search(r'\n    cell \("%s"\) \{\n' % re.escape(c), text)
        if not m:
            raise KitError(f"cell {c} not in kit Liberty")
        nxt = re.search(r"\n    cell \(", text[m.end():])
        end = m.end() + nxt.start() if nxt else text.rindex("}")
        parts.append(text[m.start(): end])
    return "\n".join(parts) + "\n}\n"


def _s(v) -> str:
    return str(v).strip('"')


def _positive(where: str, name: str, v) -> float:
    """A Liberty number that must be finite and > 0; anything else is a KitError naming it."""
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise KitError(f"{where}: {name} is not a number: {v!r}") from None
    if not (math.isfinite(x) and x > 0):
        raise KitError(f"{where}: {name} must be a positive number, not {v!r}")
    return x


def _pin_limit(cell: Cell, pin: str, limit: str) -> float:
    if pin not in cell.pins:
        raise KitError(f"{cell.name} has no pin {pin}")
    v = getattr(cell.pins[pin], limit)
    if v is None:
        raise KitError(f"{cell.name}/{pin}: no {limit} in the kit Liberty")
    return _positive(f"{cell.name}/{pin}", limit, v)


def max_capacitance(cell: Cell, pin: str) -> float:
    """max_capacitance of an output pin (library cap unit). A pin without one is an error: no stand-in (such as
    the last load of the grid) takes its place."""
    return _pin_limit(cell, pin, "max_capacitance")


def max_transition(cell: Cell, pin: str) -> float:
    """max_transition of an output pin (library time unit). A pin without one is an error: the header's
    default_max_transition does not take its place."""
    return _pin_limit(cell, pin, "max_transition")


def read_kit_liberty(cells: list[str], path: Path | None = None) -> tuple[Header, dict[str, Cell]]:
    from liberty.parser import parse_liberty

    path = Path(path) if path else kit_liberty_path()
    if not path.is_file():
        raise KitError(f"kit Liberty missing: {path}")
    lib = parse_liberty(_cut(path.read_text(), cells))

    def attr(name):
        v = lib.get(name)
        if v is None:
            raise KitError(f"kit Liberty header lacks {name}")
        return v

    thr = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thr[k] = float(attr(k))
    cu = attr("capacitive_load_unit")
    hdr = Header(time_unit=_s(attr("time_unit")), voltage_unit=_s(attr("voltage_unit")),
                 current_unit=_s(attr("current_unit")), leakage_power_unit=_s(attr("leakage_power_unit")),
                 pulling_resistance_unit=_s(attr("pulling_resistance_unit")),
                 cap_unit=(float(cu[0]), _s(cu[1])), thresholds=thr,
                 slew_derate=float(attr("slew_derate_from_library")), nom_voltage=float(attr("nom_voltage")),
                 default_max_transition=_positive("kit Liberty header", "default_max_transition",
                                                  attr("default_max_transition")))

    out: dict[str, Cell] = {}
    for cg in lib.get_groups("cell"):
        name = _s(cg.args[0])
        pins: dict[str, Pin] = {}
        arcs: list[Arc] = []
        for pg in cg.get_groups("pin"):
            pn = _s(pg.args[0])
            mc = pg.get("max_capacitance")
            mt = pg.get("max_transition")
            fn = pg.get("function")
            rp, rg = pg.get("related_power_pin"), pg.get("related_ground_pin")
            if rp is None or rg is None:
                raise KitError(f"{_s(cg.args[0])}/{pn}: no related_power_pin or related_ground_pin")
            direction = _s(pg["direction"])
            where = f"{_s(cg.args[0])}/{pn}"
            for limit, v in (("max_capacitance", mc), ("max_transition", mt)):
                if direction == "output" and v is None:
                    raise KitError(f"{where}: output pin without {limit} in the kit Liberty")
            pins[pn] = Pin(pn, direction, _s(fn) if fn is not None else None,
                           _positive(where, "max_capacitance", mc) if mc is not None else None,
                           _positive(where, "max_transition", mt) if mt is not None else None, _s(rp), _s(rg))
            for tg in pg.get_groups("timing"):
                tables = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    t = tg.get_group(kind)
                    tables[kind] = Table(np.asarray(t.get_array("index_1")).ravel().astype(float),
                                         np.asarray(t.get_array("index_2")).ravel().astype(float))
                # one grid per output edge: the transition table must share its delay table's axes
                for d, tr in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                    a, b = tables[d], tables[tr]
                    if a.index_1.shape != b.index_1.shape or a.index_2.shape != b.index_2.shape or \
                            not (np.allclose(a.index_1, b.index_1, rtol=1e-5)
                                 and np.allclose(a.index_2, b.index_2, rtol=1e-5)):
                        raise KitError(f"{_s(cg.args[0])}/{pn}: {tr} and {d} have different axes")
                when = tg.get("when")
                arcs.append(Arc(_s(tg["related_pin"]), pn, _s(tg["timing_sense"]),
                                _s(tg.get("timing_type", "combinational")), _s(when) if when is not None else None,
                                tables["cell_rise"], tables["cell_fall"]))
        pgs = []
        for g in cg.get_groups("pg_pin"):
            pgs.append({"name": _s(g.args[0]), **{a.name: _s(a.value) for a in g.attributes}})
        out[name] = Cell(name, float(cg["area"]), pins, pgs, arcs)
    for c in cells:
        if c not in out:
            raise KitError(f"cell {c} not parsed from kit Liberty")
    return hdr, out


# --------------------------------------------------------------------------------------------------
# SPICE
# --------------------------------------------------------------------------------------------------

def read_subckt(cell: str, path: Path | None = None) -> tuple[str, list[str]]:
    """The kit's .subckt of a cell, as it is, and its port order."""
    path = Path(path) if path else kit_spice_path()
    text = path.read_text()
    m = re.search(r"^\.subckt %s ([^\n]*)\n(.*?)^\.ends[^\n]*\n" % re.escape(cell), text, re.M | re.S)
    if not m:
        raise KitError(f"no .subckt {cell} in {path}")
    return m.group(0), m.group(1).split()


def device_types(subckt: str) -> list[str]:
    """Device subcircuits (sky130_fd_pr__*) a cell instantiates."""
    return sorted(set(re.findall(r"\b(sky130_fd_pr__\w+)", subckt)))


def load_cells(names: list[str]) -> tuple[Header, dict[str, Cell]]:
    hdr, cells = read_kit_liberty(names)
    for n in names:
        cells[n].subckt, cells[n].ports = read_subckt(n)
    return hdr, cells


def trimmed_models(devices: list[str], kit: str = KIT_NAME, section: str = MODEL_SECTION) -> str:
    """Text of the trimmed model include: the section's .param lines, its parameter files, models_global.spice and the
    .subckt blocks of the given device types from continuous/models_fet.spice."""
    lib = combined_lib_path(kit)
    base = lib.parent
    text = lib.read_text()
    m = re.search(r"^\.lib %s\n(.*?)^\.endl %s" % (section, section), text, re.M | re.S)
    if not m:
        raise KitError(f"section {section} not in {lib}")
    body = m.group(1)
    out = [f"* Trimmed model include: section {section} of {lib}, cut by overtime.kit.trimmed_models.",
           f"* Devices: {' '.join(devices)}"]
    out += [ln for ln in body.splitlines() if ln.startswith(".param")]
    for inc in re.findall(r"^\.include (\S+)", body, re.M):
        name = Path(inc).name
        if name.startswith("parameters_") or name == "models_global.spice":
            out.append(f"* ---- {inc}")
            out.append((base / inc).read_text())
    for d in devices:
        out.append(f"* ---- {d} from continuous/models_fet.spice")
        out.append(device_subckt(d, kit))
    return "\n".join(out) + "\n"


def device_subckt(name: str, kit: str = KIT_NAME) -> str:
    """The .subckt ... .ends block of one device type, cut from the kit's continuous/models_fet.spice as it is
    (the text trimmed_models writes for that device)."""
    fet = (combined_lib_path(kit).parent / "continuous/models_fet.spice").read_text()
    mm = re.search(r"^\.subckt\s+%s\s.*?^\.ends %s\s*$" % (re.escape(name), re.escape(name)), fet, re.M | re.S)
    if not mm:
        raise KitError(f"device {name} not in models_fet.spice")
    return mm.group(0)


# --------------------------------------------------------------------------------------------------
# Liberty boolean functions
# --------------------------------------------------------------------------------------------------

def eval_function(expr: str, values: dict[str, int]) -> int:
    """Evaluate a Liberty function (! ' & * space | + ^ parentheses, 0/1) on pin values."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&|^()*+']", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise KitError(f"cannot parse function {expr!r}")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = v | p_xor()
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_not()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v = v & p_not()
        return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        t = take() if peek() is not None else None
        if t == "(":
            v = p_or()
            if peek() != ")":
                raise KitError(f"unbalanced parentheses in {expr!r}")
            take()
            return v
        if t in ("0", "1"):
            return int(t)
        if t is None or t not in values:
            raise KitError(f"unknown pin {t!r} in {expr!r}")
        return int(values[t])

    v = p_or()
    if pos != len(toks):
        raise KitError(f"trailing tokens in {expr!r}")
    return v


def state_label(state: dict[str, int]) -> str:
    """A side state as text, "B=1,C=0" in pin order, or "none"."""
    return ",".join(f"{k}={v}" for k, v in sorted(state.items())) or "none"


def side_states(cell: Cell, arc: Arc) -> list[dict[str, int]]:
    """Side-input states that sensitise the arc with its sense (the `when` state alone if it has one)."""
    fn = cell.pins[arc.pin].function
    if fn is None:
        raise KitError(f"{cell.name}/{arc.pin} has no function")
    others = [p for p in cell.inputs if p != arc.related_pin]
    states = []
    for bits in range(2 ** len(others)):
        st = {p: (bits >> i) & 1 for i, p in enumerate(others)}
        if arc.when and not eval_function(arc.when, {**st, arc.related_pin: 0}) \
                and not eval_function(arc.when, {**st, arc.related_pin: 1}):
            continue
        lo = eval_function(fn, {**st, arc.related_pin: 0})
        hi = eval_function(fn, {**st, arc.related_pin: 1})
        if lo == hi:
            continue
        sense = "positive_unate" if hi > lo else "negative_unate"
        if arc.sense in (sense, "non_unate"):
            states.append(st)
    if not states:
        raise KitError(f"{cell.name} {arc.key}: no side state sensitises it")
    return states
