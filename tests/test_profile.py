"""Step 1 of the ageing flow: the mission profile file, the stimulus, the duty cycle, and the alpha hand check on
the 0.2 pin (*overtime-ccs: method*, "Step 1: mission profile and duty cycle")."""
from pathlib import Path

import numpy as np
import pytest

from overtime import kit
from overtime import profile as pr

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"


# --------------------------------------------------------------------------------------------------
# Stimulus and PWL
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("p,ones", [(0.2, 8), (0.5, 20)])
def test_stimulus_exact_ones_periodic_and_seeded(p, ones):
    a = pr.stimulus(p, 40, np.random.default_rng(7))
    assert a.size == 40 and int(a.sum()) == ones
    assert set(np.unique(a)) <= {0, 1}
    assert a[-1] == a[0]
    np.testing.assert_array_equal(a, pr.stimulus(p, 40, np.random.default_rng(7)))


class _Fixed:
    """A stand-in for the numpy Generator whose shuffle gives a stated order."""
    def __init__(self, order):
        self.order = np.array(order)

    def permutation(self, base):
        assert sorted(base) == sorted(self.order)
        return self.order.copy()


def test_stimulus_rotates_by_the_least_shift():
    # 1 0 1 1 0 1 0 0: the first r with bits[r - 1] == bits[r] is r = 3, so it starts at bits[3] and ends at
    # bits[2] (rotated left by 3)
    np.testing.assert_array_equal(pr.stimulus(0.5, 8, _Fixed([1, 0, 1, 1, 0, 1, 0, 0])), [1, 0, 1, 0, 0, 1, 0, 1])
    # already periodic: unchanged
    np.testing.assert_array_equal(pr.stimulus(0.5, 6, _Fixed([0, 1, 1, 0, 1, 0])), [0, 1, 1, 0, 1, 0])


def test_alternating_stimulus_is_an_error():
    with pytest.raises(ValueError, match="alternates"):
        pr.stimulus(0.5, 4, _Fixed([0, 1, 0, 1]))
    with pytest.raises(ValueError):
        pr.stimulus(1.2, 40, np.random.default_rng(0))
    with pytest.raises(ValueError):
        pr.stimulus(0.2, 1, np.random.default_rng(0))


def test_pwl_edges_by_hand():
    # 0 1 1 0 with 1 ns vectors and 0.2 ns ramps: rise from 1 ns to 1.2 ns, fall from 3 ns to 3.2 ns, end at 4 ns
    pts = pr.pwl([0, 1, 1, 0], 1e-9, 0.2e-9, 1.8)
    want = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, 1.8), (3e-9, 1.8), (3.2e-9, 0.0), (4e-9, 0.0)]
    assert len(pts) == len(want)
    assert np.array(pts) == pytest.approx(np.array(want), rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        pr.pwl([0, 1, 1, 0], 1e-9, 1e-9, 1.8)            # a ramp as long as a vector
    with pytest.raises(ValueError):
        pr.pwl([0, 2, 1, 0], 1e-9, 0.2e-9, 1.8)


# --------------------------------------------------------------------------------------------------
# Duty cycle and the closed form
# --------------------------------------------------------------------------------------------------

def test_duty_cycle_trapezoid_by_hand():
    # up from 1 s to 3 s, flat to 6 s, down to 7 s, period 10 s; level 0.25 crosses at 1 + 2 x 0.25 = 1.5 s and
    # 6 + 1 x 0.75 = 6.75 s: above for 5.25 s of 10
    t = np.array([0.0, 1.0, 3.0, 6.0, 7.0, 10.0])
    s = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert pr.duty_cycle(t, s, 0.25) == pytest.approx(0.525, rel=1e-9)
    assert pr.duty_cycle(t + 5.0, s, 0.25) == pytest.approx(0.525, rel=1e-9)     # a window not starting at 0
    # crossing between samples: 0 -> 2 -> 2 -> 0 at 1 s steps, level 1 crossed at 0.5 s and 2.5 s: 2 s of 3
    assert pr.duty_cycle([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 1.0) == pytest.approx(2.0 / 3.0, rel=1e-9)


def test_duty_cycle_just_above_and_just_below():
    eps = 1e-3
    # peak 1 + eps at 1 s on a triangle over [0, 2] s: above 1 from 1/(1 + eps) to 2 - 1/(1 + eps),
    # i.e. 2 eps / (1 + eps) s of 2 s
    assert pr.duty_cycle([0.0, 1.0, 2.0], [0.0, 1.0 + eps, 0.0], 1.0) == pytest.approx(eps / (1 + eps), rel=1e-9)
    assert pr.duty_cycle([0.0, 1.0, 2.0], [0.0, 1.0 - eps, 0.0], 1.0) == 0.0
    assert pr.duty_cycle([0.0, 1.0], [1.0 + 1e-12, 1.0 + 1e-12], 1.0) == 1.0
    assert pr.duty_cycle([0.0, 1.0], [1.0, 1.0], 1.0) == 0.0          # at the level is not beyond it


@pytest.mark.parametrize("t,s", [([0.0, 1.0, 0.5], [0.0, 1.0, 1.0]), ([0.0, 1.0], [0.0, np.nan]),
                                 ([0.0, 1.0], [0.0, 1.0, 2.0]), ([0.0], [1.0]), ([1.0, 1.0], [1.0, 1.0])])
def test_duty_cycle_garbled_input_fails(t, s):
    with pytest.raises(ValueError):
        pr.duty_cycle(t, s, 0.5)


def test_ramp_alpha_by_hand():
    # 0 1 1 0, 1 ns vectors, 0.2 ns ramps, VDD 1.8 V, level 1.3 V (x = 13/18): two vectors low (2 ns), the rise
    # adds 0.2 x 13/18 ns below the level, the fall takes 0.2 x 5/18 ns off: (2 + 0.2 x 8/18) / 4 = 47/90
    assert pr.ramp_alpha([0, 1, 1, 0], 1e-9, 0.2e-9, 1.8, 1.3) == pytest.approx(47.0 / 90.0, rel=1e-9)
    with pytest.raises(ValueError):
        pr.ramp_alpha([0, 1, 1, 0], 1e-9, 0.2e-9, 1.8, 1.8)


def test_ramp_alpha_agrees_with_duty_cycle_on_the_pwl():
    bits = pr.stimulus(0.2, 40, np.random.default_rng(3))
    pts = np.array(pr.pwl(bits, 2e-9, 0.2e-9, 1.8))
    # a pMOS with its source at 1.8 V: -Vgs = 1.8 - v(gate), stressed while -Vgs > 0.5
    want = pr.ramp_alpha(bits, 2e-9, 0.2e-9, 1.8, 1.3)
    assert pr.duty_cycle(pts[:, 0], 1.8 - pts[:, 1], 0.5) == pytest.approx(want, rel=1e-9)


def test_vgs_vds_take_the_source_per_polarity():
    v = {"D": np.array([1.0, 0.0]), "S": np.array([0.0, 1.0]), "G": np.array([1.8, 1.8])}
    n = pr.Device("X0", "sky130_fd_pr__nfet_01v8", "nmos", "D", "G", "S", "B", 0.65, 0.15, "")
    p = pr.Device("X1", "sky130_fd_pr__pfet_01v8_hvt", "pmos", "D", "G", "S", "B", 1.0, 0.15, "")
    vgs, vds = pr.vgs_vds(n, v)
    np.testing.assert_array_equal(vgs, [1.8, 1.8])
    np.testing.assert_array_equal(vds, [1.0, 1.0])
    vgs, vds = pr.vgs_vds(p, v)
    np.testing.assert_allclose(vgs, [0.8, 0.8])
    np.testing.assert_array_equal(vds, [-1.0, -1.0])
    np.testing.assert_allclose(pr.stress_voltage(p, vgs), [-0.8, -0.8])


def test_mid_grid_ramp_and_deck(tmp_path):
    hdr, cells = kit.load_cells([INV, NAND])
    slew, tramp = pr.mid_grid_ramp(hdr, cells[INV])
    assert slew == pytest.approx(0.122474e-9, rel=1e-5)              # index_1[3] of seven points
    assert tramp == pytest.approx(0.122474e-9 / (0.8 - 0.2), rel=1e-5)
    params = pr.load(cells=cells)
    corner = {"name": "tt_125C_1v80", "temp_C": 125.0, "vdd_V": 1.8}
    job, info = pr.profile_job(cells[NAND], hdr, params, corner, "reltol=1e-4", tmp_path / "m.sp",
                               tmp_path / "n.sp")
    d = job.deck
    assert "XDUT A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1\n" in d
    assert "VA A 0 PWL(" in d and "VB B 0 PWL(" in d and "Cload_Y Y 0 5e-15" in d
    assert ".temp 125\n" in d and ".save all" in d and "tran 5e-12 8e-08 0 5e-12" in d
    assert job.spec["vectors"]["profile.raw"] == ["time", "v(a)", "v(b)", "v(vgnd)", "v(vpwr)", "v(y)",
                                                  "v(xdut.a_113_47#)"]
    assert job.reduce == "overtime.spice:reduce_vectors"


# --------------------------------------------------------------------------------------------------
# The alpha hand check on the 0.2 pin (one ngspice run of inv_1)
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inv_profile(tmp_path_factory):
    return pr.run([INV], tmp_path_factory.mktemp("profile_build"), workers=1)[INV]


def test_alpha_hand_check_on_the_0_2_pin(inv_profile):
    r = inv_profile
    x1 = next(d for d in r["devices"] if d.name == "X1")
    # the premise of the hand value: X1 is the pMOS of gate A (the 0.2 pin) with its source on VPWR
    assert x1.polarity == "pmos" and x1.g == "A" and "VPWR" in (x1.d, x1.s)
    assert int(r["stimulus"]["A"].sum()) == 8 and r["stimulus"]["A"].size == 40
    hand = pr.ramp_alpha(r["stimulus"]["A"], r["vector_s"], r["tramp_s"], r["vdd_V"], r["vdd_V"] - r["V_stress_V"])
    assert r["alpha"]["X1"] == pytest.approx(hand, rel=1e-4)


def test_alpha_of_the_nmos_on_the_0_2_pin(inv_profile):
    r = inv_profile
    # X0, the nMOS of gate A with its source on VGND, is stressed while A > V_stress: the complement of the time
    # A spends below V_stress
    hand = 1.0 - pr.ramp_alpha(r["stimulus"]["A"], r["vector_s"], r["tramp_s"], r["vdd_V"], r["V_stress_V"])
    assert r["alpha"]["X0"] == pytest.approx(hand, rel=1e-4)
    assert r["t"][0] == 0.0 and r["t"][-1] == pytest.approx(r["period_s"], rel=1e-12)
    assert np.all(r["vds"]["X0"] >= 0) and np.all(r["vds"]["X1"] <= 0)


# --------------------------------------------------------------------------------------------------
# The stress level against a stacked device (one ngspice run of xnor2_1)
# --------------------------------------------------------------------------------------------------

XNOR = "sky130_fd_sc_hd__xnor2_1"
CASES = Path(__file__).resolve().parent / "cases" / "profile"


@pytest.fixture(scope="module")
def xnor_profile(tmp_path_factory):
    params = pr.load(CASES / "xnor2_1_mission.toml")
    params["V_stress_V"] = pr.load()["V_stress_V"]
    return pr.run([XNOR], tmp_path_factory.mktemp("xnor_build"), workers=1, params=params)[XNOR]


def test_the_stacked_nmos_alpha_does_not_hang_on_its_threshold(xnor_profile):
    r = xnor_profile
    x9 = next(d for d in r["devices"] if d.name == "X9")
    # the premise: X9 is the upper nMOS of a stack, its source on the output and its drain on a node that only
    # the parallel pair X4/X8 ties to VGND, so that node floats about one threshold below X9's gate
    assert x9.polarity == "nmos" and x9.s == "Y" and x9.d == "a_285_47#"
    level = r["V_stress_V"]
    at_level = r["alpha"]["X9"]
    assert at_level == pytest.approx(pr.alphas_at(r, level)["X9"], rel=1e-12)
    high = pr.alphas_at(r, 1.5)["X9"]
    low = pr.alphas_at(r, 0.5)["X9"]
    # flat from the level to 1.5 V, while 0.5 V counts the floating stack as stressed
    assert abs(at_level - high) < 0.05, (at_level, high)
    assert low - at_level > 0.2, (low, at_level)


def test_alphas_at_another_level_by_hand():
    devs = pr.devices(".subckt c A Y VGND VNB VPB VPWR\n"
                      "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                      "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends")
    t = np.array([0.0, 1.0, 2.0, 4.0])
    # nMOS Vgs rises 0 -> 1.8 V over [0, 1] and holds; pMOS Vgs = Vg - VDD
    r = {"devices": devs, "t": t, "vgs": {"X0": np.array([0.0, 1.8, 1.8, 1.8]),
                                          "X1": np.array([-1.8, 0.0, 0.0, 0.0])}}
    # 0.45 V: X0 above from t = 0.25 (3.75 of 4); X1's -Vgs above 0.45 V until t = 0.75 (0.75 of 4)
    got = pr.alphas_at(r, 0.45)
    assert got["X0"] == pytest.approx(3.75 / 4, rel=1e-12)
    assert got["X1"] == pytest.approx(0.75 / 4, rel=1e-12)
    assert pr.alphas_at(r, 1.35) == pytest.approx({"X0": 3.25 / 4, "X1": 0.25 / 4}, rel=1e-12)


# --------------------------------------------------------------------------------------------------
# Profile files
# --------------------------------------------------------------------------------------------------

GOOD = """corner = "tt_125C_1v80"
V_stress_V = 0.5
lifetime_years = 10.0
tmax_ps = 5.0

[cell.sky130_fd_sc_hd__inv_1]
vector_ns = 2.0
vectors = 40
seed = 1
load_fF = 5.0
probability = { A = 0.2 }

[cell.sky130_fd_sc_hd__nand2_1]
vector_ns = 2.0
vectors = 40
seed = 2
load_fF = 5.0
probability = { A = 0.2, B = 0.5 }
"""


@pytest.fixture(scope="module")
def two_cells():
    return kit.load_cells([INV, NAND])[1]


def _load(tmp_path, text, cells):
    p = tmp_path / "profile.toml"
    p.write_text(text)
    return pr.load(p, cells)


def test_committed_profile_loads_for_the_sample_cells():
    cells = kit.load_cells(["sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__clkbuf_8", INV, NAND,
                            "sky130_fd_sc_hd__nor2_1"])[1]
    params = pr.load(cells=cells)
    assert params["corner"] == "tt_125C_1v80" and pr.lifetime_s(params) == 10 * 365.25 * 86400


@pytest.mark.parametrize("prob,ok", [("1.0", True), ("1.0000001", False), ("1.2", False), ("0.0", True),
                                     ("-1e-9", False)])
def test_probability_just_inside_and_past_its_limits(tmp_path, two_cells, prob, ok):
    text = GOOD.replace("B = 0.5", f"B = {prob}")
    if ok:
        assert _load(tmp_path, text, two_cells)["cell"][NAND]["probability"]["B"] == float(prob)
    else:
        with pytest.raises(ValueError, match=f"{NAND} pin B: probability"):
            _load(tmp_path, text, two_cells)


@pytest.mark.parametrize("old,new,match", [
    ("{ A = 0.2, B = 0.5 }", "{ A = 0.2 }", f"{NAND} pin B: input pin missing"),
    ("{ A = 0.2 }\n", "{ A = 0.2, B = 0.5 }\n", f"{INV} pin B: the cell has no such input pin"),
    ("{ A = 0.2, B = 0.5 }", "{ A = 0.3, B = 0.5 }", f"{NAND}: no input pin at probability 0.2"),
    ("seed = 2\n", "", f"{NAND}: missing key 'seed'"),
    ('corner = "tt_125C_1v80"\n', "", "missing key 'corner'"),
    ("vectors = 40\nseed = 2", "vectors = 1\nseed = 2", f"{NAND}: vectors"),
    ("load_fF = 5.0\nprobability = { A = 0.2, B", "load_fF = 5.0\nload_pF = 0.005\nprobability = { A = 0.2, B",
     "unknown key 'load_pF'"),
    ("tmax_ps = 5.0", "tmax_ps = [5.0", None)])                  # not TOML
def test_bad_profile_files_fail(tmp_path, two_cells, old, new, match):
    assert old in GOOD
    with pytest.raises(ValueError, match=match):
        _load(tmp_path, GOOD.replace(old, new), two_cells)


def test_vectors_two_is_enough(tmp_path, two_cells):
    assert _load(tmp_path, GOOD.replace("vectors = 40\nseed = 2", "vectors = 2\nseed = 2"),
                 two_cells)["cell"][NAND]["vectors"] == 2


def test_cell_without_a_table_and_missing_file_fail(tmp_path, two_cells):
    only_inv = GOOD.split("[cell.sky130_fd_sc_hd__nand2_1]")[0]
    with pytest.raises(ValueError, match=f"{NAND}: no table"):
        _load(tmp_path, only_inv, two_cells)
    with pytest.raises(FileNotFoundError):
        pr.load(tmp_path / "absent.toml", two_cells)


def test_devices_of_a_kit_subckt_and_lines_it_refuses():
    devs = pr.devices(kit.read_subckt("sky130_fd_sc_hd__nand2_1")[0])
    assert [d.name for d in devs] == ["X0", "X1", "X2", "X3"]
    x3 = devs[3]            # X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
    assert (x3.d, x3.g, x3.s, x3.b, x3.polarity) == ("a_113_47#", "A", "Y", "VNB", "nmos")
    assert x3.w_um == pytest.approx(0.65, rel=1e-12) and x3.l_um == pytest.approx(0.15, rel=1e-12)
    assert devs[0].polarity == "pmos" and devs[0].w_um == pytest.approx(1.0, rel=1e-12)
    base = ".subckt c A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
    for bad in ("M1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n",    # a device the flow would not see
                "+ m=2\n",                                               # a continuation it would not read
                "X1 Y A VGND VNB sky130_fd_pr__res_generic_po w=1u l=1u\n",   # neither nfet nor pfet
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u\n",      # no l
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=0u\n",
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=-150000u\n",
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=1e999u\n",
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0u l=150000u\n"):
        with pytest.raises(ValueError):
            pr.devices(base + bad + ".ends\n")
    with pytest.raises(ValueError):
        pr.devices(".subckt c A Y\n.ends\n")
    # just inside: the smallest positive length is read
    tiny = pr.devices(base.replace("l=150000u", "l=1u") + ".ends\n")[0]
    assert tiny.l_um == pytest.approx(1e-6, rel=1e-12)
