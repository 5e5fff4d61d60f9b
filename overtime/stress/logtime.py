"""The log-time BTI model with phi(T, E_F,eff) (*overtime-ccs: method*, "Step 2: stress models"; the dissertation
on NBTI and gate-oxide-breakdown parameter extraction, Chapter 2, section 2.1, Eqs. (3), (5), (6)).

    E_F,eff = alpha E_F,on + (1 - alpha) E_F,off
    phi(T, E) = phi0 (1 + ((E - E_min) / E_w)^2) exp(-(Ea_phi / k) (1/T - 1/T_ref))
    dVth(t) = delta phi(T, E_F,eff) (A + B log10(t / t0)),  t > t0

The coefficients (params/logtime.toml) are assumed and not calibrated to sky130. Shifts are in volts, positive
for degradation in both polarities.
"""
from __future__ import annotations

import math
from pathlib import Path

from . import check_keys, load_sets

ROOT = Path(__file__).resolve().parent.parent.parent
PARAMS = ROOT / "params" / "logtime.toml"
K_B_EV_PER_K = 8.617333262e-5          # Boltzmann constant, eV/K (CODATA 2018)
KEYS = ("delta_V", "phi0", "E_F_on_eV", "E_F_off_eV", "E_min_eV", "E_w_eV", "Ea_phi_eV", "T_ref_K", "A", "B",
        "t0_s")
NOTE = "log-time model coefficients are assumed and not calibrated to sky130"


def load(path: Path = PARAMS) -> dict[str, dict[str, float]]:
    """The coefficient sets {"pmos": {...}, "nmos": {...}}; a missing file, set or coefficient is an error."""
    return load_sets(path, "log-time", coefficients)


def coefficients(c: dict, where: str = "coefficients") -> dict[str, float]:
    check_keys(c, KEYS, where)
    out = {k: float(c[k]) for k in KEYS}
    for k in ("E_w_eV", "T_ref_K", "t0_s", "phi0", "delta_V"):
        if not out[k] > 0:
            raise ValueError(f"{where}: {k} must be positive, not {out[k]}")
    return out


def e_f_eff(alpha: float, c: dict) -> float:
    """Eq. (6): the effective Fermi level at duty cycle alpha (0 <= alpha <= 1, else an error)."""
    if not (0.0 <= alpha <= 1.0) or math.isnan(alpha):
        raise ValueError(f"duty cycle {alpha} outside [0, 1]")
    return alpha * c["E_F_on_eV"] + (1.0 - alpha) * c["E_F_off_eV"]


def phi(temp_K: float, e_eV: float, c: dict) -> float:
    """The U-shaped trap-density factor with its Arrhenius factor in T."""
    if not temp_K > 0:
        raise ValueError(f"temperature {temp_K} K is not positive")
    u = (e_eV - c["E_min_eV"]) / c["E_w_eV"]
    return c["phi0"] * (1.0 + u * u) * math.exp(-(c["Ea_phi_eV"] / K_B_EV_PER_K) * (1.0 / temp_K - 1.0 / c["T_ref_K"]))


def dvth(t_s: float, alpha: float, temp_K: float, c: dict) -> float:
    """Eqs. (3) and (5): the threshold shift after t_s seconds (t_s > t0, else an error)."""
    if not t_s > c["t0_s"]:
        raise ValueError(f"time {t_s} s is not after t0 = {c['t0_s']} s")
    return c["delta_V"] * phi(temp_K, e_f_eff(alpha, c), c) * (c["A"] + c["B"] * math.log10(t_s / c["t0_s"]))


def shift(polarity: str, alpha: float, temp_K: float, t_s: float, coeffs: dict[str, dict]) -> dict[str, float]:
    """One device's figures: E_F,eff, phi and dVth, from the set of its polarity."""
    if polarity not in ("pmos", "nmos"):
        raise ValueError(f"polarity {polarity!r} is neither pmos nor nmos")
    c = coeffs[polarity]
    e = e_f_eff(alpha, c)
    return {"E_F_eff_eV": e, "phi": phi(temp_K, e, c), "dvth_V": dvth(t_s, alpha, temp_K, c)}
