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

def screen_risk(delays: dict[str, np.ndarray], kept: list[str], screen_points: int) -> dict:
    """The screen against every state at every point of one table ({state: delays on the whole grid}): the points
    where the slowest kept state is not the slowest of all, and by how much it is faster there. A kept state that
    was not run, no kept state, grids of different shapes or a non-finite delay is an error."""
    if not kept or any(k not in delays for k in kept):
        raise ValueError(f"kept states {kept} are not all among the states run ({sorted(delays)})")
    labels = list(delays)
    stack = np.stack([np.asarray(delays[k], dtype=float) for k in labels])
    if not np.all(np.isfinite(stack)):
        raise ValueError("a state's delay is not finite")
    slowest = stack.max(axis=0)
    mine = stack[[labels.index(k) for k in kept]].max(axis=0)
    short = slowest - mine
    worst = np.unravel_index(int(np.argmax(short)), short.shape)
    return {"states": len(labels), "kept": list(kept), "points": int(short.size),
            "missed_points": int(np.count_nonzero(short > 0)), "largest_miss_s": float(short.max()),
            "largest_at": tuple(int(x) for x in worst),
            "state_points_screened": screen_points * len(labels) + int(short.size) * len(kept),
            "state_points_full": int(short.size) * len(labels)}


def read_screen(path: Path) -> list[dict]:
    """The screen.csv beside a corner's Liberty; a missing file, a wrong header, a short row or a kept field other
    than yes or no is an error."""
    rows = []
    for n, r in liberty.csv_rows(path, liberty.SCREEN_COLUMNS):
        if r["kept"] not in ("yes", "no"):
            raise ValueError(f"{path}:{n}: not a screen row: {list(r.values())}")
        r["delay_s"] = float(r["delay_s"])
        rows.append(r)
    return rows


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


def screening_text(study: dict[str, dict], cell: str, arc: str, corner: str, counts: dict[str, dict],
                   spread: dict[str, tuple[float, float]], command: str, keep_within_ps: float = 0.2) -> str:
    """reports/screening.md: the study on one arc (per output edge) and the screen's counts per corner."""
    lines = ["# Side-state screen", "", _stamp(command), "",
             f"Every side state of `{cell}` {arc} was run at every point of its grid at `{corner}` and compared "
             "with the screen, which runs every state at the grid's four corners and centre and fills the grid "
             f"only with the states slowest there or within {keep_within_ps:g} ps of the slowest at one of those "
             "points. A miss "
             "is a point where the slowest kept state is faster than the slowest of all states.", "",
             "| output edge | states | kept | spread at the screen points ps | points | missed points | largest miss "
             "ps | state points run (screen / every state) |",
             "|---|---|---|---|---|---|---|---|"]
    for edge, s in study.items():
        lo, hi = spread[edge]
        lines.append(f"| {edge} | {s['states']} | {len(s['kept'])} ({'; '.join(s['kept'])}) | "
                     f"{lo * 1e12:.2f} to {hi * 1e12:.2f} | {s['points']} | {s['missed_points']} | "
                     f"{s['largest_miss_s'] * 1e12:.3f} | {s['state_points_screened']} / {s['state_points_full']} |")
    lines += ["", "The spread is the slowest minus the fastest state's delay at each screen point, least and most "
              "over the five points.", "",
              "Screen counts of the build, from each corner's `screen.csv`:", "",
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
