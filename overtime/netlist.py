"""Fresh netlists, the model include and netlist numbers: out of the characteriser, which ageing must not import."""
from __future__ import annotations

from pathlib import Path

from . import kit
from .corners import corner, load_params
from .spice import SpiceError


def number_text(x: float) -> str:
    return f"{x:.9g}"


def write_models(build: Path, cells: dict[str, kit.Cell]) -> Path:
    devices = sorted({d for c in cells.values() for d in kit.device_types(c.subckt)})
    path = build.resolve() / "models" / "tt.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = kit.trimmed_models(devices)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def write_netlist(build: Path, corner_name: str, cell: kit.Cell) -> Path:
    """Fresh corner: the kit's .subckt copied unchanged, to the path that the decks include and `signoff` simulates. An
    aged corner's netlist is written by overtime.ageing, never by this function."""
    if corner(load_params(), corner_name)["kind"] != "fresh":
        raise SpiceError(f"corner {corner_name} is not fresh: its netlist comes from the ageing flow")
    path = build.resolve() / "netlists" / corner_name / f"{cell.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.is_file() or path.read_text() != cell.subckt:
        path.write_text(cell.subckt)
    return path
