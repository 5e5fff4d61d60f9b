"""Liberty writer (NLDM beside CCS) and the reader that the project's checks use (on liberty-parser)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from . import kit

CCS_TEMPLATE = "ccs_template"


def _n(x: float) -> str:
    """A Liberty number: six significant digits, as the kit writes its axes (a vector's time to 0.1 fs at 1 ns,
    its current to 1 ppm); the committed samples stay under their 1 MB budget with it."""
    return f"{float(x):.6g}"


def _row(xs) -> str:
    return ", ".join(_n(x) for x in xs)


def template_name(t: kit.Table) -> str:
    return f"delay_template_{len(t.index_1)}x{len(t.index_2)}"


def receiver_template_name(index_1) -> str:
    return f"receiver_cap_template_{len(index_1)}"


def header_text(libname: str, hdr: kit.Header, corner: dict, templates: dict[str, kit.Table],
                comment: str, receiver_templates: dict[str, np.ndarray] | None = None) -> str:
    th = hdr.thresholds
    vdd = float(corner["vdd_V"])
    lines = [f"/* {comment} */", f'library ("{libname}") {{',
             '  technology ("cmos");', '  delay_model : "table_lookup";', '  bus_naming_style : "%s[%d]";',
             f'  time_unit : "{hdr.time_unit}";', f'  voltage_unit : "{hdr.voltage_unit}";',
             f'  current_unit : "{hdr.current_unit}";', f'  leakage_power_unit : "{hdr.leakage_power_unit}";',
             f'  pulling_resistance_unit : "{hdr.pulling_resistance_unit}";',
             f"  capacitive_load_unit ({_n(hdr.cap_unit[0])}, {hdr.cap_unit[1]});"]
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        lines.append(f"  {k} : {_n(th[k])};")
    lines += [f"  slew_derate_from_library : {_n(hdr.slew_derate)};",
              f"  default_max_transition : {_n(hdr.default_max_transition)};", "  default_fanout_load : 1;",
              "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
              "  default_inout_pin_cap : 0;", "  default_cell_leakage_power : 0;",
              "  default_leakage_power_density : 0;",
              "  nom_process : 1;", f"  nom_temperature : {_n(corner['temp_C'])};", f"  nom_voltage : {_n(vdd)};",
              f'  operating_conditions ("{corner["name"]}") {{', "    process : 1;",
              f"    temperature : {_n(corner['temp_C'])};", f"    voltage : {_n(vdd)};",
              '    tree_type : "balanced_tree";', "  }",
              f'  default_operating_conditions : "{corner["name"]}";']
    for name, v in (("VPWR", vdd), ("VGND", 0.0), ("VPB", vdd), ("VNB", 0.0), ("VDD", vdd)):
        lines.append(f"  voltage_map ({name}, {_n(v)});")
    for name, t in sorted(templates.items()):
        lines += [f'  lu_table_template ("{name}") {{', '    variable_1 : "input_net_transition";',
                  '    variable_2 : "total_output_net_capacitance";',
                  f'    index_1 ("{_row(t.index_1)}");', f'    index_2 ("{_row(t.index_2)}");', "  }"]
    for name, i1 in sorted((receiver_templates or {}).items()):
        lines += [f'  lu_table_template ("{name}") {{', '    variable_1 : "input_net_transition";',
                  f'    index_1 ("{_row(i1)}");', "  }"]
    lines += [f'  output_current_template ("{CCS_TEMPLATE}") {{', '    variable_1 : "input_net_transition";',
              '    variable_2 : "total_output_net_capacitance";', '    variable_3 : "time";', "  }"]
    return "\n".join(lines) + "\n"


def _table(kind: str, tmpl: str, i1, i2, values: np.ndarray, scale: float, ind: str) -> list[str]:
    out = [f'{ind}{kind} ("{tmpl}") {{', f'{ind}  index_1 ("{_row(i1)}");', f'{ind}  index_2 ("{_row(i2)}");',
           f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(np.asarray(r) * scale)}"' for r in values]
    out.append(", \\\n".join(rows) + " );")
    out.append(f"{ind}}}")
    return out


def _table_1d(kind: str, tmpl: str, i1, values, scale: float, ind: str) -> list[str]:
    return [f'{ind}{kind} ("{tmpl}") {{', f'{ind}  index_1 ("{_row(i1)}");',
            f'{ind}  values ("{_row(np.asarray(values) * scale)}");', f"{ind}}}"]


def _receiver_pin(pin: str, receiver: dict, hdr: kit.Header, left_out: frozenset, ind: str) -> list[str]:
    """The pin-level receiver_capacitance group of an input pin: C1 and C2 of each input edge not left out."""
    body = []
    for edge in ("rise", "fall"):
        if (pin, edge) in left_out:
            continue
        rt = receiver[(pin, edge)]
        for n in (1, 2):
            body += _table_1d(f"receiver_capacitance{n}_{edge}", receiver_template_name(rt["index_1"]),
                              rt["index_1"], rt[f"c{n}_F"], 1 / hdr.cap_f, ind + "  ")
    return [f"{ind}receiver_capacitance () {{", *body, f"{ind}}}"] if body else []


def _vectors(kind: str, table: dict, hdr: kit.Header, ind: str) -> list[str]:
    t_s, c_f, i_a = hdr.time_s, hdr.cap_f, hdr.current_a
    out = [f"{ind}{kind} () {{"]
    for p in table["points"]:
        out += [f'{ind}  vector ("{CCS_TEMPLATE}") {{',
                f"{ind}    reference_time : {_n(p['reference_time_s'] / t_s)};",
                f'{ind}    index_1 ("{_n(p["slew_s"] / t_s)}");',
                f'{ind}    index_2 ("{_n(p["load_F"] / c_f)}");',
                f'{ind}    index_3 ("{_row(np.asarray(p["i_t"]) / t_s)}");',
                f'{ind}    values ("{_row(np.asarray(p["i_a"]) / i_a)}");', f"{ind}  }}"]
    out.append(f"{ind}}}")
    return out


def cell_text(cell: kit.Cell, res: dict, hdr: kit.Header, left_out: frozenset = frozenset(),
              receiver_left_out: frozenset = frozenset(), edges_left_out: frozenset = frozenset()) -> str:
    """A cell's Liberty group; left_out holds (arc key, output edge) pairs whose output_current group is not
    written (their NLDM tables are), receiver_left_out (input pin, input edge) pairs whose receiver capacitances
    are written at neither level, and edges_left_out (arc key, output edge) pairs written not at all: no cell_EDGE,
    EDGE_transition, output_current_EDGE or receiver table of that edge. An arc with both edges left out has no
    timing group."""
    ind = "  "
    L = [f'{ind}cell ("{cell.name}") {{', f"{ind}  area : {_n(cell.area)};"]
    for pg in cell.pg_pins:
        L.append(f'{ind}  pg_pin ("{pg["name"]}") {{')
        for k in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
            if k in pg:
                L.append(f'{ind}    {k} : "{pg[k]}";')
        L.append(f"{ind}  }}")
    for pin in cell.pins.values():
        L.append(f'{ind}  pin ("{pin.name}") {{')
        L.append(f'{ind}    direction : "{pin.direction}";')
        L.append(f'{ind}    related_power_pin : "{pin.related_power_pin}";')
        L.append(f'{ind}    related_ground_pin : "{pin.related_ground_pin}";')
        if pin.direction == "input":
            caps = res["pins"][pin.name]
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                L.append(f"{ind}    {k} : {_n(caps[k + '_F'] / hdr.cap_f)};")
            if pin.max_transition:
                L.append(f"{ind}    max_transition : {_n(pin.max_transition)};")
            L += _receiver_pin(pin.name, res["receiver"], hdr, receiver_left_out, ind + "    ")
        else:
            if pin.function:
                L.append(f'{ind}    function : "{pin.function}";')
            L.append(f"{ind}    max_capacitance : {_n(kit.max_capacitance(cell, pin.name))};")
            L.append(f"{ind}    max_transition : {_n(kit.max_transition(cell, pin.name))};")
            for akey, ar in res["arcs"].items():
                arc = ar["arc"]
                if arc.pin != pin.name:
                    continue
                edges = [e for e in ("rise", "fall") if (akey, e) not in edges_left_out]
                if not edges:
                    continue
                i2 = ind + "    "
                L.append(f"{ind}    timing () {{")
                L.append(f'{i2}related_pin : "{arc.related_pin}";')
                L.append(f'{i2}timing_sense : "{arc.sense}";')
                L.append(f'{i2}timing_type : "{arc.timing_type}";')
                if arc.when:
                    L.append(f'{i2}when : "{arc.when}";')
                for edge in edges:
                    tb = ar[edge]
                    grid = arc.rise if edge == "rise" else arc.fall
                    tm = template_name(grid)
                    L += _table(f"cell_{edge}", tm, tb["index_1"], tb["index_2"], tb["delay_s"],
                                1 / hdr.time_s, i2)
                    L += _table(f"{edge}_transition", tm, tb["index_1"], tb["index_2"], tb["trans_s"],
                                1 / hdr.time_s, i2)
                    if tb["receiver_timing"] and (arc.related_pin, tb["in_edge"]) not in receiver_left_out:
                        for n in (1, 2):
                            L += _table(f"receiver_capacitance{n}_{tb['in_edge']}", tm, tb["index_1"],
                                        tb["index_2"], tb[f"c{n}_F"], 1 / hdr.cap_f, i2)
                    if (akey, edge) not in left_out:
                        L += _vectors(f"output_current_{edge}", tb, hdr, i2)
                L.append(f"{ind}    }}")
        L.append(f"{ind}  }}")
    L.append(f"{ind}}}")
    return "\n".join(L) + "\n"


def templates_of(cells: list[kit.Cell]) -> dict[str, kit.Table]:
    out: dict[str, kit.Table] = {}
    for c in cells:
        for a in c.arcs:
            for t in (a.rise, a.fall):
                out.setdefault(template_name(t), t)
    return out


def receiver_templates_of(cells: list[kit.Cell], results: dict[str, dict],
                          receiver_left_out: frozenset = frozenset()) -> dict[str, np.ndarray]:
    """The templates of the pin-level receiver tables written, none for a model left out."""
    out: dict[str, np.ndarray] = {}
    for c in cells:
        for (pin, edge), rt in results[c.name]["receiver"].items():
            if (c.name, pin, edge) not in receiver_left_out:
                out.setdefault(receiver_template_name(rt["index_1"]), rt["index_1"])
    return out


def write_library(path: Path, libname: str, hdr: kit.Header, corner: dict, cells: list[kit.Cell],
                  results: dict[str, dict], comment: str, left_out: frozenset = frozenset(),
                  receiver_left_out: frozenset = frozenset(), edges_left_out: frozenset = frozenset()) -> Path:
    """left_out: (cell, arc key, output edge) of the output_current groups to leave out; receiver_left_out: (cell,
    input pin, input edge) of the receiver models to leave out; edges_left_out: (cell, arc key, output edge) of the
    arc edges to leave out whole."""
    text = header_text(libname, hdr, corner, templates_of(cells), comment,
                       receiver_templates_of(cells, results, receiver_left_out))
    for c in cells:
        text += cell_text(c, results[c.name], hdr, frozenset((a, e) for cn, a, e in left_out if cn == c.name),
                          frozenset((p, e) for cn, p, e in receiver_left_out if cn == c.name),
                          frozenset((a, e) for cn, a, e in edges_left_out if cn == c.name))
    text += "}\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def library_name(corner: str, cell: str | None = None) -> str:
    return f"overtime_{corner}" + (f"__{cell}" if cell else "")


# --------------------------------------------------------------------------------------------------
# CCS groups left out
# --------------------------------------------------------------------------------------------------

LEFT_OUT = Path(__file__).resolve().parent.parent / "params" / "ccs_left_out.toml"
LEFT_OUT_KEYS = {"corner": str, "cell": str, "arc": str, "edge": str, "calculator": str, "error_pct": float,
                 "error_ps": float, "point": str}
LEFT_OUT_CALCULATORS = ("ccs_ceff", "prima")     # OpenSTA's CCS delay calculators that the gate judges


def _load_rows(path: Path, what: str, group: str, keys: dict[str, type], name: tuple[str, ...]) -> list[dict]:
    """The [[group]] rows of a committed left-out list. A missing file, a row with a missing, extra or mistyped key,
    an edge other than rise or fall, or an item (its `name` keys) listed twice is an error."""
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"list of left-out {what} missing: {path}")
    rows = tomllib.loads(path.read_text()).get(group, [])
    seen = set()
    for n, r in enumerate(rows):
        if set(r) != set(keys):
            raise ValueError(f"{path}: {group} {n} has keys {sorted(r)}, not {sorted(keys)}")
        for k, t in keys.items():
            if not isinstance(r[k], t if t is str else (int, float)) or isinstance(r[k], bool):
                raise ValueError(f"{path}: {group} {n}: {k} is not a {t.__name__}")
        if r["edge"] not in ("rise", "fall"):
            raise ValueError(f"{path}: {group} {n}: edge {r['edge']!r}")
        key = tuple(r[k] for k in name)
        if key in seen:
            raise ValueError(f"{path}: {'/'.join(key)} listed twice")
        seen.add(key)
    return rows


def _check_calculators(path: Path, group: str, rows: list[dict]) -> list[dict]:
    for n, r in enumerate(rows):
        if r["calculator"] not in LEFT_OUT_CALCULATORS:
            raise ValueError(f"{path}: {group} {n}: calculator {r['calculator']!r}, not one of "
                             f"{', '.join(LEFT_OUT_CALCULATORS)}")
    return rows


def load_left_out(path: Path = LEFT_OUT) -> list[dict]:
    """The committed [[group]] rows of output_current groups that the `ccs_sta` gate found missing, one per group
    and calculator that misses: the writer leaves the group out of its corner's libraries when any calculator has
    a row. Beside the errors of _load_rows, a calculator other than ccs_ceff or prima (the row would never be
    judged) is an error."""
    return _check_calculators(path, "group", _load_rows(path, "CCS groups", "group", LEFT_OUT_KEYS,
                                                        ("corner", "cell", "arc", "edge", "calculator")))


EDGE_LEFT_OUT_KEYS = dict(LEFT_OUT_KEYS, lumped_table_ps=float, lumped_spice_ps=float, misses=str)
EDGE_MISSES = ("table", "reduction")    # what a written-library miss comes from, by the lumped-load run


def load_edges_left_out(path: Path = LEFT_OUT) -> list[dict]:
    """The committed [[edge]] rows of arc edges whose written library (NLDM where the output_current group is left
    out) missed the `ccs_sta` gate, one per edge and calculator that misses: the writer leaves cell_EDGE,
    EDGE_transition and output_current_EDGE of the arc out of its corner's libraries. `misses` says whether the
    table itself misses at the lumped total load (table) or the effective-capacitance reduction of the pi net
    (reduction)."""
    rows = _check_calculators(path, "edge", _load_rows(path, "arc edges", "edge", EDGE_LEFT_OUT_KEYS,
                                                       ("corner", "cell", "arc", "edge", "calculator")))
    for n, r in enumerate(rows):
        if r["misses"] not in EDGE_MISSES:
            raise ValueError(f"{path}: edge {n}: misses {r['misses']!r}, not one of {', '.join(EDGE_MISSES)}")
    return rows


def left_out_at(rows: list[dict], corner: str) -> frozenset:
    return frozenset((r["cell"], r["arc"], r["edge"]) for r in rows if r["corner"] == corner)


def rows_of_run(rows: list[dict], corners: list[str], cells) -> list[dict]:
    """The left-out rows that a check run on these corners and cells judges. A row of a cell outside the set is
    judged by the run of a set that has the cell."""
    return [r for r in rows if r["corner"] in corners and r["cell"] in cells]


RECEIVER_LEFT_OUT = LEFT_OUT.parent / "receiver_left_out.toml"
RECEIVER_LEFT_OUT_KEYS = {"corner": str, "cell": str, "pin": str, "edge": str, "error_pct": float, "point": str}


def load_receiver_left_out(path: Path = RECEIVER_LEFT_OUT) -> list[dict]:
    """The committed rows of receiver models (an input pin and edge, both levels) that the `receiver` check found
    missing: the writer leaves each out of its corner's library."""
    return _load_rows(path, "receiver models", "model", RECEIVER_LEFT_OUT_KEYS, ("corner", "cell", "pin", "edge"))


def receiver_left_out_at(rows: list[dict], corner: str) -> frozenset:
    return frozenset((r["cell"], r["pin"], r["edge"]) for r in rows if r["corner"] == corner)


# --------------------------------------------------------------------------------------------------
# Reader for the checks
# --------------------------------------------------------------------------------------------------

class LibertyReadError(RuntimeError):
    pass


def read(path: Path):
    from liberty.parser import parse_liberty

    p = Path(path)
    if not p.is_file():
        raise LibertyReadError(f"Liberty file missing: {p}")
    try:
        return parse_liberty(p.read_text())
    except Exception as e:
        raise LibertyReadError(f"{p}: cannot parse: {e}") from e


def units(lib) -> dict[str, float]:
    def s(name):
        v = lib.get(name)
        if v is None:
            raise LibertyReadError(f"library lacks {name}")
        return str(v).strip('"')
    cu = lib.get("capacitive_load_unit")
    if cu is None:
        raise LibertyReadError("library lacks capacitive_load_unit")
    cap = float(cu[0]) * {"ff": 1e-15, "pf": 1e-12}[str(cu[1]).strip('"').lower()]
    vdd = None
    for a in lib.attributes:
        if a.name == "voltage_map" and str(a.value[0]).strip('"') == "VDD":
            vdd = float(a.value[1])
    if vdd is None:
        raise LibertyReadError("library lacks voltage_map (VDD, ...)")
    return {"time_s": kit.unit_seconds(s("time_unit")), "current_A": kit.unit_value(s("current_unit"), "A"),
            "cap_F": cap, "vdd_V": vdd}


def timing_groups(lib):
    """Every timing group of a parsed library with its cell, pin, related_pin, timing_sense and when (\"\" when
    it has none), names unquoted: (cell, pin, related_pin, timing_sense, when, group)."""
    def s(v) -> str:
        return str(v).strip().strip('"')

    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for tg in pin.get_groups("timing"):
                when = tg.get("when")
                yield (s(cell.args[0]), s(pin.args[0]), s(tg.get("related_pin", "?")),
                       s(tg.get("timing_sense", "?")), s(when) if when is not None else "", tg)


def floats(value) -> np.ndarray:
    """Numbers of a Liberty complex attribute as liberty-parser gives it (a list of quoted strings or a string)."""
    if value is None:
        raise LibertyReadError("attribute missing")
    items = value if isinstance(value, (list, tuple)) else [value]
    s = ",".join(str(x).strip().strip('"') for x in items)
    parts = [x for x in re.split(r"[,\s\"]+", s) if x]
    try:
        return np.array([float(x) for x in parts])
    except ValueError as e:
        raise LibertyReadError(f"not a number list: {s[:60]!r}") from e


# --------------------------------------------------------------------------------------------------
# Thinning figures beside the Liberty files (read by the charge check)
# --------------------------------------------------------------------------------------------------

THINNING_FILE = "thinning.csv"          # beside each corner's per-cell Liberty files
THINNING_COLUMNS = ["cell", "pin", "related_pin", "timing_sense", "when", "edge", "index_1", "index_2", "points",
                    "thin_current_of_peak", "thin_charge_of_total"]


def _write_rows(path: Path, columns: list[str], cells: list[kit.Cell], results: dict[str, dict], row,
               left_out: frozenset = frozenset()) -> Path:
    """A CSV with one row per (cell, arc, output edge, table point): the arc's own columns (cell, pin, related_pin,
    timing_sense, when, edge) followed by row(table, point). Groups in left_out (cell, arc key, edge) get none."""
    import csv

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(columns)
        for c in cells:
            for ar in results[c.name]["arcs"].values():
                arc = ar["arc"]
                for edge in ("rise", "fall"):
                    if (c.name, arc.key, edge) in left_out:
                        continue
                    for p in ar[edge]["points"]:
                        w.writerow([c.name, arc.pin, arc.related_pin, arc.sense, arc.when or "", edge]
                                   + row(ar[edge], p))
    return path


def write_thinning(path: Path, cells: list[kit.Cell], results: dict[str, dict], hdr: kit.Header,
                   left_out: frozenset = frozenset()) -> Path:
    """One row per written output_current vector: its points and the thinning errors of its current (of the
    vector's peak) and of its running charge (of the whole charge), against the full-resolution run."""
    return _write_rows(path, THINNING_COLUMNS, cells, results, lambda t, p: [
        _n(p["slew_s"] / hdr.time_s), _n(p["load_F"] / hdr.cap_f), len(p["i_t"]),
        f"{p['thin_error_of_peak']:.6g}", f"{p['thin_error_of_charge']:.6g}"], left_out)


def csv_rows(path: Path, columns: list[str], missing: str = "") -> list[tuple[int, dict]]:
    """(line number, row) of a CSV file with exactly this header; a missing file, another header or a row with
    another number of fields is an error (`missing` is added to the first one's message)."""
    import csv

    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} missing{missing}")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head != columns:
            raise ValueError(f"{path}: header {head} is not {columns}")
        rows = []
        for n, row in enumerate(rd, 2):
            if len(row) != len(head):
                raise ValueError(f"{path}:{n}: {len(row)} fields, not {len(head)}")
            rows.append((n, dict(zip(head, row))))
    return rows


POINTS_FILE = "points.csv"              # beside each corner's per-cell Liberty files
POINTS_COLUMNS = ["cell", "pin", "related_pin", "timing_sense", "when", "edge", "index_1", "index_2", "state",
                  "delay_s", "transition_s", "transition_state"]


def write_points(path: Path, cells: list[kit.Cell], results: dict[str, dict], hdr: kit.Header) -> Path:
    """One row per table point, also of an arc edge left out of the written libraries: its delay and transition
    (the cell_rise/cell_fall and rise/fall_transition values, in seconds), `state`, the side state with the largest
    delay, which also gave the point's output current and receiver capacitances, and `transition_state`, the one
    with the largest transition. The method comparison reads it, so that two corners are compared only where the
    same side state made the delay."""
    def row(t, p):
        i, j = (int(x) for x in p["at"])
        return [_n(t["index_1"][i]), _n(t["index_2"][j]), p["state"], f"{float(t['delay_s'][i, j]):.9g}",
                f"{float(t['trans_s'][i, j]):.9g}", p["transition_state"]]
    return _write_rows(path, POINTS_COLUMNS, cells, results, row)


RECEIVER_FILE = "receiver.csv"          # beside each corner's per-cell Liberty files
RECEIVER_COLUMNS = ["cell", "pin", "edge", "arc", "out_edge", "index_1", "load", "state"]


def write_receiver(path: Path, cells: list[kit.Cell], results: dict[str, dict], hdr: kit.Header) -> Path:
    """One row per point of every pin-level receiver table: the arc table it was taken from, its load and the side
    state of that point (the slowest), which the receiver check plays it back with."""
    import csv

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(RECEIVER_COLUMNS)
        for c in cells:
            for (pin, edge), rt in results[c.name]["receiver"].items():
                for slew, state in zip(rt["index_1"], rt["states"]):
                    w.writerow([c.name, pin, edge, rt["arc"], rt["out_edge"], _n(slew), _n(rt["load_F"] / hdr.cap_f),
                                state])
    return path


SCREEN_FILE = "screen.csv"              # beside each corner's per-cell Liberty files
SCREEN_COLUMNS = ["cell", "arc", "edge", "state", "index_1", "index_2", "delay_s", "transition_s", "kept"]


def write_screen(path: Path, rows: list) -> Path:
    """One row per side state and screened point of every table with more than one state (characterise.ScreenRow):
    its delay, its transition as written and whether the screen kept the state for the whole grid."""
    import csv

    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(SCREEN_COLUMNS)
        for r in rows:
            w.writerow([r.cell, r.arc, r.out_edge, r.state, _n(r.slew), _n(r.load), f"{r.delay_s:.9g}",
                        f"{r.trans_s:.9g}", "yes" if r.kept else "no"])
    return path
