"""Step 3, injection: both methods' netlists, the model card's aged copy, the secant
search for dvto, and, on short ngspice runs, the shift each method really gives (signs by an Id-Vg comparison)."""
import json
import math
import re

import numpy as np
import pytest

from overtime import idvg, kit, profile
from overtime.checks import idvg as idvg_check
from overtime.inject import card, source

INV = "sky130_fd_sc_hd__inv_1"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
HOT = {"name": "tt_125C_1v80_10y_logtime_card", "temp_C": 125.0, "vdd_V": 1.8}


@pytest.fixture(scope="module")
def inv():
    sub, _ = kit.read_subckt(INV)
    return sub, profile.devices(sub)


# --------------------------------------------------------------------------------------------------
# kit.device_subckt
# --------------------------------------------------------------------------------------------------

def test_trimmed_models_carries_each_device_subckt_as_cut():
    text = kit.trimmed_models([NFET, PFET])
    for d in (NFET, PFET):
        block = kit.device_subckt(d)
        assert block.startswith(f".subckt  {d}  d g s b")
        assert f"* ---- {d} from continuous/models_fet.spice\n{block}\n" in text
    with pytest.raises(kit.KitError):
        kit.device_subckt("sky130_fd_pr__nofet")


# --------------------------------------------------------------------------------------------------
# Controlled-source method
# --------------------------------------------------------------------------------------------------

def test_source_netlist_lines(inv):
    sub, devs = inv
    text = source.aged_netlist(sub, devs, {"X0": 0.03, "X1": 0.021})
    lines = text.splitlines()
    body = [ln for ln in lines if not ln.startswith("*")]
    assert body == [
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",      # the kit's name and ports
        "VX0_age X0_age 0 DC 0.03",
        "EX0_dvth A X0_gi X0_age 0 +1",                               # nMOS: device gate = A - dVth
        f"X0 VGND X0_gi Y VNB {NFET} w=650000u l=150000u",
        "VX1_age X1_age 0 DC 0.021",
        "EX1_dvth A X1_gi X1_age 0 -1",                               # pMOS: device gate = A + dVth
        f"X1 VPWR X1_gi Y VPB {PFET} w=1e+06u l=150000u",
        ".ends"]
    assert lines[0].startswith("* Aged netlist, controlled-source method")
    assert sub.splitlines()[0] in lines


@pytest.mark.parametrize("dvth, what", [
    ({"X0": 0.03}, "no dVth for device"),
    ({"X0": 0.03, "X1": 0.03, "X7": 0.03}, "that the subckt does not hold"),
    ({"X0": float("nan"), "X1": 0.03}, "not a finite number"),
    ({"X0": 0.03, "X1": float("inf")}, "not a finite number"),
])
def test_source_refuses_bad_shifts(inv, dvth, what):
    sub, devs = inv
    with pytest.raises(ValueError, match=what):
        source.aged_netlist(sub, devs, dvth)
    with pytest.raises(ValueError, match=what.replace("dVth", "dvto")):
        card.aged_netlist(sub, devs, dvth)


def test_source_shift_signs_by_idvg(inv, tmp_path):
    """+30 mV on inv_1's two devices at 125 C: the nMOS Vth and the pMOS |Vth| each rise by 30 mV (1 mV bound),
    against the kit's own device in the same ngspice run."""
    sub, devs = inv
    text = source.aged_netlist(sub, devs, {"X0": 0.03, "X1": 0.03})
    units = [idvg.Unit(n, i.device.polarity, i.model, i.device.w_um, i.device.l_um, tuple(i.unit_lines), i.params)
             for n, i in idvg_check.parse_netlist(text, INV, "source").items()]
    models = idvg.models_include(tmp_path, [NFET, PFET])
    (got,) = idvg.run_benches([idvg.bench("inv_1 source +30 mV", HOT, units, models)], tmp_path, workers=1)
    assert {u.polarity for u in units} == {"nmos", "pmos"}
    for n in ("X0", "X1"):
        g = got[n]
        assert g["vth_lin_V"] > g["fresh_lin_V"]                # degradation: |Vth| up, both polarities
        assert abs(g["lin_V"] - 0.03) <= idvg_check.BOUND_V
        assert abs(g["sat_V"] - 0.03) <= idvg_check.BOUND_V            # the series source moves the whole curve


# --------------------------------------------------------------------------------------------------
# Model-card method
# --------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("model", [NFET, PFET])
def test_aged_model_on_the_kit_text(model):
    kit_text = kit.device_subckt(model).rstrip("\n").split("\n")
    aged = card.aged_model(model).rstrip("\n").split("\n")
    assert len(aged) == len(kit_text)
    assert aged[0] == kit_text[0].replace(model, model + "__aged", 1) + " dvto=0"
    assert re.fullmatch(r"\.subckt\s+%s__aged\s+d g s b\s+mult=1 dvto=0" % model, aged[0])
    assert aged[-1] == f".ends {model}__aged"
    diff = [k for k in range(1, len(aged) - 1) if aged[k] != kit_text[k]]
    assert len(diff) == 1
    k = diff[0]
    m = re.fullmatch(r"(\+ delvto = )\{(.*)\}", kit_text[k])
    assert m and aged[k] == m.group(1) + "{(" + m.group(2) + ")+dvto}"


def test_aged_model_refuses_a_copy_without_or_with_two_delvto():
    text = kit.device_subckt(NFET)
    no = "\n".join(ln for ln in text.split("\n") if "delvto" not in ln or ln.startswith("*"))
    with pytest.raises(ValueError, match="0 delvto lines"):
        card.aged_text(NFET, no)
    line = next(ln for ln in text.split("\n") if ln.startswith("+ delvto"))
    two = text.replace(line, line + "\n" + line)
    with pytest.raises(ValueError, match="2 delvto lines"):
        card.aged_text(NFET, two)
    with pytest.raises(ValueError, match="does not start with"):
        card.aged_text(PFET, text)
    assert card.aged_text(NFET, text) == card.aged_model(NFET)


def test_card_netlist_structure(inv):
    sub, devs = inv
    text = card.aged_netlist(sub, devs, {"X0": 0.0296, "X1": -0.0341})
    starts = [m.start() for m in re.finditer(r"^\.subckt\s+(\S+)", text, re.M)]
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert names == [NFET + "__aged", PFET + "__aged", INV]           # aged copies before the cell
    assert re.findall(r"^\.ends\s*(\S*)", text, re.M) == [NFET + "__aged", PFET + "__aged", ""]
    cell = text[starts[2]:].splitlines()
    assert cell == [sub.splitlines()[0],
                    f"X0 VGND A Y VNB {NFET}__aged w=650000u l=150000u dvto=0.0296",
                    f"X1 VPWR A Y VPB {PFET}__aged w=1e+06u l=150000u dvto=-0.0341",
                    ".ends"]
    assert text.count(card.aged_model(NFET).rstrip("\n")) == 1
    assert text.count(card.aged_model(PFET).rstrip("\n")) == 1
    assert f"\n.subckt  {NFET}  " not in text                         # the kit's own copy stays in the models


# --------------------------------------------------------------------------------------------------
# Secant search (pure)
# --------------------------------------------------------------------------------------------------

def synthetic(sign):
    """shift = 1.0154 x (sign x dvto) + 2e-5 x dvto^2 / 1 V (a BSIM4-like slope a little above one)."""
    sign = np.asarray(sign, dtype=float)
    calls = []

    def evaluate(x):
        calls.append(np.array(x))
        return 1.0154 * sign * x + 2e-5 * x ** 2
    return evaluate, calls


def test_secant_converges_on_a_synthetic_slope():
    req = np.array([0.03, 0.03, 0.0123, 0.0])
    sign = np.array([1, -1, -1, 1])
    ev, calls = synthetic(sign)
    x = card.secant(ev, req, sign)
    shift = 1.0154 * sign * x + 2e-5 * x ** 2
    assert np.all(np.abs(shift - req) <= 1e-4)
    assert len(calls) <= card.MAX_EVALS
    np.testing.assert_array_equal(calls[0], sign * req)                        # first at sign x request
    e0 = 1.0154 * sign * calls[0] + 2e-5 * calls[0] ** 2 - req
    open0 = np.abs(e0) > 1e-4
    assert not open0[3]                                                          # 0 requested: done at once
    np.testing.assert_allclose(calls[1][open0], (calls[0] - sign * e0)[open0], rtol=1e-8)   # unit-slope step
    assert np.all(np.isnan(calls[1][~open0]))                                    # converged: not simulated
    assert np.all(np.sign(x[:3]) == sign[:3])


def test_secant_flat_shift_does_not_converge():
    calls = []

    def flat(x):
        calls.append(x)
        return np.where(np.isfinite(x), 0.01, np.nan)
    with pytest.raises(card.NoConvergence, match="device 0") as e:
        card.secant(flat, [0.03], [1])
    assert e.value.indices == [0] and len(calls) == 2


def test_secant_oscillating_shift_does_not_converge_in_six():
    calls = []

    def jumpy(x):                      # +-2 mV around the request, flipping with every call: never within 0.1 mV
        calls.append(x)
        return 0.03 + (2e-3 if len(calls) % 2 else -2e-3) * np.sign(x + 1)
    with pytest.raises(card.NoConvergence, match="after 6 evaluations"):
        card.secant(jumpy, [0.03], [1])
    assert len(calls) == 6


def test_secant_names_only_the_device_that_did_not_converge():
    def mixed(x):
        return np.array([1.0154 * x[0] if np.isfinite(x[0]) else np.nan, 0.01 if np.isfinite(x[1]) else np.nan])
    with pytest.raises(card.NoConvergence) as e:
        card.secant(mixed, [0.03, 0.03], [1, 1])
    assert e.value.indices == [1] and "device 1" in str(e.value) and "device 0" not in str(e.value)


def test_find_dvto_names_the_cell_and_device_that_did_not_converge(inv, tmp_path, monkeypatch):
    sub, devs = inv

    def flat(benches, build, workers=None):
        return [{u.label: {"lin_V": 0.01, "sat_V": 0.01} for u in b.units} for b in benches]
    monkeypatch.setattr(idvg, "run_benches", flat)
    with pytest.raises(card.NoConvergence, match=f"{INV}/X0, {INV}/X1"):
        card.find_dvto(HOT, {INV: devs}, {INV: {"X0": 0.03, "X1": 0.03}}, tmp_path)


def test_find_dvto_starts_at_sign_times_request_and_converges_per_device(inv, tmp_path, monkeypatch):
    """With the benches replaced by a synthetic card (shift = 1.0154 x degrading dvto), the first bench holds
    nMOS dvto = +request and pMOS dvto = -request, and the result moves each device by its request."""
    sub, devs = inv
    seen = []

    def linear(benches, build, workers=None):
        out = []
        for b in benches:
            got = {}
            for u in b.units:
                dvto = float(re.search(r"dvto=(\S+)", u.lines[0]).group(1))
                seen.append((len(seen), u.label, dvto))
                got[u.label] = {"lin_V": 1.0154 * (dvto if u.polarity == "nmos" else -dvto), "sat_V": 0.0}
            out.append(got)
        return out
    monkeypatch.setattr(idvg, "run_benches", linear)
    dvto = card.find_dvto(HOT, {INV: devs}, {INV: {"X0": 0.03, "X1": 0.02}}, tmp_path)[INV]
    assert seen[:2] == [(0, f"{INV}/X0", 0.03), (1, f"{INV}/X1", -0.02)]
    assert abs(1.0154 * dvto["X0"] - 0.03) <= 1e-4 and abs(-1.0154 * dvto["X1"] - 0.02) <= 1e-4


def test_card_method_on_inv_1_converges_and_passes_the_check(inv, tmp_path):
    """find_dvto on inv_1's two devices at 125 C for 30 mV (ngspice, a few short sweeps); the netlist written
    with the result passes the idvg check."""
    sub, devs = inv
    req = {"X0": 0.03, "X1": 0.03}
    dvto = card.find_dvto(HOT, {INV: devs}, {INV: req}, tmp_path, workers=1)[INV]
    assert dvto["X0"] > 0 > dvto["X1"]                            # nMOS dvto up, pMOS dvto down: both degrade
    assert dvto["X0"] != pytest.approx(0.03, abs=1e-4)             # the card does not move Vth one for one
    corner = "tt_125C_1v80_10y_logtime_card"
    net = tmp_path / "netlists" / corner / f"{INV}.sp"
    net.parent.mkdir(parents=True)
    net.write_text(card.aged_netlist(sub, devs, dvto))
    rq = tmp_path / "ageing" / corner / "shifts.json"
    rq.parent.mkdir(parents=True)
    rq.write_text(json.dumps({"corner": corner, "model": "logtime", "method": "card", "temp_C": 125.0,
                              "vdd_V": 1.8, "cells": {INV: {d.name: {
                                  "polarity": d.polarity, "model": d.model, "w_um": d.w_um, "l_um": d.l_um,
                                  "dvth_V": req[d.name], "dvto_V": dvto[d.name]} for d in devs}}}))
    rep = idvg_check.check([corner], [INV], tmp_path, workers=1)
    assert rep.ok, rep.text(True)
    assert len(rep.items) == 2
    # the check's sweep at |Vds| = 50 mV is the search's: its error is within the search's 0.1 mV
    errs = [float(re.search(r"error ([-+0-9.]+) mV", d).group(1)) for _, _, d in rep.items]
    assert all(math.isfinite(e) and abs(e) <= 0.1001 for e in errs), rep.text(True)
