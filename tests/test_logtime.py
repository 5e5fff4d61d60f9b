"""The log-time model against hand calculations (`formulas`: 1e-9 relative on the pure formulas), and its refusals."""
import math

import pytest

from overtime.stress import logtime as L

TEN_YEARS_S = 10 * 365.25 * 86400          # 3.15576e8 s
LOG10_T = math.log10(TEN_YEARS_S)          # 8.4991...: the only library call of the hand values below


def rel(a, b):
    return abs(a - b) / abs(b)


def test_the_file_holds_the_coefficients_the_hand_values_use():
    c = L.load()
    assert c["pmos"] == {"delta_V": 1.0e-3, "phi0": 1.4, "E_F_on_eV": 0.10, "E_F_off_eV": 0.90, "E_min_eV": 0.95,
                         "E_w_eV": 0.60, "Ea_phi_eV": 0.10, "T_ref_K": 398.15, "A": 1.0, "B": 1.0, "t0_s": 1.0}
    assert c["nmos"] == {"delta_V": 1.0e-3, "phi0": 0.35, "E_F_on_eV": 1.00, "E_F_off_eV": 0.20, "E_min_eV": 0.15,
                         "E_w_eV": 0.60, "Ea_phi_eV": 0.10, "T_ref_K": 398.15, "A": 1.0, "B": 1.0, "t0_s": 1.0}


@pytest.mark.parametrize("alpha, e_hand, phi_hand", [
    # pMOS, alpha = 0.2: E = 0.2 x 0.10 + 0.8 x 0.90 = 0.74 eV; u = (0.74 - 0.95) / 0.6 = -0.35;
    # phi = 1.4 x (1 + 0.1225) = 1.5715 (T = T_ref, so the Arrhenius factor is 1)
    (0.2, 0.74, 1.5715),
    # pMOS, alpha = 0.8: E = 0.8 x 0.10 + 0.2 x 0.90 = 0.26 eV; u = (0.26 - 0.95) / 0.6 = -1.15;
    # phi = 1.4 x (1 + 1.3225) = 3.2515
    (0.8, 0.26, 3.2515),
])
def test_pmos_by_hand(alpha, e_hand, phi_hand):
    c = L.load()
    got = L.shift("pmos", alpha, 398.15, TEN_YEARS_S, c)
    # dVth = 1e-3 V x phi x (1 + 1 x log10(3.15576e8 / 1))
    dvth_hand = 1.0e-3 * phi_hand * (1.0 + LOG10_T)
    assert rel(got["E_F_eff_eV"], e_hand) < 1e-9
    assert rel(got["phi"], phi_hand) < 1e-9
    assert rel(got["dvth_V"], dvth_hand) < 1e-9


@pytest.mark.parametrize("alpha, e_hand, phi_hand", [
    # nMOS, alpha = 0.2: E = 0.2 x 1.00 + 0.8 x 0.20 = 0.36 eV; u = (0.36 - 0.15) / 0.6 = 0.35;
    # phi = 0.35 x 1.1225 = 0.392875
    (0.2, 0.36, 0.392875),
    # nMOS, alpha = 0.8: E = 0.8 x 1.00 + 0.2 x 0.20 = 0.84 eV; u = (0.84 - 0.15) / 0.6 = 1.15;
    # phi = 0.35 x 2.3225 = 0.812875
    (0.8, 0.84, 0.812875),
])
def test_nmos_by_hand(alpha, e_hand, phi_hand):
    c = L.load()
    got = L.shift("nmos", alpha, 398.15, TEN_YEARS_S, c)
    dvth_hand = 1.0e-3 * phi_hand * (1.0 + LOG10_T)
    assert rel(got["E_F_eff_eV"], e_hand) < 1e-9
    assert rel(got["phi"], phi_hand) < 1e-9
    assert rel(got["dvth_V"], dvth_hand) < 1e-9


def test_arrhenius_factor_and_the_time_law_by_hand():
    c = L.load()["pmos"]
    # at 25 C: exp(-(0.10 / 8.617333262e-5) x (1/298.15 - 1/398.15)) = exp(-1160.45 x 8.4240e-4) = 0.37623...
    f = math.exp(-(0.10 / 8.617333262e-5) * (1 / 298.15 - 1 / 398.15))
    assert 0.3762 < f < 0.3763
    assert rel(L.phi(298.15, 0.74, c), 1.5715 * f) < 1e-9
    # one decade of time adds B = 1 to (A + B log10 t): dVth(1000 s) / dVth(100 s) = (1 + 3) / (1 + 2)
    assert rel(L.dvth(1000.0, 0.5, 398.15, c) / L.dvth(100.0, 0.5, 398.15, c), 4.0 / 3.0) < 1e-9


def test_shift_grows_with_the_duty_cycle_and_pmos_outgrows_nmos():
    c = L.load()
    for pol in ("pmos", "nmos"):
        d = [L.shift(pol, a, 398.15, TEN_YEARS_S, c)["dvth_V"] for a in (0.0, 0.2, 0.5, 0.8, 1.0)]
        assert all(x < y for x, y in zip(d, d[1:])), pol
    assert L.shift("pmos", 1.0, 398.15, TEN_YEARS_S, c)["dvth_V"] > \
        L.shift("nmos", 1.0, 398.15, TEN_YEARS_S, c)["dvth_V"]


def test_time_at_or_before_t0_is_an_error():
    c = L.load()["pmos"]
    with pytest.raises(ValueError):
        L.dvth(1.0, 0.5, 398.15, c)            # t = t0
    with pytest.raises(ValueError):
        L.dvth(0.5, 0.5, 398.15, c)
    assert L.dvth(1.0 + 1e-9, 0.5, 398.15, c) > 0


@pytest.mark.parametrize("alpha", [-0.01, 1.01, float("nan")])
def test_duty_cycle_outside_zero_one_is_an_error(alpha):
    with pytest.raises(ValueError):
        L.shift("pmos", alpha, 398.15, TEN_YEARS_S, L.load())


def test_duty_cycle_at_its_ends_is_accepted():
    c = L.load()
    assert L.shift("nmos", 0.0, 398.15, TEN_YEARS_S, c)["E_F_eff_eV"] == 0.20
    assert L.shift("nmos", 1.0, 398.15, TEN_YEARS_S, c)["E_F_eff_eV"] == 1.00


def test_missing_coefficient_set_or_file_is_an_error(tmp_path):
    text = L.PARAMS.read_text()
    bad = tmp_path / "no_b.toml"
    bad.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("B ")))
    with pytest.raises(KeyError, match="B"):
        L.load(bad)
    no_nmos = tmp_path / "no_nmos.toml"
    no_nmos.write_text(text.split("[nmos]")[0])
    with pytest.raises(KeyError, match="nmos"):
        L.load(no_nmos)
    with pytest.raises(FileNotFoundError):
        L.load(tmp_path / "absent.toml")
    typo = tmp_path / "typo.toml"
    typo.write_text(text + "\n[nmos_extra]\nA = 1.0\n")
    with pytest.raises(KeyError, match="unknown table"):
        L.load(typo)
    with pytest.raises(ValueError):
        L.shift("nokit", 0.5, 398.15, TEN_YEARS_S, L.load())
