"""Check `idvg` (*overtime-ccs: method*, "Id-Vg check"): the threshold extraction by hand, the 1 mV bound from
both sides, the worst-device pick, the drain biases of a bench, the parsing of aged netlists into units, their
wiring against the kit's subckts, and the inputs whose absence or mismatch fails the check. One short ngspice case:
a netlist that injects 30 mV against a request of 32 mV fails."""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from overtime import idvg, kit, profile
from overtime.checks import Report
from overtime.checks import idvg as idvg_check
from overtime.inject import card, source

INV = "sky130_fd_sc_hd__inv_1"
NAND = "sky130_fd_sc_hd__nand2_1"
SRC = "tt_125C_1v80_10y_logtime_source"
CARD = "tt_125C_1v80_10y_logtime_card"
CASES = Path(__file__).resolve().parent / "cases" / "idvg"


# --------------------------------------------------------------------------------------------------
# Threshold extraction
# --------------------------------------------------------------------------------------------------

def curve(v, i_at, v_at, slope_V_per_dec, v_knee):
    """Exponential below v_knee (|Id| = i_at x 10^((v - v_at) / slope)), then linear with the slope it has at the
    knee (continuous in value and derivative)."""
    i_knee = i_at * 10 ** ((v_knee - v_at) / slope_V_per_dec)
    g = i_knee * math.log(10) / slope_V_per_dec
    return np.where(v <= v_knee, i_at * 10 ** ((v - v_at) / slope_V_per_dec), i_knee + g * (v - v_knee))


def test_vth_by_hand_on_an_exponential_then_linear_curve():
    v = np.arange(0, 3601) * 0.5e-3
    # W/L = 0.65 / 0.15: I_crit = 100 nA x 4.3333 = 433.33 nA
    ic = idvg.crit_current(0.65, 0.15)
    assert ic == pytest.approx(433.333333e-9, rel=1e-9)
    # The curve passes I_crit at 0.41234 V (between the sweep points 0.4120 and 0.4125) on its exponential part,
    # where linear interpolation in log|Id| is exact: Vth = 0.41234 V.
    i = curve(v, ic, 0.41234, 0.085, 0.6)
    assert idvg.vth(v, i, ic) == pytest.approx(0.41234, abs=1e-12)
    # pMOS currents come out of the drain: the sign does not matter, |Id| is used
    assert idvg.vth(v, -i, ic) == pytest.approx(0.41234, abs=1e-12)
    # Above the knee (0.5 V) the curve is linear; I_crit x 40 is crossed there at v_lin = 0.5 + (40 I_crit -
    # I_knee) / g. The extraction interpolates in log|Id| between the two sweep points around it, so by hand:
    # Vth = v0 + 0.0005 x ln(40 I_crit / I(v0)) / ln(I(v1) / I(v0)), a little above v_lin (log is concave).
    i = curve(v, ic, 0.41234, 0.085, 0.5)
    big = ic * 40
    i_knee = ic * 10 ** ((0.5 - 0.41234) / 0.085)
    g = i_knee * math.log(10) / 0.085
    v_lin = 0.5 + (big - i_knee) / g
    v0 = math.floor(v_lin / 0.5e-3) * 0.5e-3
    v1 = v0 + 0.5e-3
    i0, i1 = i_knee + g * (v0 - 0.5), i_knee + g * (v1 - 0.5)
    assert 0.5 < v0 and i0 < big <= i1
    hand = v0 + 0.5e-3 * math.log(big / i0) / math.log(i1 / i0)
    assert v_lin < hand < v1
    assert idvg.vth(v, i, big) == pytest.approx(hand, abs=1e-9)
    assert idvg.vth(v, i, ic) == pytest.approx(0.41234, abs=1e-12)


def test_vth_without_a_crossing_is_an_error():
    v = np.arange(0, 3601) * 0.5e-3
    ic = idvg.crit_current(1.0, 0.15)
    with pytest.raises(ValueError, match="never reaches"):
        idvg.vth(v, curve(v, ic, 2.5, 0.085, 3.0), ic)              # crossing beyond VDD
    with pytest.raises(ValueError, match="already above"):
        idvg.vth(v, curve(v, ic, -0.1, 0.085, 0.6), ic)            # above at Vgs = 0
    with pytest.raises(ValueError, match="non-finite"):
        idvg.vth(v, np.where(v > 1, np.nan, curve(v, ic, 0.4, 0.085, 0.6)), ic)
    with pytest.raises(ValueError, match="does not rise"):
        idvg.vth(v[::-1], curve(v, ic, 0.4, 0.085, 0.6), ic)


@pytest.mark.parametrize("w_um, l_um", [(0.65, 0.0), (0.65, -0.15), (0.65, math.nan), (0.65, math.inf),
                                         (0.0, 0.15), (math.inf, 0.15)])
def test_criterion_current_of_a_device_without_a_positive_finite_size_is_refused(w_um, l_um):
    with pytest.raises(ValueError, match="W and L must be positive"):
        idvg.crit_current(w_um, l_um)


def test_vth_with_zero_current_just_below_the_crossing_is_an_error():
    v = np.arange(0, 3601) * 0.5e-3
    ic = idvg.crit_current(0.65, 0.15)
    i = curve(v, ic, 0.41234, 0.085, 0.6)
    i[824] = 1e-30                                  # 0.412 V, the sweep point below the crossing
    assert 0.412 < idvg.vth(v, i, ic) < 0.4125
    i[824] = 0.0
    with pytest.raises(ValueError, match="zero just below the crossing"):
        idvg.vth(v, i, ic)


def test_vth_on_a_sweep_that_holds_a_gate_voltage_twice_is_an_error():
    v = np.arange(0, 3601) * 0.5e-3
    ic = idvg.crit_current(0.65, 0.15)
    i = curve(v, ic, 0.4, 0.085, 0.6)
    assert idvg.vth(v, i, ic) == pytest.approx(0.4, abs=1e-12)
    v[101] = v[100]                                 # 50 mV twice, far below the crossing, rising elsewhere
    with pytest.raises(ValueError, match="does not rise"):
        idvg.vth(v, i, ic)


def test_shifts_come_from_each_sweep_against_the_reference_of_the_same_type(tmp_path):
    """Synthetic vectors for a bench of one nMOS and one pMOS unit (no ngspice): the unit and the fresh reference
    of its (model, W, L) cross I_crit at known |Vgs|, differently in lin.raw and sat.raw."""
    n = idvg.Unit("n", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, ("X0 d g s b m w=650000u l=150000u",),
                  "w=650000u l=150000u")
    p = idvg.Unit("p", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, ("X1 d g s b m w=1e+06u l=150000u",),
                  "w=1e+06u l=150000u")
    b = idvg.bench("t", {"name": CARD, "temp_C": 125.0, "vdd_V": 1.8}, [n, p], tmp_path / "models.spice")
    assert b.refs == {("sky130_fd_pr__nfet_01v8", 0.65, 0.15): 2, ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15): 3}
    assert "Xref d g s b sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u" in b.job.deck
    v = np.arange(0, 3601) * 0.5e-3
    icn, icp = idvg.crit_current(0.65, 0.15), idvg.crit_current(1.0, 0.15)
    at = {"lin.raw": {0: (icn, 0.43), 1: (icp, 0.51), 2: (icn, 0.40), 3: (icp, 0.47)},
          "sat.raw": {0: (icn, 0.33), 1: (icp, 0.42), 2: (icn, 0.31), 3: (icp, 0.37)}}
    files = {f: {"v(gn)": v, **{f"i(vd{k})": curve(v, ic, x, 0.085, 1.0) for k, (ic, x) in pts.items()}}
             for f, pts in at.items()}
    got = idvg.shifts(b, {"files": files, "measures": {}})
    assert got["n"]["lin_V"] == pytest.approx(0.03, abs=1e-12) and got["n"]["sat_V"] == pytest.approx(0.02, abs=1e-12)
    assert got["p"]["lin_V"] == pytest.approx(0.04, abs=1e-12) and got["p"]["sat_V"] == pytest.approx(0.05, abs=1e-12)
    files["lin.raw"]["i(vd1)"] = -files["lin.raw"]["i(vd1)"]            # current flowing the wrong way
    with pytest.raises(ValueError, match="flows the wrong way"):
        idvg.shifts(b, {"files": files, "measures": {}})


@pytest.mark.parametrize("last_A, ok", [(0.0, False), (-1e-30, False), (1e-30, True)])
def test_shift_of_a_unit_without_positive_current_at_full_gate_drive_is_refused(tmp_path, last_A, ok):
    n = idvg.Unit("n", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, ("X0 d g s b m w=650000u l=150000u",),
                  "w=650000u l=150000u")
    b = idvg.bench("t", {"name": CARD, "temp_C": 125.0, "vdd_V": 1.8}, [n], tmp_path / "models.spice")
    v = np.arange(0, 3601) * 0.5e-3
    ic = idvg.crit_current(0.65, 0.15)
    files = {f: {"v(gn)": v, "i(vd0)": curve(v, ic, 0.43, 0.085, 1.0), "i(vd1)": curve(v, ic, 0.40, 0.085, 1.0)}
             for f in ("lin.raw", "sat.raw")}
    files["lin.raw"]["i(vd0)"][-1] = last_A             # the crossing at 0.43 V stays as it was
    if ok:
        assert idvg.shifts(b, {"files": files})["n"]["lin_V"] == pytest.approx(0.03, abs=1e-12)
    else:
        with pytest.raises(ValueError, match=r"n: drain current .* at full gate drive \(lin\): it flows the wrong way"):
            idvg.shifts(b, {"files": files})


def test_bench_drain_biases_of_both_polarities(tmp_path):
    n = idvg.Unit("n", "nmos", "sky130_fd_pr__nfet_01v8", 0.65, 0.15, ("X0 d g s b m w=650000u l=150000u",),
                  "w=650000u l=150000u")
    p = idvg.Unit("p", "pmos", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, ("X1 d g s b m w=1e+06u l=150000u",),
                  "w=1e+06u l=150000u")
    deck = idvg.bench("t", {"name": CARD, "temp_C": 125.0, "vdd_V": 1.8}, [n, p],
                      tmp_path / "models.spice").job.deck.splitlines()
    # The pMOS source and bulk sit at VDD, so its drain is 50 mV below VDD for |Vds| = 50 mV and at 0 V for
    # |Vds| = VDD.
    for line in ("Vdn dn 0 0.05", "Vdp dp 0 1.75", "alter Vdn dc = 1.8", "alter Vdp dc = 0",
                 "Vd0 dn d0 0", "Xu0 d0 gn 0 0 unit_0", "Vd1 d1 dp 0", "Xu1 d1 gp vdd vdd unit_1"):
        assert line in deck, line


# --------------------------------------------------------------------------------------------------
# The bound and the worst device
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("lin, ok", [(0.030999, True), (0.031001, False), (0.029001, True), (0.028999, False)])
def test_bound_just_inside_and_just_past_1_mV_both_ways(lin, ok):
    rep = Report("idvg")
    idvg_check.judge(rep, CARD, [{"cell": INV, "device": "X0", "request_V": 0.03, "lin_V": lin, "sat_V": 0.05}])
    assert [it[1] for it in rep.items] == [ok]
    assert rep.ok is ok


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_is_the_largest_error_in_either_order(order):
    rows = [{"cell": INV, "device": "X0", "error_V": -0.4e-3}, {"cell": INV, "device": "X1", "error_V": 0.3e-3}]
    rows = [rows[k] for k in order]
    assert idvg_check.worst(rows)["device"] == "X0"                 # |-0.4| > |0.3|: the sign does not hide it
    rep = Report("idvg")
    idvg_check.judge(rep, CARD, [{"cell": INV, "device": r["device"], "request_V": 0.03, "lin_V": 0.03 + r["error_V"],
                            "sat_V": 0.031} for r in rows])
    assert "worst device sky130_fd_sc_hd__inv_1/X0: error -0.4000 mV" in rep.notes[0]
    with pytest.raises(ValueError):
        idvg_check.worst([])


# --------------------------------------------------------------------------------------------------
# Aged netlists into units
# --------------------------------------------------------------------------------------------------

# A cell whose node names are the unit's port names in other places: a replacement by name would mangle it.
ODD = """.subckt odd A Y g s
X0 g A s b sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 d A Y s sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_source_units_replace_nodes_by_position():
    devs = profile.devices(ODD)
    inj = idvg_check.parse_netlist(source.aged_netlist(ODD, devs, {"X0": 0.02, "X1": 0.01}), "odd", "source")
    assert inj["X0"].unit_lines == ["VX0_age X0_age 0 DC 0.02", "EX0_dvth g X0_gi X0_age 0 +1",
                                    "X0 d X0_gi s b sky130_fd_pr__nfet_01v8 w=650000u l=150000u"]
    assert inj["X1"].unit_lines == ["VX1_age X1_age 0 DC 0.01", "EX1_dvth g X1_gi X1_age 0 -1",
                                    "X1 d X1_gi s b sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"]
    assert inj["X1"].model == "sky130_fd_pr__pfet_01v8_hvt" and inj["X1"].value == 0.01


def test_card_units_replace_nodes_by_position():
    devs = profile.devices(ODD)
    inj = idvg_check.parse_netlist(card.aged_netlist(ODD, devs, {"X0": 0.02, "X1": -0.01}), "odd", "card")
    assert inj["X0"].unit_lines == ["X0 d g s b sky130_fd_pr__nfet_01v8__aged w=650000u l=150000u dvto=0.02"]
    assert inj["X1"].unit_lines == ["X1 d g s b sky130_fd_pr__pfet_01v8_hvt__aged w=1e+06u l=150000u dvto=-0.01"]
    assert (inj["X1"].model, inj["X1"].params, inj["X1"].value) == \
        ("sky130_fd_pr__pfet_01v8_hvt", "w=1e+06u l=150000u", -0.01)


@pytest.mark.parametrize("edit, what", [
    (lambda t: t.replace("VX1_age X1_age", "R1 d A 1k\nVX1_age X1_age"), "line not understood"),
    (lambda t: t.replace("VX1_age X1_age 0 DC 0.01\n", ""), "lacks its VX1_age"),
    (lambda t: t.replace("EX0_dvth A X0_gi", "EX0_dvth A A"), "not between its gate"),
    (lambda t: t.replace("VX0_age X0_age 0 DC 0.02", "VX0_age X0_age 0 DC 2O"), "not a number"),
    (lambda t: t.replace(".subckt odd", ".subckt other"), "no .subckt odd"),
])
def test_garbled_source_netlist_is_an_error(edit, what):
    text = source.aged_netlist(ODD, profile.devices(ODD), {"X0": 0.02, "X1": 0.01})
    with pytest.raises(ValueError, match=what):
        idvg_check.parse_netlist(edit(text), "odd", "source")


def test_netlist_of_the_other_method_is_an_error():
    devs = profile.devices(ODD)
    with pytest.raises(ValueError):
        idvg_check.parse_netlist(source.aged_netlist(ODD, devs, {"X0": 0.02, "X1": 0.01}), "odd", "card")
    with pytest.raises(ValueError):
        idvg_check.parse_netlist(card.aged_netlist(ODD, devs, {"X0": 0.02, "X1": 0.01}), "odd", "source")
    with pytest.raises(ValueError, match="not an aged copy"):
        idvg_check.parse_netlist(ODD, "odd", "card")
    with pytest.raises(ValueError, match="no controlled source drives it"):
        idvg_check.parse_netlist(ODD, "odd", "source")


# --------------------------------------------------------------------------------------------------
# Wiring against the kit
# --------------------------------------------------------------------------------------------------

def case(name):
    path = CASES / name
    assert path.is_file(), f"case file missing: {path} (python tests/cases/idvg/make_cases.py writes it)"
    text = path.read_text()
    assert text.startswith("* Generated by `python tests/cases/idvg/make_cases.py`")
    return text


def kit_subckt(cell):
    return kit.read_subckt(cell)[0]


@pytest.mark.parametrize("name, cell, method", [("inv_1_source.sp", INV, "source"), ("nand2_1_card.sp", NAND, "card")])
def test_netlists_as_written_match_the_kit(name, cell, method):
    assert idvg_check.wiring(case(name), kit_subckt(cell), cell, method) == []


@pytest.mark.parametrize("name, cell, method, want", [
    ("inv_1_source_gate_Y.sp", INV, "source", ["X0: gate net Y, the kit's A"]),
    ("nand2_1_card_X3_gate_B.sp", NAND, "card", ["X3: gate net B, the kit's A"]),
], ids=["source", "card"])
def test_gate_on_another_net_fails(name, cell, method, want):
    assert idvg_check.wiring(case(name), kit_subckt(cell), cell, method) == want


INV_X0 = "X0 VGND X0_gi Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
INV_X1 = "X1 VPWR X1_gi Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
NAND_X1 = "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt__aged w=1e+06u l=150000u dvto=-0.02"
NAND_X2 = "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8__aged w=650000u l=150000u dvto=0.005"
NAND_X3 = "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8__aged w=650000u l=150000u dvto=0.005"
INV_X2 = ("VX2_age X2_age 0 DC 0.005\nEX2_dvth A X2_gi X2_age 0 +1\n"
          "X2 VGND X2_gi Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u")


@pytest.mark.parametrize("name, old, new, want", [
    # drain and source swapped
    ("inv_1_source.sp", INV_X0, "X0 Y X0_gi VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
     ["X0: drain net Y, the kit's VGND", "X0: source net VGND, the kit's Y"]),
    ("nand2_1_card.sp", NAND_X2, NAND_X2.replace("VGND B a_113_47#", "a_113_47# B VGND"),
     ["X2: drain net a_113_47#, the kit's VGND", "X2: source net VGND, the kit's a_113_47#"]),
    # bulk moved
    ("inv_1_source.sp", INV_X1, INV_X1.replace("Y VPB", "Y VPWR"), ["X1: bulk net VPWR, the kit's VPB"]),
    ("nand2_1_card.sp", NAND_X3, NAND_X3.replace("Y VNB", "Y VGND"), ["X3: bulk net VGND, the kit's VNB"]),
    # a device missing
    ("inv_1_source.sp", "VX1_age X1_age 0 DC 0.02\nEX1_dvth A X1_gi X1_age 0 -1\n" + INV_X1 + "\n", "",
     ["X1: in the kit but not in the netlist"]),
    ("nand2_1_card.sp", NAND_X1 + "\n", "", ["X1: in the kit but not in the netlist"]),
    # an extra device
    ("inv_1_source.sp", INV_X1, INV_X1 + "\n" + INV_X2, ["X2: in the netlist but not in the kit"]),
    ("nand2_1_card.sp", NAND_X3, NAND_X3 + "\n" + NAND_X3.replace("X3", "X4"),
     ["X4: in the netlist but not in the kit"]),
    # W, L, device type and other parameters
    ("inv_1_source.sp", INV_X1, INV_X1.replace("w=1e+06u", "w=1.26e+06u"), ["X1: W 1.26 um, the kit's 1 um"]),
    ("nand2_1_card.sp", NAND_X2, NAND_X2.replace("w=650000u", "w=420000u"), ["X2: W 0.42 um, the kit's 0.65 um"]),
    ("nand2_1_card.sp", NAND_X2, NAND_X2.replace("l=150000u", "l=180000u"), ["X2: L 0.18 um, the kit's 0.15 um"]),
    ("inv_1_source.sp", INV_X1, INV_X1.replace("pfet_01v8_hvt", "pfet_01v8"),
     ["X1: model sky130_fd_pr__pfet_01v8, the kit's sky130_fd_pr__pfet_01v8_hvt"]),
    ("nand2_1_card.sp", NAND_X1, NAND_X1.replace("pfet_01v8_hvt", "pfet_01v8"),
     ["X1: model sky130_fd_pr__pfet_01v8, the kit's sky130_fd_pr__pfet_01v8_hvt"]),
    ("nand2_1_card.sp", NAND_X3, NAND_X3 + " mult=2", ["X3: parameter mult 2, the kit's absent"]),
    # ports in another order
    ("inv_1_source.sp", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
     ".subckt sky130_fd_sc_hd__inv_1 Y VGND VNB VPB VPWR A",
     ["ports Y VGND VNB VPB VPWR A, the kit's A VGND VNB VPB VPWR Y"]),
], ids=[
    "source-drain-source-swapped", "card-drain-source-swapped", "source-bulk-moved", "card-bulk-moved",
    "source-device-missing", "card-device-missing", "source-extra-device", "card-extra-device",
    "source-wrong-W", "card-wrong-W", "card-wrong-L", "source-wrong-model",
    "card-wrong-model", "card-extra-parameter", "source-ports-reordered",
])
def test_miswired_device_fails(name, old, new, want):
    cell, method = (INV, "source") if name.startswith("inv_1") else (NAND, "card")
    text = case(name)
    assert text.count(old) == 1
    assert idvg_check.wiring(text.replace(old, new), kit_subckt(cell), cell, method) == want


def test_wiring_against_another_cell_is_an_error():
    with pytest.raises(ValueError, match="not the .subckt of sky130_fd_sc_hd__inv_1"):
        idvg_check.wiring(case("inv_1_source.sp"), kit_subckt(NAND), INV, "source")


# --------------------------------------------------------------------------------------------------
# The check's inputs
# --------------------------------------------------------------------------------------------------

def write_case(build, corner, method, dvth, cells=(INV,), request=None, extra_dev=False, drop_dev=None):
    doc = {"corner": corner, "model": "logtime", "method": method, "temp_C": 125.0, "vdd_V": 1.8, "cells": {}}
    for cell in cells:
        sub, _ = kit.read_subckt(cell)
        devs = profile.devices(sub)
        vals = {d.name: dvth for d in devs}
        mod = source if method == "source" else card
        net = build / "netlists" / corner / f"{cell}.sp"
        net.parent.mkdir(parents=True, exist_ok=True)
        net.write_text(mod.aged_netlist(sub, devs, vals))
        rows = {d.name: {"polarity": d.polarity, "model": d.model, "w_um": d.w_um, "l_um": d.l_um,
                         "dvth_V": dvth if request is None else request, "dvto_V": dvth} for d in devs}
        if extra_dev:
            rows["X9"] = dict(rows["X0"])
        if drop_dev:
            del rows[drop_dev]
        doc["cells"][cell] = rows
    rq = build / "ageing" / corner / "shifts.json"
    rq.parent.mkdir(parents=True, exist_ok=True)
    rq.write_text(json.dumps(doc))
    return net, rq


def failed_before_ngspice(rep, what):
    assert not rep.ok
    assert any(what in e for e in rep.errors), rep.text(True)


def test_missing_netlist_fails(tmp_path):
    net, _ = write_case(tmp_path, SRC, "source", 0.03)
    net.unlink()
    failed_before_ngspice(idvg_check.check([SRC], [INV], tmp_path), "aged netlist missing")


def test_missing_requests_file_fails(tmp_path):
    _, rq = write_case(tmp_path, SRC, "source", 0.03)
    rq.unlink()
    failed_before_ngspice(idvg_check.check([SRC], [INV], tmp_path), "requests file missing")


def test_garbled_requests_file_fails(tmp_path):
    _, rq = write_case(tmp_path, SRC, "source", 0.03)
    rq.write_text(rq.read_text()[:-5])
    failed_before_ngspice(idvg_check.check([SRC], [INV], tmp_path), "cannot read")


@pytest.mark.parametrize("kw, what", [({"extra_dev": True}, "['X9'] requested but not in the netlist"),
                                      ({"drop_dev": "X1"}, "['X1'] in the netlist but not requested")])
def test_device_mismatch_fails(tmp_path, kw, what):
    write_case(tmp_path, SRC, "source", 0.03, **kw)
    failed_before_ngspice(idvg_check.check([SRC], [INV], tmp_path), what)


def test_requests_of_another_method_fail(tmp_path):
    _, rq = write_case(tmp_path, SRC, "source", 0.03)
    doc = json.loads(rq.read_text())
    doc["method"] = "card"
    rq.write_text(json.dumps(doc))
    failed_before_ngspice(idvg_check.check([SRC], [INV], tmp_path), "method 'card'")


def test_unparsed_netlist_line_fails(tmp_path):
    net, _ = write_case(tmp_path, CARD, "card", 0.03)
    net.write_text(net.read_text().replace("\n.ends\n", "\nR0 A Y 1k\n.ends\n"))
    failed_before_ngspice(idvg_check.check([CARD], [INV], tmp_path), "line not understood")


@pytest.mark.parametrize("corner, method, cell, old, new, want", [
    (SRC, "source", INV, "EX0_dvth A X0_gi", "EX0_dvth Y X0_gi", "X0: gate net Y, the kit's A"),
    (CARD, "card", NAND, "X3 a_113_47# A Y", "X3 a_113_47# B Y", "X3: gate net B, the kit's A"),
], ids=["source", "card"])
def test_miswired_netlist_fails_the_check_before_any_bench(tmp_path, monkeypatch, corner, method, cell, old, new,
                                                          want):
    def no_ngspice(*args, **kwargs):
        raise AssertionError("a bench ran for a miswired netlist")

    monkeypatch.setattr(idvg_check, "run_jobs", no_ngspice)
    net, _ = write_case(tmp_path, corner, method, 0.03, cells=(cell,))
    text = net.read_text()
    assert text.count(old) == 1
    net.write_text(text.replace(old, new))
    rep = idvg_check.check([corner], [cell], tmp_path)
    assert not rep.ok
    assert rep.errors == [f"{corner}: {cell}: wiring: {want}"], rep.text(True)


def test_no_aged_corner_fails(tmp_path):
    rep = idvg_check.check(["tt_125C_1v80"], [INV], tmp_path)
    assert not rep.ok and "no aged corner given" in rep.text()
    rep = idvg_check.check(["tt_125C_1v80_nokit"], [INV], tmp_path)
    assert not rep.ok


def test_check_passes_a_matching_request_and_fails_one_2_mV_off(tmp_path):
    """ngspice: inv_1 and nand2_1 with 30 mV injected by the controlled source; requests of 30 mV pass, of 32 mV
    fail on every device."""
    write_case(tmp_path, SRC, "source", 0.03, cells=(INV, NAND))
    rep = idvg_check.check([SRC], [INV, NAND], tmp_path, workers=2)
    assert rep.ok, rep.text(True)
    assert len(rep.items) == 6
    write_case(tmp_path, SRC, "source", 0.03, cells=(INV, NAND), request=0.032)
    rep = idvg_check.check([SRC], [INV, NAND], tmp_path, workers=2)
    assert not rep.ok and not rep.errors
    assert sum(1 for _, ok, _ in rep.items if not ok) == 6
    assert "error -2.0000 mV" in rep.notes[-1]
