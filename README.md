# overtime-ccs

Ageing-aware CCS characterisation of sky130_fd_sc_hd cells with ngspice 45: Liberty files with NLDM tables
(`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) beside CCS driver models (`output_current_rise`,
`output_current_fall`), for fresh corners and for ten-year-aged corners built from a mission profile, a stress
model and one of two ways of injecting the threshold drift (three stress models: the log-time model, the DC power
law with linear damage accumulation and the all-DC worst-case baseline, each through a controlled source and through
the model card). Every number in a written library comes from this project's own ngspice runs; the
kit's Liberty is read only for its header values, index grids, arc list, pin directions, functions, areas and
each output pin's `max_capacitance` and `max_transition`.

The method, its budgets and its checks are described in the architecture (*overtime-ccs: architecture*) and its
review (*Design review of the architecture, first round*); the project's answers to both reviews are in
`doc/review.md` and `doc/design_review.rst`.

## Set-up: two commands

On a fresh machine with the chip tools (ngspice, OpenSTA's `sta`, Yosys, `signoff`, the sky130A kit in
`$PDK_ROOT`, default `/opt/pdk`):

    make          # the main job: age and characterise the sample set at every corner built so far -> build/lib/sample/
    make test     # the tests: unit tests, then the sample build and the project's own checks (.ci/run calls it)

Both create `.venv` (Python >= 3.11; numpy, scipy, pandas, matplotlib, liberty-parser 0.0.29 and pytest from
PyPI) on first use. `make SET=release` characterises all nine cells (not signed off yet: see `signoff/pending`;
the four release-only cells on the kit's grids, not refined yet).

## Sign-off

The project needs the machine's `signoff` command; it is the project's sign-off, and only a last line
`SIGNOFF PASS` is signed off. CI runs it whole on what it has just built:

    signoff run signoff/ageing.toml            # set = sample; -D set=release for all nine cells

`signoff/ageing.limits.toml` is the specification's locked part (kept equal to the shared lock with
`rsync -rl --exclude pending ../shared/lock/ .`); `signoff/ageing.toml` adds the built corners' `lib` globs, the
cell set and the netlists simulated. `signoff/pending` lists everything of the specification that is not built or
not met yet, a row each with its reason; CI prints it and fails when a row names a gate or leaves a cell out of
the kit-median corner `tt_025C_1v80`.

## Flow steps

| command | step | writes |
|---|---|---|
| `overtime age [--set S] [--corner C] [-j N]` | ageing steps 1-3 for aged corners: mission-profile transient and duty cycles, stress model, injection (for the model card, the Id-Vg secant search) | `build/netlists/CORNER/CELL.sp` (aged), `build/ageing/CORNER/shifts.json` (requested shift of every device, with alpha, E_F,eff, phi) |
| `overtime characterise [--set S] [--corner C] [-j N]` | kit reading, netlists (aged ones through `age`), one deck per table, Liberty | `build/models/tt.spice`, `build/netlists/CORNER/CELL.sp`, `build/lib/S/CORNER/CELL.lib`, `build/lib/S/CORNER/thinning.csv`, `build/lib/S/CORNER/points.csv`, `build/lib/S/merged/CORNER.lib` |
| `overtime check charge\|idvg\|map\|pending\|all` | the project's own checks | reports on stdout; `build/map/` |
| `overtime refine [--set S] [--corner C]` | grid refinement (not in CI) | `params/axes.toml` |
| `overtime report devices` / `overtime report methods --model M` | the per-device table of the three stress models; card minus source delays of one model | `reports/devices.md`; `reports/methods_M.md` (M = logtime, powerlaw, dcworst) |
| `overtime converge [--corner C]` | convergence study of the simulation settings (default: every fresh corner) | table on stdout (kept in `reports/convergence.md`) |
| `make samples` | copies xnor2_1 at tt_125C_1v80 and at tt_125C_1v80_10y_logtime_source into `samples/` | `samples/CORNER/sky130_fd_sc_hd__xnor2_1.lib` |
| `overtime bench` | overhead benchmark on one table (not a timed test) | figures on stdout |

Modules by step: `overtime/kit.py` (kit Liberty header, grids, arcs, functions; cell subckts; trimmed model
include), `overtime/spice.py` (deck rendering, ngspice runs, raw reader, cache, pool), `overtime/measure.py`
(delay, transition, output-current vector and its thinning, input-pin charge), `overtime/characterise.py` (step
rule, tables, side states, pin capacitance), `overtime/liberty.py` (writer and reader, `thinning.csv`), `overtime/interp.py` (bilinear interpolation),
`overtime/checks/` (charge, idvg, map, pending), `overtime/converge.py`, `overtime/bench.py`, `overtime/provenance.py`
(the commit a written file or figure names); the ageing flow: `overtime/profile.py` (step 1: stimulus, profile
transient, Vgs/Vds, duty cycle), `overtime/stress/logtime.py` and `overtime/stress/powerlaw.py` (step 2; the
baseline is the power law under DC stress), `overtime/inject/source.py` and
`overtime/inject/card.py` (step 3), `overtime/ageing.py` (the three steps for one aged corner),
`overtime/refine.py` (grid refinement), `overtime/report.py` (device table, method comparison). Deck templates
are in `decks/` (`arc.sp` with one `arc_point.sp` block per point, `profile.sp`, `idvg.sp`); settings with units in
their names in `params/characterise.toml` (corners, simulation), `params/profile.toml` (mission profile),
`params/logtime.toml` and `params/powerlaw.toml` (assumed model coefficients) and `params/axes.toml` (refined axes,
generated).

How a table is made: one ngspice process per (corner, cell, arc, output edge, side state) runs every
(input_net_transition, total_output_net_capacitance) point of the table's grid (the kit's, refined where
`params/axes.toml` says, see "Grids" below) in its `.control` block, changing the
input ramp and the load with `alter`. The input is a straight ramp whose 20-80 % time is the index slew (full ramp
= slew / 0.6 x slew_derate); the load hangs on the output through a zero-volt source, whose current is the output
current. `.meas` gives delay (50 % to 50 %) and transition (20 % to 80 %, divided by `slew_derate_from_library`).
Each `output_current` vector starts where the output comes back through its starting level after the dip that the
input's feed-through (Miller) charge pushes it into (at the input ramp's start when there is none), and ends where
the output has moved 99.9 % of the swing; `reference_time` is the input's 50 % crossing. It is thinned to at most
48 points: while the running charge of the thinned current is more than 0.2 % of the whole away from that of the
full run anywhere, the segment inside which that error swings furthest is split at its point of largest deviation;
then the segment with the largest current deviation, until the current is within 1 % of its peak. Where 48 points
do not meet both, the vector is written as it stands and counted (figures below; `overtime check charge` prints
them from `build/lib/SET/CORNER/thinning.csv`). Starting after the dip, not at the ramp's start as the
architecture first had it, keeps the output at 0 % moved at the first point (design review R6) and makes the
charge, so the voltage that OpenSTA integrates from 0 V, rise from there: with vectors from the ramp's start,
OpenSTA 3.1.0's `prima` calculator gave negative delays (-214 % to -87 % against ngspice over 24 points of a
driver + pi-net probe); with this start, -8.1 % to +1.8 %, and `ccs_ceff` -0.7 % to +3.4 % (probe runs on the
tt_025C_1v80 library built at commit 30ed7bd; the probe is not committed and was not rerun on the step rule and
thinning of this issue; not a gate yet, see `signoff/pending`).

The largest internal step of a point follows the output edge: its time scale is the larger of the output time
constant estimate tau (from the load and the pin's `max_capacitance`) and 0.2 x the full input ramp, over 240
steps (`params/characterise.toml`). The earlier rule, the larger of ramp and tau over 240, let a slow ramp into a
light load take 10 ps steps across a 130 ps output edge, and moved transitions by up to 0.573 ps at the grid
corner (last slew, first load) against a 4x tighter run (`overtime converge` with commit f411690's rule); the convergence study now takes the four corners and
the centre of every sample cell's grid, both edges, at both fresh corners (`reports/convergence.md`).

**Pin capacitance.** `capacitance`, `rise_capacitance` and `fall_capacitance` are the charge into the pin over its
whole edge, from the input ramp's start until the circuit has settled, divided by VDD, at the grid point (slew
0.122474 ns, load 0.0005 pF: the kit grid's fourth slew and first load, which every refined axis keeps), averaged
over the arcs of that pin. Why not the charge while the ramp moves: the stage
that drives the pin is a real driver, not an ideal ramp, and it delivers every bit of that charge through its
output while its output is still approaching the rail; the charge that a second stage's Miller capacitance draws
after an ideal ramp has ended (clkbuf_8: the internal node moves late) is charge that the driver must still
deliver, and cutting it made clkbuf_8's A pin 5 % (rise) and 13 % (fall) light. The charge between two settled
states does not depend on the direction of travel, so rise and fall come out equal to within the run's accuracy.
Second simulation (`tests/test_second_simulation.py`): pin A driven from a 1 ps step through 40 kohm, the
resistor's current integrated until settled; inv_1 2.0564 fF both edges, written 2.0564 fF; clkbuf_8 3.4173 fF,
written 3.4172 (rise) and 3.4173 fF (fall), all within 0.01 % (bound 2 %). What a single NLDM number cannot carry
is when in the edge the charge is drawn: in the same run, the pin's 50 % crossing behind 40 kohm is 56.08 ps
(inv_1, rise) and 94.60 ps (clkbuf_8, rise) with the cell against 57.02 and 94.74 ps with a linear capacitor of
the written value, but 45.77 and 73.15 ps on a falling input against 57.02 and 94.75 ps: a falling input sees
less charge before its 50 % point. That split in time is what `receiver_capacitance1_*` and
`receiver_capacitance2_*` carry (not built yet, see `signoff/pending`); OpenSTA's NLDM delay calculators use the
pin capacitance. A run whose pin still draws more than 0.1 % of its charge in the last 10 % of the time after the
ramp has not settled; that point is run again alone with a 4x longer window (at most twice), then it is an
error.

An arc without `when` takes, per grid point, the slowest of the side states that sensitise it with its sense, and
that state's current.

Runner: a cache in `build/cache/KEY/` keyed by the SHA-256 of the rendered deck, the content of every included
file, the ngspice version, the run folder's `.spiceinit` (one thread per run) and the source of the code that
reduces raw files; raw files are deleted after
reading. A failed run is retried at most twice with the option changes listed in `overtime/spice.py`
(`RETRY_OPTIONS`), then it is an error. A point whose output has not finished its edge inside the window (or
whose pin has not settled at the capacitance point) is listed by the reduction as short and run again alone with a
4x longer window, at most twice, and joins its table in grid order; a table in which ngspice itself found a measure
out of interval (which point is not known) is run again whole the same way; what is still short is an error. (Until
this change the whole table ran again: at tt_025C_1v80, clkbuf_8's A->X fall table, 90 points, ran a second
time with the longer window for its first point alone, 79 s of one worker in an 8-worker build, after every other
table of the corner had ended.) A failed run is never cached and never yields a number. The pool
has one run folder per worker, starts the costliest decks first (an estimate from the steps each point takes) and
returns results in the jobs' order; `overtime characterise` runs the tables of every corner in one pool, after
every corner's netlists are written.

## The ageing flow

Three steps (the white paper *Circuit Level Aging Simulations Predict the Long-Term Behavior of ICs*, "Principles
of aging simulation"), run by `overtime age` for each aged corner of `params/characterise.toml` (`kind = "aged"`,
`model`, `method`); `overtime characterise` runs them first when it builds an aged corner.

1. **Mission profile** (`params/profile.toml`, `overtime/profile.py`, `decks/profile.sp`). Per cell: 40 vectors of
   2 ns, a seed, an output load and each input's signal probability (pin A at 0.2 in every sample cell, B at 0.5).
   Each pin gets exactly round(p N) ones, shuffled with the seed and rotated so that the last vector equals the
   first (the stimulus is periodic); edges are straight ramps of the kit grid's middle slew (0.122474 ns, 20-80 %).
   One fresh transient of one period at tt_125C_1v80 with every node saved; per transistor, Vgs(t) and Vds(t)
   (source: the lower of drain and source for nMOS, the higher for pMOS) and the duty cycle alpha: the share of the
   period with Vgs > `V_stress_V` (nMOS) or -Vgs > `V_stress_V` (pMOS), 0.9 V (VDD/2), crossings interpolated
   between the saved points. The level keeps clear of both ends of its usable range (the reason and its figures
   are in `params/profile.toml`). Below about 0.7 V a stacked device whose source floats one threshold below its
   gate counts as stressed for whole vectors (xnor2_1 X9: 0.9185 at 0.5 V, 0.5698 at 0.9 V). Above about 1.0 V
   an output that overshoots the rail moves the crossings of the alpha hand check past its 1e-4 (inv_1 X1: 4.4e-4
   at 1.1 V). `reports/devices.md` shows each device's alpha at 0.7, 0.9 and 1.1 V.
2. **Log-time model** (`params/logtime.toml`, `overtime/stress/logtime.py`; the dissertation on NBTI and
   gate-oxide-breakdown parameter extraction, Chapter 2, section 2.1, Eqs. (3), (5), (6)):
   E_F,eff = alpha E_F,on + (1 - alpha) E_F,off, phi = phi0 (1 + ((E - E_min)/E_w)^2) exp(-(Ea/k)(1/T - 1/T_ref)),
   dVth = delta phi (A + B log10(t/t0)), t = 10 years. **The coefficients are assumed and not calibrated to
   sky130**: they give about 40 mV for a pMOS and 10 mV for an nMOS under DC stress at 125 C, and the shift grows
   with alpha.
   **DC power law with linear damage accumulation** (`params/powerlaw.toml`, `overtime/stress/powerlaw.py`; the
   white paper, sections "Wafer level reliability investigation" and "Empirical device degradation models based on
   DC WLR data"): dVth_DC = K t^n with the product ansatz K = A (Vg_stress/V_ref)^gamma exp(-beta |Vds|)
   exp(-(Ea/k)(1/T - 1/T_ref)), Vg_stress = max(0, -Vgs) for pMOS and max(0, Vgs) for nMOS; over one period of
   the same fresh transient, the equivalent stress a = integral of K(t)^(1/n) dt (trapezoid over the saved points),
   extrapolated to ten years as (a t_life/T_p)^n. **All-DC baseline** (`dcworst`): the same law with every device at
   Vg_stress = VDD, Vds = 0, alpha = 1, 125 C, ten years, the flat margin the project replaces. **The coefficients
   are assumed and not calibrated to sky130**: n = 0.2, gamma = 3, beta = 0.5 /V, Ea = 0.1 eV; A gives the baseline
   50.1 mV (pMOS) and 15.0 mV (nMOS), above the log-time model's shift at alpha = 1, so that the baseline is the
   largest of the three models for every device (a test on the sample's five simulated profiles, 40 devices; the
   device table's `largest` column).
3. **Injection**, the same requested dVth per device two ways (architecture section 5). Controlled source
   (`overtime/inject/source.py`): the kit's transistor unchanged, its gate driven through `E<dev>_dvth` from the
   gate node, controlled by the state node `<dev>_age` that `V<dev>_age` holds at dVth (nMOS gate - dVth, pMOS
   gate + dVth). Model card (`overtime/inject/card.py`): an aged copy of each kit device subcircuit used
   (`sky130_fd_pr__nfet_01v8__aged`, `..._pfet_01v8_hvt__aged`, cut from the kit at run time into the aged
   netlist, which is not committed) with an instance parameter `dvto` added to `delvto`; each device's `dvto` is
   found by a secant search on its own Id-Vg sweep until the extracted shift is within 0.1 mV of the request (at
   most 6 sweeps, else an error). BSIM4's `delvto` does not move the constant-current threshold one for one:
   the pfet_01v8_hvt devices need a `dvto` about 1.14 times the request (`reports/devices.md`).

**Id-Vg check** (`overtime check idvg`, `overtime/checks/idvg.py`, `decks/idvg.sp`): every device of every aged
netlist, cut from the written netlist with its injection lines, swept beside a fresh device of the same type and
size: constant-current threshold at 100 nA x W/L, |Vds| = 50 mV, gate in 0.5 mV steps, 125 C; |extracted -
requested| <= 1 mV, CI fails otherwise. The |Vds| = VDD shift is printed beside it, not gated. Before any sweep,
each aged netlist is compared with the kit's subckt of its cell: the ports, the devices, and per device the drain,
source and bulk nets, the net that drives its gate (for the controlled source, the first node of `E<dev>_dvth`),
the device type, W, L and the other parameters must be the kit's, else the cell is an error and is not swept (a
sweep cuts each device out of its cell and cannot see a gate moved to another net).

**Planted faults** (`[[fault]]` in `signoff/ageing.toml`, run by `signoff run`): `tests/faults/pmos_shift_sign.patch`
applies the pMOS shift with the wrong sign in the controlled-source netlist (its build redoes `overtime age` for
that corner from the cache; `overtime check idvg` must fail); `tests/faults/alpha_complement.patch` returns
1 - alpha from the duty cycle (the alpha hand check on inv_1's pMOS at the 0.2 pin must fail); and
`tests/faults/powerlaw_damage_exponent.patch` accumulates K^n in place of K^(1/n) (the duty-0.5 square-wave hand
check, K (t/2)^n, must fail).

**Per-device table and method comparison** (generated, committed, each names its run): `reports/devices.md`
(every device's polarity, W/L, alpha; the log-time model's E_F,eff, phi and dVth; the power law's share of DC
stress and dVth; the baseline's dVth; which of the three is largest; the card's dvto over dVth for each) and
`reports/methods_MODEL.md` for each stress model (card minus source delay at every table point where both corners
took the same side state, and the ageing shift against tt_125C_1v80).

## Grids

The kit's 7 x 7 grids are too coarse for a delay and slew bound of 5 % or 2 ps between points: at the cell
centre (slew 1.075 ns, load 2.45 fF) of inv_1's A->Y fall table, bilinear interpolation gives 43.72 ps against
48.67 ps simulated at tt_125C_1v80 (-10.2 %), and nor2_1's A and B fall tables miss by 5.3 to 5.5 % at slew
1.075 ns, at both fresh and both aged corners (a probe with this project's decks, not committed; signoff's `arcs`
check found the same three at tt_125C_1v80_10y_logtime_source). `overtime refine` (architecture 9.3) simulates
every interval midpoint of every table, along each axis at the grid points of the other and at every cell centre,
every side state, at every corner built; an interval is split where bilinear interpolation of the delay or the
transition misses half the bound (max(2.5 %, 1 ps)), at most 3 rounds and 14 points per axis. The refined axes
are committed in `params/axes.toml` (generated; its header names the command, the commit and the tables still
past half the bound), and every build, CI's included, characterises on them. Only interval midpoints are added.
The pin-capacitance point is named by value (0.122474 ns, 0.0005 pF), which every refined axis keeps.
The committed axes come from `overtime refine --set sample` on the four corners built then (2030 s on 8 cores, on the
working tree of this commit before it was committed; its header says so): 17 of the 20 sample tables refined, to
7 to 14 points per axis, 2252 grid points against the kit's 980 (2.3x the characterisation cost). One table stays
past half the bound after three rounds: inv_1 A->Y fall at tt_025C_1v80, slew 1.39384 ns, load 0.00189271 pF,
2.73 ps interpolated against 4.03 ps simulated (1.3 ps, inside the 2 ps bound itself); it is named in the axes
file and in `signoff/pending`. The four release-only cells keep the kit's grids (not refined yet).

## Figures and the runs that made them

All on this machine (8 cores), ngspice-45. The build figures come from the sample build of commit 0259815 (`make`,
then `overtime check all --set sample` and `signoff run signoff/ageing.toml`, 8 workers, 2026-12-20); commit
f425c1e adds the samples of that build and wrote the reports from it; the commits after 0259815 change no deck or
parameter; they add one test and the documents, and commit 68c9437 lets `profile.run` take each alpha through
`profile.alphas_at`, the same `duty_cycle` call as before (the clean-clone CI of commit 2c65857 on all 8 cores, 965 s, green with `SIGNOFF PASS`, wrote the same
`shifts.json` of every aged corner as the build of 0259815). The CI figures come from the clean-clone CI runs
named below the table; the one of 6b53ccd also gave the kit median, the signoff items, the charge and the idvg
figures below, equal to those of the 8-worker build. Older rows name their own runs.

| figure | value | run |
|---|---|---|
| kit median error at tt_025C_1v80 (signoff `reference`, plain netlist, bound 25 %) | 9.36 % (delays and slews of 5 cells; 12.11 % on the kit's 7 x 7 grids at commit 11bab06) | `signoff run signoff/ageing.toml` on the build of commit 0259815 |
| signoff | `SIGNOFF PASS`: lock, rebuilt (2 of 2), liberty (152 of 152), reference, logic (40 of 40), arcs (704 of 704: all eight corners), faults (3 of 3: `pmos_shift_sign`, `alpha_complement`, `powerlaw_damage_exponent`); `signoff/pending` still holds the project's own rows, so no release is cut | same run |
| idvg | 240 devices (40 a corner, six aged corners), each netlist's wiring equal to the kit's; worst of the controlled source 0.0001 mV at every model; worst of the model card 0.0951 mV (log-time, clkbuf_8 X5, 3.8271 mV for 3.7320 mV), -0.0098 mV (power law, clkbuf_8 X19) and -0.0103 mV (baseline, clkbuf_8 X2); bound 1 mV | `overtime check idvg` on the same build |
| requested shifts (assumed coefficients), stress level 0.9 V | log-time: pMOS 13.7 to 30.9 mV, nMOS 3.4 to 7.7 mV (at the old 0.5 V level, commit b3fe935: 13.8 to 31.2 and 3.7 to 9.0 mV; xnor2_1 X9 went from 9.013 to 5.688 mV, its alpha from 0.9185 to 0.5698); power law: pMOS 29.5 to 47.8 mV, nMOS 8.1 to 14.3 mV (the power law reads Vgs(t), not alpha, so the level does not move it); baseline: 50.1 mV every pMOS, 15.0 mV every nMOS, the largest of the three for all 40 devices; the card's pfet_01v8_hvt `dvto` is -1.1355 to -1.1404 times the request, the nfet_01v8's +0.9741 to +1.0000 | `reports/devices.md`, from the same build |
| card minus source, aged delay, per stress model | log-time median +0.202 ps (-2.643 to +12.510 ps); power law +0.383 ps (-3.894 to +19.956 ps); baseline +0.463 ps (-4.084 to +21.069 ps), over the 2252 table points (all in the same side state); where the source delay is at least 40 ps: -0.91 to +1.68 %, -1.26 to +2.62 %, -1.35 to +2.60 % | `reports/methods_logtime.md`, `methods_powerlaw.md`, `methods_dcworst.md`, same build |
| ageing shift of delay against tt_125C_1v80 (median, source / card) | log-time +1.95 / +2.25 ps; power law +4.71 / +5.36 ps; baseline +6.26 / +6.94 ps (largest +62.46 / +69.35, +109.25 / +114.43 and +121.69 / +127.73 ps) | same reports |
| charge check | 18016 vectors at eight corners; errors from -0.376 % to +0.243 % of C_load x VDD (bound 2 %) | `overtime check charge` on the same build |
| thinning | largest current error 12.1 % of peak (xnor2_1 B->Y positive_unate fall, slew 0.01 ns, load 0.0005 pF, tt_125C_1v80); largest running-charge error 0.478 % of the whole charge (the same arc at slew 0.0531329 ns, tt_025C_1v80); 282 vectors at 48 points, 163 past 1 % in current, 180 past 0.2 % in running charge (listed in `signoff/pending`) | same command |
| grid refinement | 17 of 20 sample tables refined, 2252 grid points against 980; one table past half the bound (see "Grids") | `overtime refine --set sample`, 2030 s on 8 cores, header of `params/axes.toml` |
| pin capacitance against a second simulation | inv_1 A 2.0564 fF, clkbuf_8 A 3.4172 / 3.4173 fF (rise / fall) against the charge through a resistor, within 0.01 % (bound 2 %) | `pytest -s tests/test_second_simulation.py` at commit 8996315, rerun at commit 0259815 with the same printed figures |
| convergence | largest move 0.064 ps over 100 points (four grid corners and the centre, 5 cells, 2 edges, 2 corners) for a 4x smaller step and 10x smaller reltol (limit 0.2 ps) | `overtime converge` at commit 8996315, `reports/convergence.md`; rerun at commit 0259815, every row the same to its printed digit |
| CI on 2 cores | see below | `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME |
| overhead | see below | `overtime bench` |

CI time on 2 cores on this machine, each from `git clone -q . ../ci_REV && cd ../ci_REV && git checkout -q REV &&
HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, all green with `SIGNOFF PASS`:

| commit | wall | tests | what else ran |
|---|---|---|---|
| 6b53ccd (product code of 0259815) | 2918 s (49 min; budget 60 min) | 423 in 106 s | nothing |
| d5ec668 (product code of 0259815) | 2814 s | 422 in 115 s | a convergence study, a benchmark and test runs on the six other cores |
| 6150f9e (before this change) | 2789 s | 344 in 91 s | nothing |

The sample build at eight corners takes about 2500 to 2630 s of each. Commit b3fe935, whose build differs from
6150f9e's only in running step 1 once per corner, took 1543 s on an earlier day (below), so this machine, not the
changes since, costs most of the extra 20 minutes; the changes after 6150f9e add about 100 s, within the spread of
single runs.

CI time on 2 cores: 1543 s wall (26 min; budget 60 min) for the whole `.ci/run` at commit b3fe935, with the sample
at all eight corners: venv and packages, 327 tests in 48 s, the sample build (the ageing steps of the six aged
corners, then the 160 tables of the eight corners in one pool) in 1395 s, the charge, idvg, map and pending checks,
and `signoff run` with its three fault copies. Before it, four corners took 2100 s (commit 21ee3e6) and 2127 s
(commit 325a142), with each corner run on its own (411 to 537 s a corner). Three runner changes came with the four
new corners; `reports/methods_logtime.md` (to its last printed digit) and `samples/` came out as before them. A short
point runs again alone instead of its whole table (with the code of commit 4b27635, in an 8-worker build,
clkbuf_8's 90-point A->X fall table at tt_025C_1v80 ran a second time, 79 s, for its first point alone, and that
second run was the only job of its round; the other corners were not looked at); the tables of every
corner share one pool, so that a corner's last long table no longer leaves a core idle; and the costliest decks
start first. How much each of the three saved was not measured apart. One more change keeps a run from failing
for nothing: ngspice 45 aborted the dcworst_source nand2_1 A->Y rise table (side state B=1, slew 0.0230506 ns,
load 0.0005 pF) on the last step of its transient, "Timestep too small" at the stop time itself (a 1.2e-25 s
remainder); such a run is now run again with that point's stop time half a largest step later (`run_job`, at most
three times), the other failures as before. (The 75 to 80 s per corner of an older README came from commit b94460a
on an earlier day; only figures taken side by side are compared here.)

Overhead (architecture section 12, a benchmark, not a timed test): `taskset -c 5 overtime bench` on one table of
xnor2_1 (A to Y negative_unate, output fall, B=0, 49 points) at tt_025C_1v80, uncached, at commit 8996315 from the
clean clone of the CI run above, and at commit f411690 from its clone, one after the other on the same core:

| way | commit | CPU | against ngspice's own analysis time |
|---|---|---|---|
| one process per table, trimmed models, `alter` per point | 8996315 | 17.34 s (0.354 s a point; Python's reduction 0.76 s) | 1.059x (ngspice printed 16.38 s of analysis; budget 1.3x) |
| the same | f411690 | 12.66 s (0.258 s a point; Python's reduction 0.34 s) | 1.048x (12.09 s) |
| the same | 0259815 (run in the tree of d5ec668, whose code is 0259815's, while a CI run used two other cores) | 19.45 s (0.397 s a point; Python's reduction 0.76 s); one process per point in the same run: 519.7 s extrapolated from 5 points, 26.7x | 1.056x (18.41 s) |
| one process per point, full `.lib sky130.lib.spice tt` | 8996315 | 450 s, extrapolated from 5 of the 49 points (8.4 to 10.3 s each) | 25.9x the first row |

The overhead ratio moves from 1.048x to 1.059x: the smaller steps add ngspice time (12.09 to 16.38 s of analysis,
1.36x, for this table), and the thinning, which now scores every segment at every step, doubles Python's share.
The delays and transitions of the per-table and per-point ways agree to 0.0001 ps at the five points. ngspice prints
its analysis time as elapsed time, so on a loaded machine the ratio reads low. With a `reset` per point instead of
`alter`, the same table took 1.97x (the circuit is expanded again at each reset, about 60 ms a point; an earlier
measurement, not rerun at this commit).

## Tests

`make test` runs pytest on `tests/` (kit reader and its errors with the made-up kit `nokit`, and on kit copies in
`tests/cases/kit/` with rise and fall axes that differ and with `default_max_transition` or `max_capacitance`
missing; functions and side states; the trimmed model include against the full `.lib tt` section; interpolation on
a table bilinear in no cell, in the first, a middle and the last interval and past each end; the charge check
just past 2 % both ways, on garbled and missing vectors and on a grid with a vector missing, extra or twice; its
thinning figures and `thinning.csv` errors; the cache and its corrupt entries; the runner's failures and retries;
the slowest-state pick in both orders; the Liberty writer read back; the map check; the pending screen with a row
for each gate; measurements on synthetic waveforms, with the boundaries of the crossing search, the thinning stop
and the pin's settling; and second simulations: a delay and a transition against a single-point deck without the
loop, a vector's charge against C x VDD by hand, and the pin capacitance of inv_1 and clkbuf_8, both edges,
against the charge through a resistor; the ageing flow: the log-time model's E_F,eff, phi and dVth at alpha 0.2 and
0.8 for a pMOS and an nMOS by hand to 1e-9, t <= t0, alpha outside [0, 1] and missing coefficients refused; the
stimulus's exact counts and periodicity, the duty cycle on synthetic waveforms by hand, the alpha hand check on
inv_1's pMOS at the 0.2 pin (ngspice) against the closed form from the stimulus's ramps to 1e-4, profile files
with a probability of 1.2, a missing or extra pin, or no pin at 0.2 refused; the controlled-source shift's sign on
an nMOS and a pMOS by Id-Vg sweeps, the aged model copy and netlists, the secant search on a case that converges
and on a flat and an oscillating one that cannot, `find_dvto` on inv_1 with ngspice, the Id-Vg extraction by
hand, the `idvg` bound just past 1 mV both ways, the worst-device pick in both orders, and missing or garbled
netlists and requests; the method comparison by hand and its refusal of points of different side states; grid
refinement's midpoints, half-bound test and splits, and the refined axes as the characteriser reads them; the DC
power law by hand: one device's K at a stated Vgs, Vds and T, DC stress giving K t^n, a square wave at duty 0.5
giving K (t/2)^n (and at duty 0.25), the baseline's shift, the trapezoid rule, a period that does not start at 0,
and inv_1's pMOS on the 0.2 pin (ngspice) against the closed form from the stimulus's ramps; a waveform of one
sample, a time axis that goes back, n <= 0, a missing or unknown coefficient refused; the baseline the largest
shift for all 40 sample devices (ngspice profiles) and the pick of the largest with unequal values in four orders;
the window retries of single points, the stop-time nudge of a run that ngspice aborts on its last step, and the
pool's order; the stress level against xnor2_1's stacked nMOS X9 (ngspice, the committed mission case
`tests/cases/profile/xnor2_1_mission.toml`); the Id-Vg check's wiring comparison on netlists generated by
`tests/cases/idvg/make_cases.py` (a gate moved to the output or to the other input, drain and source swapped, bulk
moved, a device missing or added, another W or L) and the rendered drain biases of both polarities; the charge
check on libraries at +-1.99 % and +-2.01 %; a kit copy with derate 0.5 and thresholds that differ by edge
(`tests/cases/kit/inv_1_thresholds_differ.lib`: deck levels, ramp end, written transition, and one ngspice point
per edge for the reference time); the output pin's `max_transition`; a vector start after two dips; the
convergence study's comparison; refinement's tables of both edges and its loop on closed-form delays (no
ngspice: only the table whose delay bends gains points, every cell keeps its tables); the gates the pending screen prints as not
built), then characterises the sample and runs `overtime check all` (charge, idvg, map). Two one-token
changes change no result and so have no test: `t > t0` to `t >= t0` where the output-current vector and the pin
charge take their window's samples (a sample equal to the window's start is then taken twice with zero width; the
pin charge's sum is the same, and the thinning never keeps the copy because its deviation is zero). Two more
found with the power-law commit: `<` to `<=` where a point's output has moved less than `end_moved_frac` (they
differ only at exact equality; the test brackets it at 99.89 % and 99.91 %), and the order in which a retried
point's table and its retry are joined (the sort by grid index is stable and the indices are unique, which the
merge checks). Two more found at the review of commit 6150f9e: `req[m][0]` to `req[m][-1]` in the device
table (the source and card requests of a model have already been refused unless they list the same devices) and
`hi > lo` to `hi >= lo` in a side state's sense (the line is reached only when the two differ).

## Not built yet

See `signoff/pending` for the specification's rows; `overtime check pending` (run by `.ci/run`) prints after
them the gates of the specification that have no check yet. The checks `ccs_sta`, `paths` and `receiver` of the
architecture are not built yet (`ccs_sta` with issue 10, `receiver` with issue 11, `paths` with step 7 of the
architecture's order of work) and so cannot stand on the pending list as rows: they are gates, which never stand
there. `formulas` is built as tests (`tests/test_logtime.py`, `tests/test_powerlaw.py`, `tests/test_profile.py`)
that `make test` runs.
