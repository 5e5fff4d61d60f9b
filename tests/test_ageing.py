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


def test_unknown_stress_model_or_method_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="stress model"):
        ageing.shifts({"name": "x", "temp_C": 125.0, "model": "nokit"}, _prof(), {"lifetime_years": 10.0})
    with pytest.raises(ValueError, match="not an aged corner"):
        ageing.prepare({"name": "tt_125C_1v80", "kind": "fresh"}, [INV], tmp_path)
    with pytest.raises(ValueError, match="injection method"):
        ageing.prepare({"name": "x", "kind": "aged", "model": "logtime", "method": "nokit"}, [INV], tmp_path)


def _requests(build, corner, method, dvth, dvto=None):
    row = {"polarity": "nmos", "model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15, "alpha": 0.2,
           "E_F_eff_eV": 0.36, "phi": 0.39, "dvth_V": dvth}
    if dvto is not None:
        row["dvto_V"] = dvto
    doc = {"corner": corner, "model": "logtime", "method": method, "temp_C": 125.0, "vdd_V": 1.8,
           "profile_corner": "tt_125C_1v80", "lifetime_years": 10.0, "cells": {INV: {"X0": row}}}
    p = ageing.requests_path(build, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(doc))


def test_device_table_refuses_corners_that_request_different_shifts(tmp_path):
    _requests(tmp_path, "s", "source", 3.0e-3)
    _requests(tmp_path, "c", "card", 3.0e-3, 3.1e-3)
    text = report.device_table(tmp_path, "s", "c", [INV], "test")
    assert "| inv_1 | X0 | nmos | 0.65/0.15 | 0.2000 |" in text and "| 3.000 | 3.100 | +1.0333 |" in text
    _requests(tmp_path, "c", "card", 3.2e-3, 3.1e-3)
    with pytest.raises(ValueError, match="different shifts"):
        report.device_table(tmp_path, "s", "c", [INV], "test")
    with pytest.raises(FileNotFoundError):
        report.device_table(tmp_path, "s", "absent", [INV], "test")
