"""The DC power law with linear damage accumulation and the all-DC baseline against hand calculations, and their
refusals."""
import math

import numpy as np
import pytest

from overtime import ageing, kit, profile
from overtime.stress import powerlaw as P

TEN_YEARS_S = 10 * 365.25 * 86400          # 3.15576e8 s
K_B = 8.617333262e-5                       # eV/K
INV = "sky130_fd_sc_hd__inv_1"


def rel(a, b):
    return abs(a - b) / abs(b)


def test_the_file_holds_the_coefficients_the_hand_values_use():
    c = P.load()
    assert c["pmos"] == {"A_V": 1.0e-3, "n": 0.2, "gamma": 3.0, "V_ref_V": 1.8, "beta_per_V": 0.5, "Ea_eV": 0.10,
                         "T_ref_K": 398.15}
    assert c["nmos"] == {"A_V": 0.3e-3, "n": 0.2, "gamma": 3.0, "V_ref_V": 1.8, "beta_per_V": 0.5, "Ea_eV": 0.10,
                         "T_ref_K": 398.15}


def test_one_devices_k_by_hand():
    c = P.load()["pmos"]
    # pMOS at Vgs = -1.5 V, Vds = -0.3 V, T = 358.15 K (85 C):
    #   Vg_stress = 1.5 V; (1.5 / 1.8)^3 = 0.5787037037
    #   exp(-0.5 x 0.3) = exp(-0.15) = 0.8607079764
    #   (1/358.15 - 1/398.15) = 40 / (358.15 x 398.15) = 2.805100e-4 1/K; x 0.10 / 8.617333262e-5 = 0.3255183;
    #   exp(-0.3255183) = 0.7221530
    #   K = 1e-3 x 0.5787037 x 0.8607080 x 0.7221530 = 3.597007e-4 V s^-n
    vg = P.gate_stress("pmos", -1.5)
    k = float(P.k_factor(vg, -0.3, 358.15, c))
    assert float(vg) == 1.5
    assert rel(k, 3.597007e-4) < 1e-6
    # the same K written out with the library only for exp
    hand = 1e-3 * (1.5 / 1.8) ** 3 * math.exp(-0.15) * math.exp(-(0.10 / K_B) * (1 / 358.15 - 1 / 398.15))
    assert rel(k, hand) < 1e-12
    # an nMOS reads the other sign: Vgs = -1.5 V is no stress at all, +1.5 V the same drive
    assert float(P.gate_stress("nmos", -1.5)) == 0.0 and float(P.gate_stress("nmos", 1.5)) == 1.5
    assert float(P.k_factor(0.0, 0.0, 398.15, c)) == 0.0


def test_dc_stress_gives_k_t_to_the_n():
    c = P.load()
    k = 2.0e-3
    t = np.linspace(0.0, 1e-6, 11)
    a = P.equivalent_stress(t, np.full(t.size, k), 0.2)
    # a = K^5 x 1e-6 s exactly (constant integrand), so (a t / T_p)^n = K t^n
    assert rel(a, k ** 5 * 1e-6) < 1e-12
    assert rel(P.dvth(a, TEN_YEARS_S, 1e-6, 0.2), k * TEN_YEARS_S ** 0.2) < 1e-12
    # through the flow's function: a pMOS held at Vgs = -VDD, Vds = 0 at T_ref over any period gives K_ref t^n
    s = P.shift("pmos", t, np.full(t.size, -1.8), np.zeros(t.size), 398.15, TEN_YEARS_S, c)
    assert rel(s["dvth_V"], 1e-3 * TEN_YEARS_S ** 0.2) < 1e-12
    assert rel(s["K_eq_V"], 1e-3) < 1e-12 and rel(s["dc_share"], 1.0) < 1e-12


def test_square_wave_at_duty_half_gives_k_of_half_the_time():
    # K for the first half of the period, 0 for the second (the step as a repeated time point)
    k = 1.0e-3
    t = np.array([0.0, 0.5e-6, 0.5e-6, 1e-6])
    kk = np.array([k, k, 0.0, 0.0])
    a = P.equivalent_stress(t, kk, 0.2)
    assert rel(a, 0.5e-6 * k ** 5) < 1e-12
    # K (t/2)^n: 1e-3 x (1.57788e8)^0.2
    assert rel(P.dvth(a, TEN_YEARS_S, 1e-6, 0.2), k * (TEN_YEARS_S / 2) ** 0.2) < 1e-12
    # the pMOS with its gate low for half of the period: K (t/2)^n, dc_share 0.5
    c = P.load()
    vgs = np.array([-1.8, -1.8, 0.0, 0.0])
    s = P.shift("pmos", t, vgs, np.zeros(4), 398.15, TEN_YEARS_S, c)
    assert rel(s["dvth_V"], 1e-3 * (TEN_YEARS_S / 2) ** 0.2) < 1e-12 and rel(s["dc_share"], 0.5) < 1e-12
    # the order inside the period does not matter, the share does: duty 0.25
    t4 = np.array([0.0, 0.75e-6, 0.75e-6, 1e-6])
    s4 = P.shift("pmos", t4, np.array([0.0, 0.0, -1.8, -1.8]), np.zeros(4), 398.15, TEN_YEARS_S, c)
    assert rel(s4["dvth_V"], 1e-3 * (TEN_YEARS_S / 4) ** 0.2) < 1e-12


def test_trapezoid_over_a_ramp_by_hand():
    # K rising linearly 0 -> K over [0, T]: trapezoid of K^5 on two points is T K^5 / 2 (the exact integral is
    # T K^5 / 6; the flow's points are dense, this pins the rule used)
    a = P.equivalent_stress([0.0, 1.0], [0.0, 2.0], 0.2)
    assert a == pytest.approx(16.0, abs=0)


def test_dc_shift_of_the_baseline_by_hand():
    c = P.load()
    # pMOS: 1e-3 x (1.8/1.8)^3 x exp(0) x 1 x (3.15576e8)^0.2 = 50.09 mV; nMOS 0.3 of it
    p = P.dc_shift("pmos", 1.8, 0.0, 398.15, TEN_YEARS_S, c)
    n = P.dc_shift("nmos", 1.8, 0.0, 398.15, TEN_YEARS_S, c)
    assert rel(p["dvth_V"], 1e-3 * math.exp(0.2 * math.log(TEN_YEARS_S))) < 1e-12
    assert 0.0500 < p["dvth_V"] < 0.0502
    assert rel(n["dvth_V"], 0.3 * p["dvth_V"]) < 1e-12


@pytest.mark.parametrize("t, k, n, match", [
    ([0.0], [1e-3], 0.2, ">= 2 points"),
    ([0.0, 2e-9, 1e-9, 3e-9], [1e-3] * 4, 0.2, "not monotonic"),
    ([0.0, 1e-9], [1e-3, 1e-3], 0.0, "positive"),
    ([0.0, 1e-9], [1e-3, 1e-3], -0.2, "positive"),
    ([0.0, 1e-9], [1e-3], 0.2, ">= 2 points"),
    ([0.0, 0.0], [1e-3, 1e-3], 0.2, "span no time"),
    ([0.0, float("nan")], [1e-3, 1e-3], 0.2, "not finite"),
    ([0.0, 1e-9], [1e-3, -1e-3], 0.2, "negative"),
])
def test_garbled_waveforms_are_errors(t, k, n, match):
    with pytest.raises(ValueError, match=match):
        P.equivalent_stress(np.array(t), np.array(k), n)


def test_a_single_sample_waveform_through_the_flow_function_is_an_error():
    with pytest.raises(ValueError, match=">= 2 points"):
        P.shift("pmos", [0.0], [-1.8], [0.0], 398.15, TEN_YEARS_S, P.load())


def test_missing_unknown_or_bad_coefficients_are_errors(tmp_path):
    good = P.PARAMS.read_text()
    cases = [
        (good.replace("gamma = 3.0             #", "# gamma", 1), KeyError, "missing coefficient"),
        (good.replace("n = 0.2                 #", "n = 0.0 #", 1), ValueError, "n must be positive"),
        (good.replace("n = 0.2                 #", "n = -0.2 #", 1), ValueError, "n must be positive"),
        (good.replace("beta_per_V = 0.5        #", "beta_per_V = -0.5 #", 1), ValueError, "negative"),
        (good.replace("Ea_eV = 0.10            #", "Ea_eV = 0.10\nEa_J = 1.0 #", 1), KeyError, "unknown key"),
        (good.replace("[nmos]", "[nmos_typo]"), KeyError, "unknown table"),
    ]
    for text, exc, match in cases:
        assert text != good
        p = tmp_path / "powerlaw.toml"
        p.write_text(text)
        with pytest.raises(exc, match=match):
            P.load(p)
    with pytest.raises(FileNotFoundError):
        P.load(tmp_path / "absent.toml")


# --------------------------------------------------------------------------------------------------
# Through the flow: the equivalent stress of inv_1's pMOS from the simulated profile (one ngspice run)
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_profile(tmp_path_factory):
    return profile.run([INV], tmp_path_factory.mktemp("powerlaw_build"), workers=1)


def test_equivalent_stress_of_the_0_2_pin_pmos_by_hand(inv_profile):
    """X1 is inv_1's pMOS, gate on A (probability 0.2), source on VPWR: Vg_stress = VDD - v(A). With K^(1/n)
    proportional to Vg_stress^(gamma/n) = Vg_stress^15, each vector at 0 counts fully, a vector at 1 not at all,
    and each ramp of A (Vg_stress linear between 0 and VDD over tramp) tramp / 16. A falling ramp takes its tramp
    from the 0 vector it starts. So, with no drain term (beta = 0),

        a = K_dc^(1/n) (n0 vector_s - n_fall tramp + (n_rise + n_fall) tramp / 16)

    which the simulated waveform meets within 1e-3 (measured 1.8e-4: the output's overshoot is left out of the hand
    value). With the file's beta = 0.5 /V the drain relieves the device after each fall of A until the output has
    risen (Vds near -VDD, exp(-0.9)^5 = 0.011): a falls below the hand value, by 0.51 % when measured (7 falls of
    about 46 ps each in a 80 ns period), which the second part bounds to (0, 1 %)."""
    r = inv_profile[INV]
    c = P.load()
    no_drain = {pol: dict(v, beta_per_V=0.0) for pol, v in c.items()}
    bits = r["stimulus"]["A"]
    d = np.diff(bits)
    n_rise, n_fall, n0 = int(np.sum(d == 1)), int(np.sum(d == -1)), int(np.sum(bits == 0))
    assert (n0, bits.size) == (32, 40) and n_rise == n_fall > 0
    temp_K = r["temp_C"] + 273.15
    k_dc = P.dc_shift("pmos", r["vdd_V"], 0.0, temp_K, 1.0, c)["K_V"]
    hand = k_dc ** 5 * (n0 * r["vector_s"] - n_fall * r["tramp_s"] + (n_rise + n_fall) * r["tramp_s"] / 16.0)
    got0 = P.shift("pmos", r["t"], r["vgs"]["X1"], r["vds"]["X1"], temp_K, TEN_YEARS_S, no_drain)
    assert rel(got0["a"], hand) < 1e-3
    # the shift that follows: (a t / T_p)^n, and the share of DC stress, 1 - 0.2 up to the ramps
    assert rel(got0["dvth_V"], (hand * TEN_YEARS_S / r["period_s"]) ** 0.2) < 1e-3
    assert got0["dc_share"] == pytest.approx(hand / (k_dc ** 5 * r["period_s"]), rel=1e-3)
    got = P.shift("pmos", r["t"], r["vgs"]["X1"], r["vds"]["X1"], temp_K, TEN_YEARS_S, c)
    assert 0.0 < 1.0 - got["a"] / got0["a"] < 0.01


@pytest.fixture(scope="module")
def sample_profile(tmp_path_factory):
    from overtime.corners import cell_set
    return profile.run(cell_set("sample"), tmp_path_factory.mktemp("powerlaw_sample"), workers=2)


def test_the_baseline_is_the_largest_shift_for_every_device_of_the_sample(sample_profile):
    """The three models at the aged corners' 125 C over the sample set's simulated profiles (64 devices, 24 of them
    o21ai_4's): the all-DC baseline is the largest for every device, and the power law's is below it (it cannot pass
    it while no gate is driven past VDD: K(t) <= K(VDD, 0, T) then)."""
    prof_params = {"lifetime_years": 10.0}
    corner = {"name": "x", "temp_C": 125.0, "vdd_V": 1.8}
    req = {m: ageing.shifts(dict(corner, model=m), sample_profile, prof_params) for m in ageing.MODELS}
    n = 0
    for cell, rows in req["dcworst"].items():
        for dev, row in rows.items():
            shifts = {m: req[m][cell][dev]["dvth_V"] for m in req}
            assert ageing.largest(shifts) == "dcworst", (cell, dev, shifts)
            assert row["alpha"] == 1.0 and req["powerlaw"][cell][dev]["dc_share"] < 1.0
            n += 1
    assert n == 64


@pytest.mark.parametrize("shifts, name", [
    ({"logtime": 0.03, "powerlaw": 0.04, "dcworst": 0.05}, "dcworst"),
    ({"logtime": 0.05, "powerlaw": 0.04, "dcworst": 0.03}, "logtime"),
    ({"dcworst": 0.03, "powerlaw": 0.05, "logtime": 0.04}, "powerlaw"),
    ({"powerlaw": 0.03, "dcworst": 0.04, "logtime": 0.05}, "logtime"),
])
def test_largest_picks_the_greatest_in_any_order(shifts, name):
    assert ageing.largest(shifts) == name


def test_largest_names_a_tie_and_refuses_nan_bool_and_nothing():
    assert ageing.largest({"logtime": 0.05, "dcworst": 0.05, "powerlaw": 0.01}) == "logtime = dcworst"
    assert ageing.largest({"dcworst": np.float64(0.05), "logtime": np.float32(0.01)}) == "dcworst"
    with pytest.raises(ValueError, match="not a number"):
        ageing.largest({"logtime": float("nan"), "dcworst": 0.05})
    with pytest.raises(ValueError, match="not a number"):
        ageing.largest({"logtime": True, "dcworst": 0.5})
    with pytest.raises(ValueError, match="no shift"):
        ageing.largest({})

# --------------------------------------------------------------------------------------------------
# Cases found by one-token mutants that the tests above let through
# --------------------------------------------------------------------------------------------------

def test_dc_share_is_taken_at_the_device_temperature():
    # a pMOS held at Vgs = -V_ref = -1.8 V, Vds = 0 for the whole period at 85 C (358.15 K, not T_ref): its K is
    # K_ref at that temperature, so dc_share = 1 and dVth = 1e-3 x 0.7221530 x t^0.2 (Arrhenius factor as in
    # test_one_devices_k_by_hand: exp(-(0.10 / k)(1/358.15 - 1/398.15)) = 0.7221530)
    t = np.linspace(0.0, 1e-6, 11)
    s = P.shift("pmos", t, np.full(t.size, -1.8), np.zeros(t.size), 358.15, TEN_YEARS_S, P.load())
    assert rel(s["dc_share"], 1.0) < 1e-12
    assert rel(s["dvth_V"], 1e-3 * 0.7221530 * TEN_YEARS_S ** 0.2) < 1e-6


def test_a_period_that_does_not_start_at_zero():
    # the square wave of duty 0.5 over [1 us, 2 us]: T_p = 1 us (not t[-1] = 2 us), so K (t/2)^n, dc_share 0.5
    c = P.load()
    t = np.array([1e-6, 1.5e-6, 1.5e-6, 2e-6])
    s = P.shift("pmos", t, np.array([-1.8, -1.8, 0.0, 0.0]), np.zeros(4), 398.15, TEN_YEARS_S, c)
    assert rel(s["dvth_V"], 1e-3 * (TEN_YEARS_S / 2) ** 0.2) < 1e-12 and rel(s["dc_share"], 0.5) < 1e-12


def test_an_infinite_k_is_an_error():
    with pytest.raises(ValueError, match="not finite"):
        P.equivalent_stress(np.array([0.0, 1e-9]), np.array([1e-3, np.inf]), 0.2)


def test_zero_kelvin_is_an_error():
    with pytest.raises(ValueError, match="not positive"):
        P.k_factor(1.8, 0.0, 0.0, P.load()["pmos"])


def test_zero_drain_and_activation_terms_are_allowed_and_a_boolean_is_not_a_number():
    c = P.load()["pmos"]
    # beta = 0 and Ea = 0 are "not negative": no drain relief, no temperature dependence
    z = P.coefficients(dict(c, beta_per_V=0.0, Ea_eV=0.0))
    assert z["beta_per_V"] == 0.0 and z["Ea_eV"] == 0.0
    # TOML `n = true` is not the exponent 1
    with pytest.raises(ValueError, match="finite number"):
        P.coefficients(dict(c, n=True))


def test_largest_refuses_a_shift_that_is_not_a_number():
    with pytest.raises(ValueError, match="not a number"):
        ageing.largest({"logtime": "0.05", "dcworst": 0.03})
