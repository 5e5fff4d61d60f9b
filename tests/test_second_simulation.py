"""Each kind of reported figure, checked at one point against a hand calculation or a second simulation.

1. Delay and transition: one grid point of the sky130_fd_sc_hd__xnor2_1 A->Y negative_unate output-fall table
   (side input B = 0) at tt_025C_1v80, filled by the table deck's .control loop, against a single-point deck
   (one .tran, .meas at top level) written here by hand from the grid values and the library thresholds. The
   output-rise table at the same point must differ, so that a swapped edge cannot pass.
2. Output-current vector: its charge at the same point against C x VDD written out by hand, with the sign of
   the output edge.
3. Pin capacitance of sky130_fd_sc_hd__inv_1 pin A (one stage; the whole characterisation at the corner) and of
   sky130_fd_sc_hd__clkbuf_8 pin A (two stages; the capacitance grid point of its arc table), both input edges:
   the charge into the pin over its whole edge in the arc tables, against a second simulation in which pin A is
   driven through a resistor from a 1 ps step and the charge is the resistor's current integrated until the
   circuit has settled. The bound, 2 %, catches a window that ends with the input ramp: it cuts 5 % (rise) and
   13 % (fall) of clkbuf_8's charge. The same deck drives a linear capacitor of the written value through the
   same resistor; the pin's 50 % and 80 % crossing times with the cell and with that capacitor are printed (the
   method's "Pin capacitance" section quotes them), not judged.

The tolerances are tight enough to catch a factor of 2 or a swapped edge; they are not to be widened.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from overtime import characterise as ch
from overtime import corners, kit, spice
from overtime.netlist import write_models, write_netlist

CORNER = "tt_025C_1v80"
XNOR = "sky130_fd_sc_hd__xnor2_1"
INV = "sky130_fd_sc_hd__inv_1"
ARC_KEY = "A_Y_negative_unate"

# The grid point, by hand: kit grid index_1[3] (ns) and index_2[4] (pF) of the xnor2_1 A->Y tables.
SLEW_INDEX, LOAD_INDEX = 3, 4
SLEW_NS = 0.122474
LOAD_PF = 0.0134283
# Full input ramp = 20-80 % slew / 0.6 (slew_derate_from_library 1.0) = 0.204123 ns, from tstart = 20 ps.
TRAMP_PS = 204.1233
TSTART_PS = 20.0

# Capacitance grid point (params/characterise.toml [capacitance]): index_1[3] = 0.122474 ns, index_2[0] = 0.0005 pF.
CAP_LOAD_PF = 0.0005
R_DRIVE_OHM = 40e3       # t_RC near 100 ps for a few fF, so the input's 20-80 % time is near the 0.122 ns slew

# Reference runs: tighter reltol and a smaller largest step than the table decks.
REF_OPTIONS = "reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17"

SINGLE_POINT_DECK = """\
* One grid point of sky130_fd_sc_hd__xnor2_1, arc A->Y negative_unate, input A rise, output Y fall, B = 0 V.
* input_net_transition 0.122474 ns (20-80 %), total_output_net_capacitance 0.0134283 pF, tt, 25 C, VDD 1.8 V.
* Plain deck: one .tran, measures at top level. Full input ramp 0.122474 ns / 0.6 = 204.1233 ps from 20 ps.
* The load hangs on Y through Vout (0 V), as in the table deck. Run: ngspice -b single_point.sp
.title xnor2_1 A rise Y fall, one point
.include {models}
.include {netlist}
.option {options}
.temp 25

VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
VB B 0 0
Vin A 0 PWL(0 0 {tstart_ps}p 0 {tend_ps}p 1.8)
XDUT A B VGND VNB VPB VPWR Y sky130_fd_sc_hd__xnor2_1
Vout Y Y_load 0
Cload Y_load 0 {cload_ff}f

.tran 0.1p 2n 0 0.2p
.meas tran tin trig at=0 targ v(A) val=0.9 rise=1
.meas tran delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
.meas tran trans trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
.end
"""

RC_DECK = """\
* Input charge of {cell} pin A over a whole {edge} edge, driven through a resistor; tt, 25 C, VDD 1.8 V.
* Pin A is driven through Rdrv = {r_kohm:g} kohm from a 1 ps step; the output is loaded with {cload_ff:g} fF.
* q = integral of the current through Vsense (into Rdrv) until the circuit has settled; C = |q| / VDD.
* Beside it, a linear capacitor of {clin_ff:.6g} fF (the written {edge}_capacitance) through the same resistor.
* Run: ngspice -b rc_{edge}.sp
.title {cell} pin A charge through a resistor, input {edge}
.include {models}
.include {netlist}
.option {options}
.temp 25

VPWR VPWR 0 1.8
VPB VPB 0 1.8
VGND VGND 0 0
VNB VNB 0 0
Vstep S 0 PWL(0 {v0} 20p {v0} 21p {v1})
Vsense S S1 0
Rdrv S1 A {r_kohm:g}k
XDUT A VGND VNB VPB VPWR Z {cell}
Cload Z 0 {cload_ff:g}f
Vsense2 S S2 0
Rdrv2 S2 L {r_kohm:g}k
Clin L 0 {clin_ff:.6g}f

.tran 0.05p 3n 0 0.1p
.meas tran q integ i(vsense) from=0 to=3n
.meas tran qlate integ i(vsense) from=2.7n to=3n
.meas tran t50 trig v(S) val=0.9 {edge}=1 targ v(A) val=0.9 {edge}=1
.meas tran t50lin trig v(S) val=0.9 {edge}=1 targ v(L) val=0.9 {edge}=1
.meas tran t80 trig v(S) val=0.9 {edge}=1 targ v(A) val={v80} {edge}=1
.meas tran t80lin trig v(S) val=0.9 {edge}=1 targ v(L) val={v80} {edge}=1
.end
"""

_MEAS_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)", re.M)
_FAILURE = re.compile(r"^\s*Error\b.*|.*\bfailed!?\s*$|.*timestep too small.*|.*singular matrix.*"
                      r"|.*out of interval.*", re.M | re.I)


def run_deck(text: str, run_dir: Path, name: str) -> dict[str, float]:
    """Run one deck with ngspice -b in its own folder and return its .meas values."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    (run_dir / name).write_text(text)
    p = subprocess.run(["ngspice", "-b", name], cwd=run_dir, capture_output=True, text=True, timeout=600,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    out = p.stdout + "\n" + p.stderr
    (run_dir / (name + ".out")).write_text(out)
    assert p.returncode == 0, f"ngspice exit {p.returncode} on {run_dir / name}:\n{out[-3000:]}"
    bad = _FAILURE.search(out)
    assert bad is None, f"ngspice reported {bad.group(0).strip()!r} on {run_dir / name}"
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS_LINE.finditer(p.stdout)}


def subckt_ports(netlist: Path) -> list[str]:
    first = netlist.read_text().splitlines()[0].split()
    assert first[0].lower() == ".subckt"
    return first[2:]


# --------------------------------------------------------------------------------------------------
# xnor2_1: the table decks (both output edges) and the single-point deck
# --------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def xnor(tmp_path_factory):
    build = tmp_path_factory.mktemp("xnor2_1")
    hdr, cells = kit.load_cells([XNOR])
    cell = cells[XNOR]
    params = corners.load_params()
    models = write_models(build, cells)
    netlist = write_netlist(build, CORNER, cell)
    arc = next(a for a in cell.arcs if a.key == ARC_KEY)
    assert {"B": 0} in kit.side_states(cell, arc)

    # the hand deck's premises: grid values, thresholds, derate and port order
    for grid in (arc.fall, arc.rise):
        assert grid.index_1[SLEW_INDEX] == pytest.approx(SLEW_NS, rel=1e-6)
        assert grid.index_2[LOAD_INDEX] == pytest.approx(LOAD_PF, rel=1e-6)
    assert hdr.time_s == 1e-9 and hdr.cap_f == 1e-12
    assert hdr.slew_derate == 1.0
    for e in ("rise", "fall"):
        assert hdr.thresholds[f"input_threshold_pct_{e}"] == 50.0
        assert hdr.thresholds[f"output_threshold_pct_{e}"] == 50.0
        assert hdr.thresholds[f"slew_lower_threshold_pct_{e}"] == 20.0
        assert hdr.thresholds[f"slew_upper_threshold_pct_{e}"] == 80.0
    assert subckt_ports(netlist) == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert corners.corner(params, CORNER)["vdd_V"] == 1.8 and corners.corner(params, CORNER)["temp_C"] == 25.0
    assert params["sim"]["tstart_ps"] == TSTART_PS

    # the point after the table's first one, so that it is set by `alter` as in a whole table
    tables = {}
    for edge in ("fall", "rise"):
        task = ch.TableTask(CORNER, XNOR, arc, edge, {"B": 0})
        job = ch.table_job(task, hdr, cell, params, models, netlist, [(0, 0), (SLEW_INDEX, LOAD_INDEX)])
        tables[edge] = spice.run_job(job, build / "run" / edge, cache_dir=None)
    points = {e: tables[e]["points"][1] for e in tables}
    assert all(list(p["at"]) == [SLEW_INDEX, LOAD_INDEX] for p in points.values())
    for e, p in points.items():
        assert p["slew_s"] == pytest.approx(SLEW_NS * 1e-9, rel=1e-6, abs=0), e
        assert p["load_F"] == pytest.approx(LOAD_PF * 1e-12, rel=1e-6, abs=0), e

    deck = SINGLE_POINT_DECK.format(models=models, netlist=netlist, options=REF_OPTIONS, tstart_ps=f"{TSTART_PS:g}",
                                    tend_ps=f"{TSTART_PS + TRAMP_PS:.4f}", cload_ff=f"{LOAD_PF * 1e3:g}")
    single = run_deck(deck, build / "single_point", "single_point.sp")
    for k in ("tin", "delay", "trans"):
        assert k in single, f"measure {k} missing from the single-point run"
    return {"points": points, "single": single}


def test_delay_and_transition_match_single_point_deck(xnor):
    p, s = xnor["points"]["fall"], xnor["single"]
    print(f"\ndelay: loop {p['delay_s'] * 1e12:.4f} ps, single deck {s['delay'] * 1e12:.4f} ps")
    print(f"transition: loop {p['trans_s'] * 1e12:.4f} ps, single deck {s['trans'] * 1e12:.4f} ps")
    print(f"input 50 % crossing: loop {p['t_in_threshold_s'] * 1e12:.4f} ps, single deck {s['tin'] * 1e12:.4f} ps")
    # the loop's input ramp is the hand ramp (start and length), seen at its delay threshold
    assert abs(p["t_in_threshold_s"] - s["tin"]) <= 0.2e-12, \
        f"input 50 % crossing: loop {p['t_in_threshold_s'] * 1e12:.4f} ps vs single {s['tin'] * 1e12:.4f} ps"
    assert abs(p["delay_s"] - s["delay"]) <= 0.2e-12, \
        f"delay: loop {p['delay_s'] * 1e12:.4f} ps vs single {s['delay'] * 1e12:.4f} ps"
    assert abs(p["trans_s"] - s["trans"]) <= 0.2e-12, \
        f"transition: loop {p['trans_s'] * 1e12:.4f} ps vs single {s['trans'] * 1e12:.4f} ps"


def test_other_output_edge_differs_at_the_point(xnor):
    """The output-rise table at the same point is far from the hand deck's output fall, so that the match above
    could not have come from a swapped edge."""
    r, s = xnor["points"]["rise"], xnor["single"]
    print(f"\noutput rise (loop) vs output fall (single deck): delay {r['delay_s'] * 1e12:.4f} vs "
          f"{s['delay'] * 1e12:.4f} ps, transition {r['trans_s'] * 1e12:.4f} vs {s['trans'] * 1e12:.4f} ps")
    assert abs(r["delay_s"] - s["delay"]) > 0.05 * s["delay"], \
        f"delay: rise table {r['delay_s'] * 1e12:.4f} ps vs fall single {s['delay'] * 1e12:.4f} ps"
    assert abs(r["trans_s"] - s["trans"]) > 0.05 * s["trans"], \
        f"transition: rise table {r['trans_s'] * 1e12:.4f} ps vs fall single {s['trans'] * 1e12:.4f} ps"


@pytest.mark.parametrize("edge,sign", [("fall", -1.0), ("rise", 1.0)])
def test_current_vector_charge_is_c_times_vdd(xnor, edge, sign):
    p = xnor["points"][edge]
    q_vec = float(np.trapezoid(p["i_a"], p["i_t"]))
    q_hand = sign * 13.4283e-15 * 1.8          # C x VDD = 24.171 fC, negative for an output fall
    print(f"\noutput {edge}: vector charge {q_vec * 1e15:.4f} fC, by hand {q_hand * 1e15:.4f} fC, "
          f"{len(p['i_t'])} points")
    assert np.sign(q_vec) == sign, f"output {edge}: vector charge {q_vec * 1e15:.4f} fC has the wrong sign"
    assert abs(q_vec / q_hand - 1.0) <= 0.02, \
        f"output {edge}: vector charge {q_vec * 1e15:.4f} fC vs C x VDD {q_hand * 1e15:.4f} fC"


# --------------------------------------------------------------------------------------------------
# inv_1 and clkbuf_8: pin capacitance, charge over the whole edge vs the charge through a resistor
# --------------------------------------------------------------------------------------------------

CLKBUF = "sky130_fd_sc_hd__clkbuf_8"
CAP_BOUND = 0.02


@pytest.fixture(scope="module")
def pins(tmp_path_factory):
    """The written capacitances: inv_1 from the whole characterisation at the corner, clkbuf_8 from the
    capacitance grid point of its arc table (both output edges; positive unate, so the input edge is the same)."""
    build = tmp_path_factory.mktemp("pins")
    params = corners.load_params()
    cap = params["capacitance"]
    assert (cap["slew_ns"], cap["load_pF"]) == (0.122474, CAP_LOAD_PF)
    hdr, cells = kit.load_cells([INV, CLKBUF])
    out = ch.characterise(CORNER, [INV], build, {INV: write_netlist(build, CORNER, cells[INV])}, workers=2)
    for c in cells.values():
        for arc in c.arcs:
            for grid in (arc.rise, arc.fall):
                assert grid.index_1[3] == pytest.approx(0.122474, rel=1e-6)
                assert grid.index_2[0] == pytest.approx(CAP_LOAD_PF, rel=1e-6)
    models = write_models(build, cells)
    found = {INV: {e: float(out["results"][INV]["pins"]["A"][f"{e}_capacitance_F"]) for e in ("rise", "fall")}}
    cb = cells[CLKBUF]
    (arc,) = cb.arcs
    assert arc.sense == "positive_unate"
    net = write_netlist(build, CORNER, cb)
    found[CLKBUF] = {}
    tasks = [ch.TableTask(CORNER, CLKBUF, arc, e, {}) for e in ("rise", "fall")]
    runs = ch.run_tables(tasks, hdr, {CLKBUF: cb}, params, models, {CLKBUF: net}, build, workers=2, only=[(3, 0)])
    for t, r in zip(tasks, runs):
        e = t.out_edge
        assert t.in_edge == e
        (p,) = r["points"]
        assert list(p["at"]) == [3, 0]
        assert abs(p["q_in_tail_C"]) <= cap["settled_tolerance"] * abs(p["q_in_C"])
        found[CLKBUF][e] = abs(p["q_in_C"]) / 1.8
    nets = {c: write_netlist(build, CORNER, cells[c]) for c in (INV, CLKBUF)}
    for c in (INV, CLKBUF):
        assert subckt_ports(nets[c])[:5] == ["A", "VGND", "VNB", "VPB", "VPWR"] and len(subckt_ports(nets[c])) == 6
    return {"build": build, "caps": found, "models": models, "netlists": nets}


@pytest.mark.parametrize("cell", [INV, CLKBUF])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_matches_charge_through_a_resistor(pins, cell, edge):
    vdd = 1.8
    v0, v1 = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    c_char = pins["caps"][cell][edge]
    deck = RC_DECK.format(cell=cell, edge=edge, models=pins["models"], netlist=pins["netlists"][cell],
                          options=REF_OPTIONS, v0=f"{v0:g}", v1=f"{v1:g}", v80=f"{0.8 * v1 + 0.2 * v0:g}",
                          r_kohm=R_DRIVE_OHM / 1e3, cload_ff=CAP_LOAD_PF * 1e3, clin_ff=c_char * 1e15)
    short = cell.removeprefix("sky130_fd_sc_hd__")
    m = run_deck(deck, pins["build"] / f"rc_{short}_{edge}", f"rc_{edge}.sp")
    for k in ("q", "qlate", "t50", "t50lin", "t80", "t80lin"):
        assert k in m, f"measure {k} missing from the resistor run: {m}"
    # the resistor's current flows into the pin on a rise and out of it on a fall
    assert np.sign(m["q"]) == (1 if edge == "rise" else -1), f"charge {m['q']:.4g} C has the wrong sign"
    assert abs(m["qlate"]) <= 1e-3 * abs(m["q"]), f"not settled: {m['qlate']:.4g} C in the last 0.3 ns"
    c_r = abs(m["q"]) / vdd
    msg = (f"{short} A {edge}_capacitance: written {c_char * 1e15:.4f} fF, charge through {R_DRIVE_OHM / 1e3:g} "
           f"kohm {c_r * 1e15:.4f} fF ({c_char / c_r - 1:+.2%}); pin 50 % at {m['t50'] * 1e12:.2f} ps, with the "
           f"written capacitor {m['t50lin'] * 1e12:.2f} ps; 80 % at {m['t80'] * 1e12:.2f} ps vs "
           f"{m['t80lin'] * 1e12:.2f} ps")
    print("\n" + msg)
    assert abs(c_char / c_r - 1) <= CAP_BOUND, msg
