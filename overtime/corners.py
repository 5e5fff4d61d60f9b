"""Corners, cell sets and the characterisation parameters (params/characterise.toml), read by every step."""
from __future__ import annotations

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "params" / "characterise.toml"


def load_params(path: Path = PARAMS) -> dict:
    if not Path(path).is_file():
        raise FileNotFoundError(f"parameters missing: {path}")
    return tomllib.loads(Path(path).read_text())


def cell_set(name: str) -> list[str]:
    """The cells of a set, from the signoff configuration signoff/cells-SET.toml (one list for both)."""
    p = ROOT / "signoff" / f"cells-{name}.toml"
    if not p.is_file():
        raise FileNotFoundError(f"no cell set {name!r} ({p})")
    cells = tomllib.loads(p.read_text())["library"]["cells"]
    if not cells:
        raise ValueError(f"cell set {name!r} is empty")
    return list(cells)


def corner(params: dict, name: str) -> dict:
    for c in params["corner"]:
        if c["name"] == name:
            return c
    raise KeyError(f"corner {name!r} not in params/characterise.toml")
