"""Reports (*overtime-ccs: method*, "Reports"), the parts built so far: the per-device table of the ageing flow (three
stress models) and the card-minus-source comparison of aged delays per model. Every output names the run that made it
and says that the stress coefficients are assumed and not calibrated to sky130."""
from __future__ import annotations

import datetime as dt
import json
import math
from pathlib import Path

import numpy as np

from . import ageing, liberty, provenance

NOTE = "The stress coefficients are assumed and not calibrated to sky130."
# Relative differences are taken where the source delay is at least this: above it the 5 % part of the delay bound
# (max(5 %, 2 ps)) governs; below it a point's delay can be a few ps and a per-cent figure says little.
REL_FLOOR_S = 40e-12


def _stamp(command: str) -> str:
    return f"Made by `{command}` at commit {provenance.commit()} on {dt.date.today().isoformat()}."


def load_requests(build: Path, corner_name: str) -> dict:
    p = ageing.requests_path(build, corner_name)
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `overtime age --corner {corner_name}` first")
    return json.loads(p.read_text())


def _model_requests(build: Path, model: str, cells: list[str]) -> tuple[dict, dict]:
    """The source and card requests of one stress model; both corners must request the same shift of every
    device of the cells."""
    src = load_requests(build, f"tt_125C_1v80_10y_{model}_source")
    crd = load_requests(build, f"tt_125C_1v80_10y_{model}_card")
    for cell in cells:
        if cell not in src["cells"] or cell not in crd["cells"]:
            raise KeyError(f"{cell}: not in the {model} requests of both corners")
        s_rows, c_rows = src["cells"][cell], crd["cells"][cell]
        if set(s_rows) != set(c_rows):
            raise ValueError(f"{cell}: the two {model} corners list different devices")
        for dev in s_rows:
            if not math.isclose(s_rows[dev]["dvth_V"], c_rows[dev]["dvth_V"], rel_tol=1e-12, abs_tol=0.0):
                raise ValueError(f"{cell} {dev}: the two {model} corners request different shifts")
    return src, crd


DEVICE_MODELS = tuple(ageing.MODELS)          # logtime, powerlaw, dcworst


# Stress levels at which the device table shows each duty cycle beside the profile's own
ALPHA_LEVELS_V = (0.7, 0.9, 1.1)


def level_alphas(alphas: dict, v_stress_V: float, cell: str, dev: str, alpha: float) -> str:
    """The table cell of one device's duty cycles at ALPHA_LEVELS_V. The profile's own level, when it is one of
    them, must give the alpha the requests were made from."""
    row = alphas[cell][dev]
    if set(row) != set(ALPHA_LEVELS_V):
        raise ValueError(f"{cell} {dev}: duty cycles at {sorted(row)} V, not at {list(ALPHA_LEVELS_V)} V")
    if v_stress_V in row and not math.isclose(row[v_stress_V], alpha, rel_tol=1e-12, abs_tol=1e-15):
        raise ValueError(f"{cell} {dev}: alpha {row[v_stress_V]!r} at the profile's level {v_stress_V} V, "
                         f"the requests were made from {alpha!r}")
    return " / ".join(f"{row[v]:.4f}" for v in ALPHA_LEVELS_V)


def device_table(build: Path, cells: list[str], command: str, alphas: dict | None = None,
                 v_stress_V: float | None = None) -> str:
    """For each cell and device: polarity, W/L, the profile's alpha; the log-time model's E_F,eff, phi and dVth;
    the power law's share of DC stress and dVth; the all-DC baseline's dVth; the model with the largest shift
    (ageing.largest); and the card's dvto over dVth for each model. Each model's two corners (controlled source,
    model card) must request the same shift of every device, and each model must list the same devices.
    With `alphas` ({cell: {device: {level_V: alpha}}}, from the same profile transient) a column shows each
    device's duty cycle at ALPHA_LEVELS_V; `v_stress_V` is the profile's level."""
    if (alphas is None) != (v_stress_V is None):
        raise ValueError("duty cycles at other levels need the profile's level, and the other way round")
    req = {m: _model_requests(build, m, cells) for m in DEVICE_MODELS}
    src = req["logtime"][0]
    levels = " / ".join(f"{v:g}" for v in ALPHA_LEVELS_V)
    lines = ["# Devices of the aged sample cells: requested threshold shifts of the three stress models", "",
             _stamp(command), NOTE, "",
             f"Corners `tt_125C_1v80_10y_MODEL_source` (controlled source) and `tt_125C_1v80_10y_MODEL_card` (model "
             f"card): {src['lifetime_years']:g} years of the mission profile (params/profile.toml, one fresh "
             f"transient at {src['profile_corner']}), {src['temp_C']:g} C. alpha: share of the period under BTI "
             "stress (the profile's, read by the log-time model). Log-time model (params/logtime.toml): E_F,eff, "
             "the effective Fermi level (eV from the valence band edge), and phi, the trap-density factor. DC power "
             "law with linear damage accumulation (params/powerlaw.toml): DC share, the share of the period that "
             "does the same damage as DC stress at Vg_stress = V_ref = 1.8 V and Vds = 0. Baseline (dcworst): the "
             "power law with every device at Vg_stress = VDD, Vds = 0, alpha = 1. dVth: the requested shift "
             "(positive = |Vth| grows), the same for both methods. largest: the model with the largest shift. "
             "dvto/dVth: the card's `delvto` addition (found by the Id-Vg secant search; negative for pMOS) over "
             "the request, per model.", ""]
    if alphas is not None:
        lines += [f"alpha is taken at the profile's stress level, {v_stress_V:g} V (params/profile.toml). The column "
                  f"alpha at {levels} V shows the same transient's duty cycle at those levels: a device whose "
                  "alpha moves much between them (a stacked device whose source floats one threshold below its "
                  "gate) would count as stressed or not by a few tens of millivolts of body-biased threshold "
                  "near the lowest level.", ""]
    head = ["cell", "device", "polarity", "W/L um", "alpha"] + \
        ([f"alpha at {levels} V"] if alphas is not None else []) + \
        ["E_F,eff eV", "phi", "logtime dVth mV", "DC share", "powerlaw dVth mV", "dcworst dVth mV", "largest",
         "dvto/dVth logtime / powerlaw / dcworst"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for cell in cells:
        devs = set(src["cells"][cell])
        for m in DEVICE_MODELS[1:]:
            if set(req[m][0]["cells"][cell]) != devs:
                raise ValueError(f"{cell}: the logtime and {m} requests list different devices")
        for dev in sorted(devs, key=lambda n: (len(n), n)):
            r = {m: req[m][0]["cells"][cell][dev] for m in DEVICE_MODELS}
            card = {m: req[m][1]["cells"][cell][dev] for m in DEVICE_MODELS}
            top = ageing.largest({m: r[m]["dvth_V"] for m in DEVICE_MODELS})
            lt, pl, dc = r["logtime"], r["powerlaw"], r["dcworst"]
            ratios = " / ".join(f"{card[m]['dvto_V'] / r[m]['dvth_V']:+.4f}" if r[m]["dvth_V"] else
                                f"{1e3 * card[m]['dvto_V']:+.3f} mV for 0" for m in DEVICE_MODELS)
            at = f" {level_alphas(alphas, v_stress_V, cell, dev, lt['alpha'])} |" if alphas is not None else ""
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {dev} | {lt['polarity']} | "
                         f"{lt['w_um']:g}/{lt['l_um']:g} | {lt['alpha']:.4f} |{at} {lt['E_F_eff_eV']:.4f} | "
                         f"{lt['phi']:.4f} | {1e3 * lt['dvth_V']:.3f} | {pl['dc_share']:.4f} | "
                         f"{1e3 * pl['dvth_V']:.3f} | {1e3 * dc['dvth_V']:.3f} | {top} | {ratios} |")
    return "\n".join(lines) + "\n"


def read_points(path: Path) -> dict[tuple, dict]:
    """The points.csv the characteriser writes beside a corner's Liberty: {(cell, pin, related_pin, sense, when,
    edge, index_1, index_2): row}. A missing file, a wrong header or a repeated key is an error."""
    out = {}
    for n, r in liberty.csv_rows(path, liberty.POINTS_COLUMNS):
        key = tuple(r[k] for k in liberty.POINTS_COLUMNS[:8])
        if key in out:
            raise ValueError(f"{path}:{n}: point repeated")
        r["delay_s"] = float(r["delay_s"])
        r["transition_s"] = float(r["transition_s"])
        out[key] = r
    if not out:
        raise ValueError(f"{path}: no point")
    return out


def method_difference(card: dict[tuple, dict], source: dict[tuple, dict], fresh: dict[tuple, dict] | None = None
                      ) -> dict:
    """Card minus source delay at every table point that both corners made from the same side state; points whose states
    differ are counted, not compared. A point of one corner missing from the other is an error. With the fresh corner
    given, the ageing shifts (aged minus fresh) too."""
    if set(card) != set(source):
        raise ValueError(f"the corners hold different points ({len(set(card) ^ set(source))} differ)")
    diff_ps, rel, shift_src, shift_card, skipped = [], [], [], [], 0
    for k in sorted(card):
        a, b = card[k], source[k]
        if a["state"] != b["state"]:
            skipped += 1
            continue
        diff_ps.append(1e12 * (a["delay_s"] - b["delay_s"]))
        if abs(b["delay_s"]) >= REL_FLOOR_S:
            rel.append((a["delay_s"] - b["delay_s"]) / b["delay_s"])
        if fresh is not None:
            f = fresh[k]
            shift_src.append(1e12 * (b["delay_s"] - f["delay_s"]))
            shift_card.append(1e12 * (a["delay_s"] - f["delay_s"]))
    if not diff_ps:
        raise ValueError("no point with the same side state in both corners")
    d = np.array(diff_ps)
    r = np.array(rel) if rel else np.array([np.nan])
    out = {"points": len(d), "skipped_state": skipped, "median_ps": float(np.median(d)),
           "min_ps": float(d.min()), "max_ps": float(d.max()), "rel_points": len(rel),
           "median_pct": 100 * float(np.median(r)), "min_pct": 100 * float(r.min()), "max_pct": 100 * float(r.max())}
    if fresh is not None:
        out["ageing_source_median_ps"] = float(np.median(shift_src))
        out["ageing_card_median_ps"] = float(np.median(shift_card))
        out["ageing_source_max_ps"] = float(np.max(shift_src))
        out["ageing_card_max_ps"] = float(np.max(shift_card))
    return out


def methods_text(stats: dict, per_cell: dict[str, dict], card_corner: str, source_corner: str, fresh_corner: str,
                 command: str) -> str:
    lines = ["# Card minus source: aged delay", "", _stamp(command), NOTE, "",
             f"Delay (cell_rise / cell_fall, 50 % to 50 %) of `{card_corner}` minus `{source_corner}` at every "
             f"table point of the cells below where both took the same side state "
             f"({stats['points']} points; {stats['skipped_state']} left out because the slowest state differs). "
             f"Per cent of the source delay at the points where it is at least {REL_FLOOR_S * 1e12:g} ps (above "
             "that the 5 % part of the delay bound governs). "
             f"Ageing shift: aged minus `{fresh_corner}`.", "",
             f"| cells | points | card - source median ps | min ps | max ps | points >= {REL_FLOOR_S * 1e12:g} ps | "
             "median % | min % | max % | ageing shift median ps (source / card) | largest ps (source / card) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, s in [("all", stats)] + sorted(per_cell.items()):
        lines.append(f"| {name.removeprefix('sky130_fd_sc_hd__')} | {s['points']} | {s['median_ps']:+.3f} | "
                     f"{s['min_ps']:+.3f} | {s['max_ps']:+.3f} | {s['rel_points']} | {s['median_pct']:+.3f} | "
                     f"{s['min_pct']:+.3f} | "
                     f"{s['max_pct']:+.3f} | {s['ageing_source_median_ps']:+.2f} / {s['ageing_card_median_ps']:+.2f} | "
                     f"{s['ageing_source_max_ps']:+.2f} / {s['ageing_card_max_ps']:+.2f} |")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------------
# Side-state screen: what it saves and what it risks
# --------------------------------------------------------------------------------------------------

QUANTITIES = {"delay_s": "delay", "transition_s": "transition"}


def index_text(x: float) -> str:
    """An axis value as points.csv and screen.csv spell it (six significant digits, as Liberty's own)."""
    return f"{float(x):.6g}"


def largest_tables(arcs: dict[str, list[tuple[str, int]]]) -> dict[str, str]:
    """The arc with the most side states of each cell ({cell: [(arc key, states)] in the cell's order}), the first
    of equal ones, for every cell whose largest has more than one state."""
    out = {}
    for cell, counts in arcs.items():
        best = None
        for key, n in counts:
            if best is None or n > best[1]:
                best = (key, n)
        if best is not None and best[1] > 1:
            out[cell] = best[0]
    return out


def screen_study(runs: dict[str, dict[str, np.ndarray]], kept: list[str], table: dict[str, np.ndarray],
                 limit_s: float, screen_points: int) -> dict:
    """The screen against every state at every point of one table. runs: {state: {"delay_s", "transition_s"}} on
    the whole grid, kept: the states the screen kept, table: the written "delay_s" and "transition_s". For each
    quantity, the points where a dropped state exceeds the table and by how much at most, and the list of
    (quantity, (i, j), state, state's value, table's value) where one exceeds it by more than limit_s. The table
    must be the largest of the kept states point by point (to 1e-8, the nine digits of points.csv), or it was not
    built from these runs. A kept state that was not run, no kept state, a missing quantity, another grid shape
    or a non-finite value is an error."""
    labels = list(runs)
    if not kept or any(k not in runs for k in kept):
        raise ValueError(f"kept states {kept} are not all among the states run ({labels})")
    dropped = [k for k in labels if k not in kept]
    out = {"states": len(labels), "kept": list(kept), "points": 0, "listed": []}
    for key, quantity in QUANTITIES.items():
        lost = [k for k in labels if key not in runs[k]]
        if lost or key not in table:
            raise ValueError(f"no {quantity} of {', '.join(lost) or 'the table'}")
        stack = np.stack([np.asarray(runs[k][key], dtype=float) for k in labels])
        written = np.asarray(table[key], dtype=float)
        if stack.shape[1:] != written.shape:
            raise ValueError(f"the {quantity} runs are on a {stack.shape[1:]} grid, the table on {written.shape}")
        if not (np.all(np.isfinite(stack)) and np.all(np.isfinite(written))):
            raise ValueError(f"a {quantity} is not finite")
        mine = stack[[labels.index(k) for k in kept]].max(axis=0)
        off = ~np.isclose(mine, written, rtol=1e-8, atol=0)
        if off.any():
            at = tuple(int(x) for x in np.argwhere(off)[0])
            raise ValueError(f"the written {quantity} at {at} is {written[at] * 1e12:.6g} ps, the largest kept "
                             f"state gives {mine[at] * 1e12:.6g} ps: the build was not made from these runs")
        # a kept state never exceeds the table, so its excess counts as none
        excess = np.zeros(written.shape)
        for label in dropped:
            value = stack[labels.index(label)]
            excess = np.maximum(excess, value - written)
            out["listed"] += [(quantity, at, label, float(value[at]), float(written[at]))
                              for at in np.ndindex(written.shape) if value[at] > written[at] + limit_s]
        out[quantity] = {"missed_points": int(np.count_nonzero(excess > 0)), "largest_miss_s": float(excess.max())}
        out["points"] = int(written.size)
    out["state_points_screened"] = screen_points * len(labels) + out["points"] * len(kept)
    out["state_points_full"] = out["points"] * len(labels)
    return out


def read_screen(path: Path) -> list[dict]:
    """The screen.csv beside a corner's Liberty; a missing file, a wrong header, a short row, a delay or
    transition that is not a finite number, or a kept field other than yes or no is an error."""
    rows = []
    for n, r in liberty.csv_rows(path, liberty.SCREEN_COLUMNS):
        if r["kept"] not in ("yes", "no"):
            raise ValueError(f"{path}:{n}: not a screen row: {list(r.values())}")
        for key in QUANTITIES:
            try:
                r[key] = float(r[key])
            except ValueError as e:
                raise ValueError(f"{path}:{n}: {key}: {e}") from e
            if not math.isfinite(r[key]):
                raise ValueError(f"{path}:{n}: {key} is not finite")
        rows.append(r)
    return rows


def kept_of(rows: list[dict], cell: str, arc: str, edge: str, states: list[str]) -> list[str]:
    """The states that the screen of screen.csv kept for one table, in the order of `states`, the states run. A
    table without rows, or one screened in other states than those run, is an error."""
    mine = {r["state"]: r["kept"] == "yes" for r in rows if (r["cell"], r["arc"], r["edge"]) == (cell, arc, edge)}
    if not mine:
        raise ValueError(f"{cell} {arc} {edge}: not in screen.csv")
    if set(mine) != set(states):
        raise ValueError(f"{cell} {arc} {edge}: screened in {sorted(mine)}, run in {sorted(states)}")
    return [s for s in states if mine[s]]


def written_table(points: dict[tuple, dict], cell: str, arc, edge: str, index_1, index_2) -> dict[str, np.ndarray]:
    """The written delay and transition of one table on its grid, from read_points(); a point missing from the
    file is an error."""
    out = {key: np.empty((len(index_1), len(index_2))) for key in QUANTITIES}
    for i, a in enumerate(index_1):
        for j, b in enumerate(index_2):
            k = (cell, arc.pin, arc.related_pin, arc.sense, arc.when or "", edge, index_text(a), index_text(b))
            if k not in points:
                raise ValueError(f"{cell} {arc.key} {edge}: no written point at ({index_text(a)}, "
                                 f"{index_text(b)}) in points.csv")
            for key in QUANTITIES:
                out[key][i, j] = points[k][key]
    return out


def screen_counts(rows: list[dict], grid_points: dict[tuple[str, str, str], int]) -> dict:
    """Tables screened, state points run by the screen, states kept of those screened, and the state points of the
    screened tables' whole grids: run in the kept states, and as every state would have run them (grid_points:
    {(cell, arc, edge): points of its grid}; a screened table without its count is an error)."""
    states = {(r["cell"], r["arc"], r["edge"], r["state"]): r["kept"] == "yes" for r in rows}
    tables = {(r["cell"], r["arc"], r["edge"]) for r in rows}
    lost = sorted(tables - set(grid_points))
    if lost:
        raise KeyError(f"no grid for the screened table {'/'.join(lost[0])}")
    return {"tables": len(tables), "state_points": len(rows), "states": len(states), "kept": sum(states.values()),
            "kept_points": sum(grid_points[k[:3]] for k, kept in states.items() if kept),
            "every_points": sum(grid_points[k[:3]] for k in states)}


def screening_text(studies: list[dict], counts: dict[str, dict], command: str, set_name: str, arc_given: bool,
                   state_tables: int, keep_within_ps: float = 0.2) -> str:
    """reports/screening.md: the study of each table (screen_study() with its "corner", "cell", "arc", "edge",
    "index_1" and "index_2"), the points where a dropped state exceeds the table by more than keep_within_ps, and
    the screen's counts per corner."""
    corners = list(dict.fromkeys(s["corner"] for s in studies))
    if arc_given:
        which = "the arc asked for, both output edges"
    else:
        which = (f"for each cell of the set `{set_name}` with more than one side state on some arc, the arc with "
                 "the most states (the first of equal ones in the cell's order), both output edges")
    lines = ["# Side-state screen", "", _stamp(command), "",
             f"Every side state of the tables below was run at every point of its grid at {', '.join(corners)} "
             f"({state_tables} state tables) and compared with the table as the build wrote it (`points.csv`). "
             f"The tables are {which}. The screen runs every state at the grid's four corners and centre and fills "
             "the grid with the states whose delay or transition is the largest there, or within "
             f"{keep_within_ps:g} ps of the largest at one of those points. The table takes the largest delay of "
             "the kept states at each point and, apart from it, their largest transition. A miss is a point where "
             "a state that the screen dropped exceeds the written table.", "",
             "| corner | cell | arc | edge | states | kept | points | delay missed points | largest delay miss ps | "
             "transition missed points | largest transition miss ps | state points run (screen / every state) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in studies:
        d, t = s["delay"], s["transition"]
        lines.append(f"| {s['corner']} | {s['cell'].removeprefix('sky130_fd_sc_hd__')} | {s['arc']} | {s['edge']} | "
                     f"{s['states']} | {len(s['kept'])} ({'; '.join(s['kept'])}) | {s['points']} | "
                     f"{d['missed_points']} | {d['largest_miss_s'] * 1e12:.3f} | {t['missed_points']} | "
                     f"{t['largest_miss_s'] * 1e12:.3f} | {s['state_points_screened']} / {s['state_points_full']} |")
    listed = [(s, item) for s in studies for item in s["listed"]]
    lines.append("")
    if listed:
        lines += [f"Points where a dropped state exceeds the table by more than {keep_within_ps:g} ps:", "",
                  "| corner | cell | arc | edge | quantity | index_1 | index_2 | state | state ps | table ps | "
                  "excess ps |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for s, (quantity, (i, j), state, value, written) in listed:
            lines.append(f"| {s['corner']} | {s['cell'].removeprefix('sky130_fd_sc_hd__')} | {s['arc']} | "
                         f"{s['edge']} | {quantity} | {index_text(s['index_1'][i])} | "
                         f"{index_text(s['index_2'][j])} | {state} | {value * 1e12:.3f} | {written * 1e12:.3f} | "
                         f"{(value - written) * 1e12:.3f} |")
    else:
        lines.append(f"No dropped state exceeds the table by more than {keep_within_ps:g} ps at any point studied.")
    lines += ["", "Screen counts of the build, from each corner's `screen.csv`:", "",
              "| corner | tables screened | state points screened | states screened | states kept | state points "
              "of their grids (kept states / every state) |",
              "|---|---|---|---|---|---|"]
    for cn, c in counts.items():
        lines.append(f"| {cn} | {c['tables']} | {c['state_points']} | {c['states']} | {c['kept']} | "
                     f"{c['kept_points']} / {c['every_points']} |")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------------
# Kit median per cell
# --------------------------------------------------------------------------------------------------

REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
# the tables of signoff's gated median; its constraint entries share the file and are not judged
REFERENCE_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def read_reference(path: Path) -> list[dict]:
    """The delay and slew entries that signoff's `reference` check compared with the kit's tables
    (models/reference.CORNER.csv of its run folder). A missing file, another header, a short row or a value that
    is not a number is an error, and so is a file without entries."""
    rows = []
    for n, r in liberty.csv_rows(path, REFERENCE_COLUMNS, ": run `signoff run` on the build first"):
        try:
            r["own_ps"], r["kit_ps"] = float(r["own_ps"]), float(r["kit_ps"])
        except ValueError as e:
            raise ValueError(f"{path}:{n}: {e}") from e
        rows.append(r)
    if not rows:
        raise ValueError(f"{path}: no entry")
    return rows


def kit_median_per_cell(rows: list[dict]) -> dict[str, dict]:
    """{cell: median, worst and count of |own - kit| / |kit|} over the cell's delay and slew entries, as signoff
    computes the corner's median (a kit value of 0 counts as 1e-15 s); constraint entries are passed over."""
    errors: dict[str, list[float]] = {}
    for r in rows:
        if r["table"] not in REFERENCE_TABLES:
            continue
        kit_s, own_s = r["kit_ps"] * 1e-12, r["own_ps"] * 1e-12
        errors.setdefault(r["cell"], []).append(abs(own_s - kit_s) / max(abs(kit_s), 1e-15))
    return {cell: {"median_pct": 100 * float(np.median(e)), "max_pct": 100 * float(np.max(e)), "entries": len(e)}
            for cell, e in sorted(errors.items())}


def reference_text(per_cell: dict[str, dict], every: dict, corner: str, command: str, set_name: str = "sample") -> str:
    lines = ["# Kit median per cell", "", _stamp(command), "",
             f"Our delays and slews (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) against the "
             f"kit's tables at `{corner}`, entry by entry as `signoff run signoff/ageing.toml -D set={set_name}` "
             "compared them in its `reference` check on the same build, "
             "|ours - kit| / |kit|. The plain netlists are characterised, and signoff's bound on the corner's median "
             "is 25 %.", "",
             "| cell | entries | median % | largest % |", "|---|---|---|---|"]
    for cell, s in list(per_cell.items()) + [("all", every)]:
        lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {s['entries']} | {s['median_pct']:.2f} | "
                     f"{s['max_pct']:.2f} |")
    return "\n".join(lines) + "\n"
