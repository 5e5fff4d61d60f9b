"""Step 2 of the ageing flow: degradation models (*overtime-ccs: method*, "Step 2: stress models"). The coefficients of
every model are assumed and not calibrated to sky130."""
from __future__ import annotations

import tomllib
from pathlib import Path
from typing import Callable

POLARITIES = ("pmos", "nmos")


def load_sets(path: Path, model: str, coefficients: Callable[[dict, str], dict]) -> dict[str, dict[str, float]]:
    """A model's coefficient file: {"pmos": {...}, "nmos": {...}}, each set checked by coefficients(table, where).
    A missing file, a missing set or a table of another name is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{model} coefficients missing: {path}")
    data = tomllib.loads(path.read_text())
    unknown = sorted(set(data) - set(POLARITIES))
    if unknown:
        raise KeyError(f"{path}: unknown table(s) {', '.join(unknown)}")
    out = {}
    for pol in POLARITIES:
        if pol not in data:
            raise KeyError(f"{path}: no [{pol}] coefficient set")
        out[pol] = coefficients(data[pol], f"{path} [{pol}]")
    return out


def check_keys(c: dict, keys: tuple[str, ...], where: str) -> None:
    """Every coefficient of `keys` present and no other (KeyError naming them)."""
    missing = [k for k in keys if k not in c]
    if missing:
        raise KeyError(f"{where}: missing coefficient(s) {', '.join(missing)}")
    unknown = sorted(set(c) - set(keys))
    if unknown:
        raise KeyError(f"{where}: unknown key(s) {', '.join(unknown)}")
