"""The DC power law with a product ansatz and linear damage accumulation
(*overtime-ccs: method*, "Step 2: stress models"; the white paper *Circuit Level Aging Simulations Predict the Long-Term
Behavior of ICs*, sections "Wafer level reliability investigation" and "Empirical device degradation models based on DC
WLR data"), and the all-DC baseline built on it.

    dVth_DC(t) = K(Vgs, Vds, T) t^n
    K = A (Vg_stress / V_ref)^gamma exp(-beta |Vds|) exp(-(Ea / k) (1/T - 1/T_ref))
    Vg_stress = max(0, -Vgs) for pMOS, max(0, Vgs) for nMOS
    a = integral over one period T_p of K(t)^(1/n) dt      (trapezoid over the saved time points)
    dVth(t_life) = (a t_life / T_p)^n

The coefficients (params/powerlaw.toml) are assumed and not calibrated to sky130. Shifts are in volts, positive for
degradation in both polarities.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import check_keys, load_sets
from .logtime import K_B_EV_PER_K

ROOT = Path(__file__).resolve().parent.parent.parent
PARAMS = ROOT / "params" / "powerlaw.toml"
KEYS = ("A_V", "n", "gamma", "V_ref_V", "beta_per_V", "Ea_eV", "T_ref_K")
NOTE = "power-law model coefficients are assumed and not calibrated to sky130"


def load(path: Path = PARAMS) -> dict[str, dict[str, float]]:
    """The coefficient sets {"pmos": {...}, "nmos": {...}}; a missing file, set or coefficient is an error."""
    return load_sets(path, "power-law", coefficients)


def coefficients(c: dict, where: str = "coefficients") -> dict[str, float]:
    """One polarity's set, checked: every key of KEYS and no other, finite numbers; A, n, gamma, V_ref and T_ref
    positive (n <= 0 has no damage accumulation; gamma <= 0 would stress a device whose gate is off); beta and Ea
    not negative."""
    check_keys(c, KEYS, where)
    out = {}
    for k in KEYS:
        v = c[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ValueError(f"{where}: {k} must be a finite number, not {v!r}")
        out[k] = float(v)
    for k in ("A_V", "n", "gamma", "V_ref_V", "T_ref_K"):
        if not out[k] > 0:
            raise ValueError(f"{where}: {k} must be positive, not {out[k]}")
    for k in ("beta_per_V", "Ea_eV"):
        if out[k] < 0:
            raise ValueError(f"{where}: {k} must not be negative, not {out[k]}")
    return out


def gate_stress(polarity: str, vgs) -> np.ndarray:
    """Vg_stress: max(0, -Vgs) for a pMOS, max(0, Vgs) for an nMOS."""
    v = np.asarray(vgs, dtype=float)
    if polarity == "pmos":
        return np.maximum(0.0, -v)
    if polarity == "nmos":
        return np.maximum(0.0, v)
    raise ValueError(f"polarity {polarity!r} is neither pmos nor nmos")


def k_factor(vg_stress, vds, temp_K: float, c: dict) -> np.ndarray:
    """K of the product ansatz at each (Vg_stress, Vds) and the temperature (V s^-n). Vg_stress below 0 is an
    error (the caller takes it from gate_stress)."""
    if not temp_K > 0:
        raise ValueError(f"temperature {temp_K} K is not positive")
    vg = np.asarray(vg_stress, dtype=float)
    vd = np.asarray(vds, dtype=float)
    if np.any(vg < 0) or not np.all(np.isfinite(vg)) or not np.all(np.isfinite(vd)):
        raise ValueError("k_factor: Vg_stress must be finite and not negative, Vds finite")
    arrhenius = math.exp(-(c["Ea_eV"] / K_B_EV_PER_K) * (1.0 / temp_K - 1.0 / c["T_ref_K"]))
    return c["A_V"] * (vg / c["V_ref_V"]) ** c["gamma"] * np.exp(-c["beta_per_V"] * np.abs(vd)) * arrhenius


def equivalent_stress(t, k, n: float) -> float:
    """a = integral of K(t)^(1/n) dt by the trapezoid over the points (V^(1/n) s). t must be 1-d, finite, never
    decreasing (a repeated time point is a step), with at least two points spanning a positive time; K finite and
    not negative; n > 0. Anything else is a ValueError."""
    t = np.asarray(t, dtype=float)
    k = np.asarray(k, dtype=float)
    if not (isinstance(n, (int, float)) and not isinstance(n, bool) and math.isfinite(n) and n > 0):
        raise ValueError(f"the time exponent n must be a positive number, not {n!r}")
    if t.ndim != 1 or k.shape != t.shape or t.size < 2:
        raise ValueError(f"equivalent_stress needs two equal 1-d arrays of >= 2 points, not {t.shape} and {k.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(k))):
        raise ValueError("equivalent_stress: a time or K is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("equivalent_stress: the time axis is not monotonic (time goes backwards)")
    if not t[-1] > t[0]:
        raise ValueError("equivalent_stress: the time points span no time")
    if np.any(k < 0):
        raise ValueError("equivalent_stress: K is negative")
    g = k ** (1.0 / n)
    return float(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(t)))


def dvth(a: float, t_life_s: float, period_s: float, n: float) -> float:
    """Linear damage accumulation extrapolated to the lifetime: (a t_life / T_p)^n."""
    if not (n > 0 and t_life_s > 0 and period_s > 0 and a >= 0):
        raise ValueError(f"dvth needs a >= 0, t_life > 0, T_p > 0 and n > 0, not a={a}, t_life={t_life_s}, "
                         f"T_p={period_s}, n={n}")
    return (a * t_life_s / period_s) ** n


def shift(polarity: str, t, vgs, vds, temp_K: float, t_life_s: float, coeffs: dict[str, dict]) -> dict[str, float]:
    """One device's figures under its stress waveform over one period [t[0], t[-1]]: the equivalent stress a, the
    equivalent DC factor K_eq = (a / T_p)^n (so dVth = K_eq t_life^n), the share of the period equivalent to DC
    stress at Vg_stress = V_ref and Vds = 0 at this temperature (dc_share = a / (K_ref^(1/n) T_p)), and dVth."""
    if polarity not in ("pmos", "nmos"):
        raise ValueError(f"polarity {polarity!r} is neither pmos nor nmos")
    c = coeffs[polarity]
    t = np.asarray(t, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    vds = np.asarray(vds, dtype=float)
    if vgs.shape != t.shape or vds.shape != t.shape:
        raise ValueError(f"shift: t, Vgs and Vds differ in shape ({t.shape}, {vgs.shape}, {vds.shape})")
    k = k_factor(gate_stress(polarity, vgs), vds, temp_K, c)
    a = equivalent_stress(t, k, c["n"])
    period = float(t[-1] - t[0])
    k_ref = float(k_factor(c["V_ref_V"], 0.0, temp_K, c))
    return {"a": a, "K_eq_V": (a / period) ** c["n"], "dc_share": a / (k_ref ** (1.0 / c["n"]) * period),
            "dvth_V": dvth(a, t_life_s, period, c["n"])}


def dc_shift(polarity: str, vg_stress_V: float, vds_V: float, temp_K: float, t_life_s: float,
             coeffs: dict[str, dict]) -> dict[str, float]:
    """DC stress for the whole lifetime (alpha = 1): K t_life^n. The baseline calls it with Vg_stress = VDD,
    Vds = 0."""
    if polarity not in ("pmos", "nmos"):
        raise ValueError(f"polarity {polarity!r} is neither pmos nor nmos")
    if not t_life_s > 0:
        raise ValueError(f"lifetime {t_life_s} s is not positive")
    c = coeffs[polarity]
    k = float(k_factor(vg_stress_V, vds_V, temp_K, c))
    return {"K_V": k, "dvth_V": k * t_life_s ** c["n"]}
