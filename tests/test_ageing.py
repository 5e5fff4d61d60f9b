"""Step 2 as the flow calls it (overtime.ageing.shifts) and the per-device table's refusals."""
import json
import math

import pytest

from overtime import ageing, kit, profile, report
from overtime.stress import logtime

INV = "sky130_fd_sc_hd__inv_1"


def _prof():
    devs = profile.devices(kit.read_subckt(INV)[0])          # X0 nmos (gate A), X1 pmos (gate A)
    return {INV: {"devices": devs, "alpha": {"X0": 0.2, "X1": 0.8}}}


def test_shifts_use_each_devices_own_alpha_polarity_and_the_lifetime():
    corner = {"name": "tt_125C_1v80_10y_logtime_source", "temp_C": 125.0, "model": "logtime"}
    req = ageing.shifts(corner, _prof(), {"lifetime_years": 10.0})
    c = logtime.load()
    t = 10 * 365.25 * 86400
    # X1 is the pMOS at alpha 0.8: phi = 1.4 x (1 + ((0.26 - 0.95) / 0.6)^2) = 3.2515 at 125 C (= T_ref)
    assert req[INV]["X1"]["polarity"] == "pmos" and req[INV]["X1"]["alpha"] == 0.8
    assert abs(req[INV]["X1"]["phi"] / 3.2515 - 1) < 1e-9
    assert abs(req[INV]["X1"]["dvth_V"] / (1e-3 * 3.2515 * (1 + math.log10(t))) - 1) < 1e-9
    # X0 is the nMOS at alpha 0.2: phi = 0.35 x (1 + ((0.36 - 0.15) / 0.6)^2) = 0.392875
    assert abs(req[INV]["X0"]["dvth_V"] / logtime.dvth(t, 0.2, 398.15, c["nmos"]) - 1) < 1e-9
    assert abs(req[INV]["X0"]["phi"] / 0.392875 - 1) < 1e-9
    assert req[INV]["X0"]["w_um"] == pytest.approx(0.65, rel=1e-12)


def test_powerlaw_and_baseline_through_the_flow_function():
    import numpy as np
    pr = _prof()
    t = np.array([0.0, 0.25e-6, 0.25e-6, 1e-6])
    # X1 (pMOS) with its gate low (Vgs = -1.8 V, Vds = 0) for a quarter of the period; X0 (nMOS) always off
    pr[INV].update(t=t, vgs={"X1": np.array([-1.8, -1.8, 0.0, 0.0]), "X0": np.zeros(4)}, vds={"X1": np.zeros(4),
                   "X0": np.full(4, 1.8)})
    life = {"lifetime_years": 10.0}
    tl = 10 * 365.25 * 86400
    pl = ageing.shifts({"name": "p", "temp_C": 125.0, "vdd_V": 1.8, "model": "powerlaw"}, pr, life)[INV]
    # K (t/4)^n with K = 1e-3 V s^-0.2 at 125 C (T_ref), the profile's alpha kept for the table
    assert abs(pl["X1"]["dvth_V"] / (1e-3 * (tl / 4) ** 0.2) - 1) < 1e-12 and pl["X1"]["alpha"] == 0.8
    assert pl["X0"]["dvth_V"] == 0.0
    dc = ageing.shifts({"name": "d", "temp_C": 125.0, "vdd_V": 1.8, "model": "dcworst"}, pr, life)[INV]
    # every device at VDD, Vds = 0, alpha = 1: K t^n, nMOS with its own A (0.3e-3)
    assert abs(dc["X1"]["dvth_V"] / (1e-3 * tl ** 0.2) - 1) < 1e-12
    assert abs(dc["X0"]["dvth_V"] / (0.3e-3 * tl ** 0.2) - 1) < 1e-12
    assert dc["X0"]["alpha"] == 1.0 and dc["X1"]["alpha"] == 1.0
    # the baseline at 25 C is smaller than at 125 C (Arrhenius: exp(-(0.1 / k)(1/298.15 - 1/398.15)) = 0.37623)
    cold = ageing.shifts({"name": "d", "temp_C": 25.0, "vdd_V": 1.8, "model": "dcworst"}, pr, life)[INV]
    assert abs(cold["X1"]["dvth_V"] / dc["X1"]["dvth_V"] - 0.37623) < 1e-5


def test_unknown_stress_model_or_method_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="stress model"):
        ageing.shifts({"name": "x", "temp_C": 125.0, "model": "nokit"}, _prof(), {"lifetime_years": 10.0})
    with pytest.raises(ValueError, match="not an aged corner"):
        ageing.prepare({"name": "tt_125C_1v80", "kind": "fresh"}, [INV], tmp_path)
    with pytest.raises(ValueError, match="no mission profile of " + INV):
        ageing.prepare({"name": "x", "kind": "aged", "model": "logtime", "method": "source"}, [INV], tmp_path,
                       step1=({"lifetime_years": 10.0}, {"sky130_fd_sc_hd__nand2_1": {}}))
    with pytest.raises(ValueError, match="injection method"):
        ageing.prepare({"name": "x", "kind": "aged", "model": "logtime", "method": "nokit"}, [INV], tmp_path)


ROW = {"logtime": {"alpha": 0.2, "E_F_eff_eV": 0.36, "phi": 0.39},
       "powerlaw": {"alpha": 0.2, "a": 1.0, "K_eq_V": 1e-4, "dc_share": 0.25},
       "dcworst": {"alpha": 1.0, "K_V": 3e-4}}


def _requests(build, model, method, dvth, dvto=None):
    corner = f"tt_125C_1v80_10y_{model}_{method}"
    row = {"polarity": "nmos", "model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15, **ROW[model],
           "dvth_V": dvth}
    if dvto is not None:
        row["dvto_V"] = dvto
    doc = {"corner": corner, "model": model, "method": method, "temp_C": 125.0, "vdd_V": 1.8,
           "profile_corner": "tt_125C_1v80", "lifetime_years": 10.0, "cells": {INV: {"X0": row}}}
    p = ageing.requests_path(build, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc))


def _all(build, shifts=None):
    shifts = shifts or {"logtime": 3.0e-3, "powerlaw": 5.0e-3, "dcworst": 15.0e-3}
    for m, v in shifts.items():
        _requests(build, m, "source", v)
        _requests(build, m, "card", v, 1.1 * v)


def test_device_table_by_hand_and_its_largest_column(tmp_path):
    _all(tmp_path)
    text = report.device_table(tmp_path, [INV], "test")
    assert ("| inv_1 | X0 | nmos | 0.65/0.15 | 0.2000 | 0.3600 | 0.3900 | 3.000 | 0.2500 | 5.000 | 15.000 | dcworst | "
            "+1.1000 / +1.1000 / +1.1000 |") in text
    # the largest column reads the values, not the order of the models
    _all(tmp_path, {"logtime": 16.0e-3, "powerlaw": 5.0e-3, "dcworst": 15.0e-3})
    assert "| 16.000 | 0.2500 | 5.000 | 15.000 | logtime |" in report.device_table(tmp_path, [INV], "test")


def test_device_table_refuses_corners_that_request_different_shifts(tmp_path):
    _all(tmp_path)
    _requests(tmp_path, "powerlaw", "card", 5.2e-3, 5.1e-3)
    with pytest.raises(ValueError, match="different shifts"):
        report.device_table(tmp_path, [INV], "test")
    _all(tmp_path)
    ageing.requests_path(tmp_path, "tt_125C_1v80_10y_dcworst_card").unlink()
    with pytest.raises(FileNotFoundError):
        report.device_table(tmp_path, [INV], "test")


def _edit(build, corner, fn):
    p = ageing.requests_path(build, corner)
    doc = json.loads(p.read_text())
    fn(doc["cells"][INV])
    p.write_text(json.dumps(doc))


def test_device_table_refuses_a_shift_off_by_one_in_a_million(tmp_path):
    _all(tmp_path)
    # powerlaw: source requests 5e-3 V, card 5.000005e-3 V (relative 1e-6, beyond the 1e-12 of two equal requests)
    _edit(tmp_path, "tt_125C_1v80_10y_powerlaw_card", lambda rows: rows["X0"].update(dvth_V=5.000005e-3))
    with pytest.raises(ValueError, match="different shifts"):
        report.device_table(tmp_path, [INV], "test")


def test_device_table_refuses_a_device_only_one_corner_lists(tmp_path):
    _all(tmp_path)
    _edit(tmp_path, "tt_125C_1v80_10y_powerlaw_card", lambda rows: rows.update(X9=dict(rows["X0"])))
    with pytest.raises(ValueError, match="two powerlaw corners list different devices"):
        report.device_table(tmp_path, [INV], "test")


def test_device_table_refuses_a_model_that_lists_other_devices(tmp_path):
    _all(tmp_path)
    # both powerlaw corners list X9 (they agree with each other), the logtime corners do not
    for method in ("source", "card"):
        _edit(tmp_path, f"tt_125C_1v80_10y_powerlaw_{method}", lambda rows: rows.update(X9=dict(rows["X0"])))
    with pytest.raises(ValueError, match="logtime and powerlaw requests list different devices"):
        report.device_table(tmp_path, [INV], "test")


def test_device_table_with_a_zero_shift_and_a_tie(tmp_path):
    # a device the power law never stresses (dVth = 0): its ratio column gives the card's dvto for 0, not a
    # division by zero; logtime and powerlaw at 0 both, the baseline above them
    _all(tmp_path, {"logtime": 0.0, "powerlaw": 0.0, "dcworst": 15.0e-3})
    text = report.device_table(tmp_path, [INV], "test")
    assert "| 0.000 | 0.2500 | 0.000 | 15.000 | dcworst | +0.000 mV for 0 / +0.000 mV for 0 / +1.1000 |" in text
    _all(tmp_path, {"logtime": 15.0e-3, "powerlaw": 5.0e-3, "dcworst": 15.0e-3})
    assert "| logtime = dcworst |" in report.device_table(tmp_path, [INV], "test")


def test_device_table_shows_each_alpha_at_the_three_levels(tmp_path):
    _all(tmp_path)
    # the requests were made from alpha 0.2 (ROW) at the profile's 0.9 V
    alphas = {INV: {"X0": {0.7: 0.25, 0.9: 0.2, 1.1: 0.1875}}}
    text = report.device_table(tmp_path, [INV], "test", alphas, 0.9)
    assert "| alpha at 0.7 / 0.9 / 1.1 V |" in text
    assert "| inv_1 | X0 | nmos | 0.65/0.15 | 0.2000 | 0.2500 / 0.2000 / 0.1875 | 0.3600 |" in text
    assert "stress level, 0.9 V" in text


def test_device_table_refuses_alphas_that_do_not_match_the_requests(tmp_path):
    _all(tmp_path)
    # the profile's level gives another alpha than the one the shifts were made from
    with pytest.raises(ValueError, match="requests were made from"):
        report.device_table(tmp_path, [INV], "test", {INV: {"X0": {0.7: 0.25, 0.9: 0.21, 1.1: 0.19}}}, 0.9)
    # the same duty cycles read at another profile level
    with pytest.raises(ValueError, match="requests were made from"):
        report.device_table(tmp_path, [INV], "test", {INV: {"X0": {0.7: 0.25, 0.9: 0.2, 1.1: 0.19}}}, 0.7)
    with pytest.raises(ValueError, match="not at"):
        report.device_table(tmp_path, [INV], "test", {INV: {"X0": {0.7: 0.25, 0.9: 0.2}}}, 0.9)
    with pytest.raises(ValueError, match="profile's level"):
        report.device_table(tmp_path, [INV], "test", {INV: {"X0": {0.7: 0.25, 0.9: 0.2, 1.1: 0.19}}})
    with pytest.raises(KeyError):
        report.device_table(tmp_path, [INV], "test", {INV: {}}, 0.9)
