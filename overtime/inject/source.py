"""Controlled-source injection (*overtime-ccs: method*, "Step 3: injection"; the white paper *Circuit Level Aging
Simulations Predict the Long-Term Behavior of ICs*, Figure 2(a)): the kit's transistor stays as it is and a
voltage-controlled voltage source in series with its gate shifts the gate voltage that the device sees. Per device:

    V<dev>_age  <dev>_age 0   DC <dVth>
    E<dev>_dvth <gate> <dev>_gi  <dev>_age 0  +1      nMOS: device gate = gate - dVth
    E<dev>_dvth <gate> <dev>_gi  <dev>_age 0  -1      pMOS: device gate = gate + dVth
    X<dev> <drain> <dev>_gi <source> <bulk> <model> ... (the kit's line with its gate node replaced)

dVth is positive for degradation in both polarities (|Vth| grows). The control node <dev>_age holds the drift, so
that the same subcircuit can later carry a time-dependent one. The cell's .subckt name and ports stay the kit's,
so the aged file drops in where the fresh one was."""
from __future__ import annotations

import math
import re

from ..netlist import number_text
from ..profile import Device

# E source gain per polarity: V(gate) - V(<dev>_gi) = gain x dVth
GAIN = {"nmos": +1, "pmos": -1}


def check_values(devices: list[Device], values: dict[str, float], what: str) -> None:
    """Every device has exactly one finite value and every value names a device; anything else is a ValueError."""
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"device names repeat: {names}")
    missing = [n for n in names if n not in values]
    extra = sorted(set(values) - set(names))
    if missing:
        raise ValueError(f"no {what} for device(s) {missing}")
    if extra:
        raise ValueError(f"{what} given for device(s) {extra} that the subckt does not hold")
    for n in names:
        v = values[n]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{what} of {n} is not a finite number: {v!r}")


def _split(subckt: str) -> tuple[str, list[str], str]:
    """(.subckt line, body lines, .ends line) of a kit cell subckt."""
    lines = subckt.rstrip("\n").split("\n")
    if not lines or not re.match(r"\.subckt\s+\S+", lines[0], re.I) or not re.match(r"\.ends\b", lines[-1], re.I):
        raise ValueError("not a .subckt ... .ends block")
    return lines[0], lines[1:-1], lines[-1]


def device_lines(dev: Device, dvth: float) -> list[str]:
    """The three lines of one device."""
    if dev.polarity not in GAIN:
        raise ValueError(f"{dev.name}: polarity {dev.polarity!r}")
    gi, age = f"{dev.name}_gi", f"{dev.name}_age"
    return [f"V{dev.name}_age {age} 0 DC {number_text(dvth)}",
            f"E{dev.name}_dvth {dev.g} {gi} {age} 0 {GAIN[dev.polarity]:+d}",
            f"{dev.name} {dev.d} {gi} {dev.s} {dev.b} {dev.model} {dev.params}"]


def rewrite_body(subckt: str, devices: list[Device], lines_of) -> tuple[str, list[str], str]:
    """(.subckt line, body, .ends line) of a kit cell subckt with every transistor line replaced by
    lines_of(device) (a list of lines). Comments and blank lines stay; a transistor not in `devices`, a line that
    disagrees with its device, any other line, or a device the subckt does not hold is a ValueError."""
    head, body, tail = _split(subckt)
    by_name = {d.name: d for d in devices}
    seen = set()
    out_body = []
    for ln in body:
        tok = ln.split()
        if tok and tok[0][:1] in ("X", "x"):
            if tok[0] not in by_name:
                raise ValueError(f"subckt line names a device not in the list: {ln!r}")
            d = by_name[tok[0]]
            if tok[1:6] != [d.d, d.g, d.s, d.b, d.model]:
                raise ValueError(f"{d.name}: the subckt line {ln!r} and the device list disagree")
            out_body += lines_of(d)
            seen.add(d.name)
        elif not tok or ln.startswith("*"):
            out_body.append(ln)
        else:
            raise ValueError(f"subckt line not understood: {ln!r}")
    if seen != set(by_name):
        raise ValueError(f"device(s) {sorted(set(by_name) - seen)} not in the subckt")
    return head, out_body, tail


def aged_netlist(subckt: str, devices: list[Device], dvth: dict[str, float]) -> str:
    """The kit's .subckt with every transistor's gate driven through its controlled source. `devices` are the
    subckt's transistors (overtime.profile.devices), `dvth` their shifts in volts (positive = degradation)."""
    check_values(devices, dvth, "dVth")
    head, out_body, tail = rewrite_body(subckt, devices, lambda d: device_lines(d, dvth[d.name]))
    header = ["* Aged netlist, controlled-source method: the kit's transistors, each gate",
              "* driven through E<dev>_dvth, whose control V<dev>_age holds the requested threshold shift dVth",
              "* (positive = |Vth| grows; nMOS gate - dVth, pMOS gate + dVth). Written by overtime.inject.source."]
    header += [f"* {d.name} {d.polarity} {d.model} {d.params}: dVth = {number_text(dvth[d.name])} V" for d in devices]
    return "\n".join(header + [head] + out_body + [tail]) + "\n"
