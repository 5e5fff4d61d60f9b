"""The specification's bounds stand as written: no project check or configuration widens one (second design
review, case 2)."""
import tomllib
from pathlib import Path

from overtime import converge
from overtime.checks import charge

ROOT = Path(__file__).resolve().parent.parent


def test_charge_bound_is_the_specification_s():
    assert charge.BOUND == 0.02


def test_convergence_limit_is_the_architecture_s():
    assert converge.LIMIT_PS == 0.2


def test_signoff_configuration_widens_nothing():
    cfg = tomllib.loads((ROOT / "signoff" / "ageing.toml").read_text())
    assert "wider" not in cfg.get("models", {})
    assert "limits" not in cfg
