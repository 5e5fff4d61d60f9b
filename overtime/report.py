"""Report (architecture section 11), the parts built so far: the per-device table of the ageing flow and the first
card-minus-source comparison of aged delays. Every output names the run that made it and says that the stress
coefficients are assumed and not calibrated to sky130."""
from __future__ import annotations

import csv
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


def device_table(build: Path, source_corner: str, card_corner: str, cells: list[str], command: str) -> str:
    """For each cell and device: polarity, W/L, alpha, E_F,eff, phi, the requested dVth (the same for both methods)
    and the card's dvto beside it. The two corners must request the same shift of every device."""
    src = load_requests(build, source_corner)
    crd = load_requests(build, card_corner)
    lines = [f"# Devices of the aged sample cells ({src['model']} model)", "",
             _stamp(command), NOTE, "",
             f"Corners `{source_corner}` (controlled source) and `{card_corner}` (model card): "
             f"{src['lifetime_years']:g} years of the mission profile (params/profile.toml, fresh transient at "
             f"{src['profile_corner']}), {src['temp_C']:g} C. alpha: share of the period under BTI stress; "
             "E_F,eff: effective Fermi level (eV from the valence band edge); phi: trap-density factor; dVth: the "
             "requested shift (positive = |Vth| grows); dvto: the card's `delvto` addition that gives it "
             "(found by the Id-Vg secant search; negative for pMOS).", "",
             "| cell | device | polarity | W/L um | alpha | E_F,eff eV | phi | dVth mV | card dvto mV | dvto/dVth |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        if cell not in src["cells"] or cell not in crd["cells"]:
            raise KeyError(f"{cell}: not in the requests of both corners")
        s_rows, c_rows = src["cells"][cell], crd["cells"][cell]
        if set(s_rows) != set(c_rows):
            raise ValueError(f"{cell}: the two corners list different devices")
        for dev in sorted(s_rows, key=lambda n: (len(n), n)):
            r, c = s_rows[dev], c_rows[dev]
            if not math.isclose(r["dvth_V"], c["dvth_V"], rel_tol=1e-12, abs_tol=0.0):
                raise ValueError(f"{cell} {dev}: the two corners request different shifts")
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} | {dev} | {r['polarity']} | "
                         f"{r['w_um']:g}/{r['l_um']:g} | {r['alpha']:.4f} | {r['E_F_eff_eV']:.4f} | {r['phi']:.4f} | "
                         f"{1e3 * r['dvth_V']:.3f} | {1e3 * c['dvto_V']:.3f} | {c['dvto_V'] / r['dvth_V']:+.4f} |")
    return "\n".join(lines) + "\n"


def read_points(path: Path) -> dict[tuple, dict]:
    """The points.csv the characteriser writes beside a corner's Liberty: {(cell, pin, related_pin, sense, when,
    edge, index_1, index_2): row}. A missing file, a wrong header or a repeated key is an error."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path} missing")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head != liberty.POINTS_COLUMNS:
            raise ValueError(f"{path}: header {head} is not {liberty.POINTS_COLUMNS}")
        out = {}
        for n, row in enumerate(rd, 2):
            if len(row) != len(head):
                raise ValueError(f"{path}:{n}: {len(row)} fields, not {len(head)}")
            r = dict(zip(head, row))
            key = tuple(r[k] for k in head[:8])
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
    """Card minus source delay at every table point that both corners made from the same side state (second
    design review, case 5); points whose states differ are counted, not compared. A point of one corner missing
    from the other is an error. With the fresh corner given, the ageing shifts (aged minus fresh) too."""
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
             f"table point of the sample set where both took the same side state "
             f"({stats['points']} points; {stats['skipped_state']} left out because the slowest state differs). "
             f"Per cent of the source delay at the points where it is at least {REL_FLOOR_S * 1e12:g} ps (above "
             "that the 5 % part of the delay bound governs). "
             f"Ageing shift: aged minus `{fresh_corner}`.", "",
             f"| cells | points | card - source median ps | min ps | max ps | points >= {REL_FLOOR_S * 1e12:g} ps | median % | min % | "
             "max % | ageing shift median ps (source / card) | largest ps (source / card) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, s in [("all", stats)] + sorted(per_cell.items()):
        lines.append(f"| {name.removeprefix('sky130_fd_sc_hd__')} | {s['points']} | {s['median_ps']:+.3f} | "
                     f"{s['min_ps']:+.3f} | {s['max_ps']:+.3f} | {s['rel_points']} | {s['median_pct']:+.3f} | "
                     f"{s['min_pct']:+.3f} | "
                     f"{s['max_pct']:+.3f} | {s['ageing_source_median_ps']:+.2f} / {s['ageing_card_median_ps']:+.2f} | "
                     f"{s['ageing_source_max_ps']:+.2f} / {s['ageing_card_max_ps']:+.2f} |")
    return "\n".join(lines) + "\n"
