"""The specification's bounds stand as written: no project check or configuration widens one."""
import tomllib
from pathlib import Path

from overtime import converge
from overtime.checks import charge

ROOT = Path(__file__).resolve().parent.parent


def test_charge_bound_is_the_specification_s():
    assert charge.BOUND == 0.02


def test_convergence_limit_is_the_method_s():
    assert converge.LIMIT_PS == 0.2


def test_signoff_configuration_widens_nothing():
    cfg = tomllib.loads((ROOT / "signoff" / "ageing.toml").read_text())
    assert "wider" not in cfg.get("models", {})
    assert "limits" not in cfg


def test_idvg_bound_and_sweep_are_the_method_s():
    from overtime import idvg
    from overtime.checks import idvg as idvg_check
    assert idvg_check.BOUND_V == 1e-3 and idvg.VDS_LIN_V == 0.05 and idvg.STEP_V == 0.5e-3
    assert idvg.I_CRIT_PER_SQUARE_A == 100e-9


def test_card_search_tolerance_and_count_are_the_method_s():
    from overtime.inject import card
    assert card.TOL_V == 1e-4 and card.MAX_EVALS == 6


def test_refinement_judges_against_the_delay_and_slew_bound():
    from overtime import refine
    assert (refine.BOUND_FRAC, refine.BOUND_S, refine.SPLIT_FRACTION) == (0.05, 2e-12, 0.5)
    assert (refine.MAX_ROUNDS, refine.MAX_POINTS) == (3, 14)


def test_committed_samples_stay_under_their_budget():
    # samples/ < 1 MB (one cell at two corners)
    files = sorted((ROOT / "samples").rglob("*.lib"))
    assert len(files) == 2
    assert sum(f.stat().st_size for f in files) < 1_000_000
