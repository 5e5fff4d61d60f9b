"""Screen of signoff/pending (*overtime-ccs: method*, "Checks and budgets"): a row names a cell, arc or corner, never
a gate, and the kit-median corner tt_025C_1v80 keeps every cell of the set. Every row has a reason."""
from __future__ import annotations

import re
from pathlib import Path

from . import Report

GATES = {"reference", "ccs_sta", "paths", "idvg", "charge", "receiver", "map", "formulas"}
REFERENCE_CORNER = "tt_025C_1v80"

# gates checked outside `overtime check all`
BUILT_ELSEWHERE = {
    "reference": "signoff's own kit-median check, not the project's",
    "formulas": "the hand-calculation tests of tests/test_logtime.py, tests/test_powerlaw.py and tests/test_profile.py "
                "that `make test` runs",
}


def unbuilt(check_all: tuple[str, ...] | list[str]) -> list[str]:
    """The gates with no check yet: neither run by `overtime check all` (check_all) nor built elsewhere. A name that
    is not a gate is an error, so a misspelt check cannot hide one."""
    for names, where in ((check_all, "`overtime check all`"), (BUILT_ELSEWHERE, "the gates built elsewhere")):
        strays = sorted(set(names) - GATES)
        if strays:
            raise ValueError(f"{where} names {', '.join(strays)}, which is not a gate")
    return sorted(GATES - set(check_all) - set(BUILT_ELSEWHERE))


def gates_text(check_all: tuple[str, ...] | list[str]) -> str:
    lines = ["== gates of the specification with no check yet"]
    lines += unbuilt(check_all) or ["none"]
    lines.append("== gates checked outside `overtime check all`")
    lines += [f"{gate}: {reason}" for gate, reason in BUILT_ELSEWHERE.items() if gate not in check_all]
    return "\n".join(lines)


def check(path: Path, cells: list[str]) -> Report:
    rep = Report("pending")
    p = Path(path)
    if not p.is_file():
        rep.errors.append(f"{p} missing")
        return rep
    rows = 0
    for n, line in enumerate(p.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        rows += 1
        fields = line.split(None, 1)
        key = fields[0]
        parts = re.split(r"[:/]", key)
        problems = []
        if len(fields) < 2 or not fields[1].strip():
            problems.append("no reason")
        if len(parts) < 2 or not parts[0]:
            problems.append("not a NAME:CHECK[:ITEM] key")
        named = sorted(set(parts[1:]) & GATES)
        if named:
            problems.append(f"names a gate ({', '.join(named)})")
        # a left-out CCS group, arc edge or receiver model keeps its cell, so it may stand at the reference corner
        # too
        ccs_group = key.startswith("overtime:ccs:")
        arc_edge = key.startswith("overtime:arc_edge:")
        receiver_model = key.startswith("overtime:receiver_capacitance:")
        if ccs_group and not re.fullmatch(r"overtime:ccs:[^/:*\s]+/[^/:*\s]+/[^/:*\s]+/(rise|fall)/(ccs_ceff|prima)",
                                          key):
            problems.append("not overtime:ccs:CORNER/CELL/ARC/EDGE/CALCULATOR")
        elif arc_edge and not re.fullmatch(
                r"overtime:arc_edge:[^/:*\s]+/[^/:*\s]+/[^/:*\s]+/(rise|fall)/(ccs_ceff|prima)", key):
            problems.append("not overtime:arc_edge:CORNER/CELL/ARC/EDGE/CALCULATOR")
        elif receiver_model and not re.fullmatch(
                r"overtime:receiver_capacitance:[^/:*\s]+/[^/:*\s]+/[^/:*\s]+/(rise|fall)", key):
            problems.append("not overtime:receiver_capacitance:CORNER/CELL/PIN/EDGE")
        elif not (ccs_group or arc_edge or receiver_model) and (REFERENCE_CORNER in parts
                                                               or (parts[0] == "ageing" and "*" in key)):
            if "present" in parts or any(c in parts for c in cells) or "*" in key:
                problems.append(f"leaves a cell or the whole of {REFERENCE_CORNER} out")
        rep.add(f"line {n}: {key}", not problems, "; ".join(problems) or "a cell, arc, corner or project row")
    if rows == 0:
        rep.add("rows", True, "no pending row")
    return rep
