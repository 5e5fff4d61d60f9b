# overtime-ccs

overtime-ccs characterises sky130_fd_sc_hd cells with ngspice 45 and writes Liberty files with NLDM tables
(`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) beside CCS driver models (`output_current_rise`,
`output_current_fall`), for fresh corners and for ten-year-aged corners. An aged corner starts from a mission
profile, turns each transistor's stress into a threshold shift with a stress model, and injects that shift into
the cell netlist. There are two stress models (a log-time model and a DC power law with linear damage
accumulation) beside the all-DC worst-case baseline, and two injections (a controlled source in series with the
gate, and the model card's threshold parameter). The stress coefficients are assumed and not calibrated to sky130.
Every number in a written library comes from the project's own ngspice runs. The kit's Liberty is read only for
its header, grids, arcs, pins, functions, areas and each output's `max_capacitance` and `max_transition`.

Built so far is the sample set (inv_1, nand2_1, nor2_1, xnor2_1, clkbuf_8) at eight corners: `tt_025C_1v80`,
`tt_125C_1v80` and `tt_125C_1v80_10y_MODEL_METHOD` with MODEL `logtime`, `powerlaw` or `dcworst` and METHOD
`source` or `card`. The release set adds a221oi_1, mux2i_2, fa_1 and o21ai_4, which have not been characterised yet.

The `ccs_sta` gate times every CCS group through OpenSTA's `ccs_ceff` and `prima` calculators at points the tables
never saw. 112 of the 160 `output_current` groups of the sample build miss it, 111 of them under `prima`, and are
left out of the written libraries, which keep their NLDM tables (`params/ccs_left_out.toml`, `signoff/pending`).

The method is described in *overtime-ccs: method* (`doc/method.md`), and the review findings with what became of
them in the review tables (`doc/review.md`).

## Set-up

The machine needs ngspice, OpenSTA's `sta`, Yosys, `signoff` and the sky130A kit in `$PDK_ROOT` (default
`/opt/pdk`).

    make          # characterise the sample set at every corner built so far into build/lib/sample/
    make test     # the unit tests beside the sample build, then `overtime check all`

Both create `.venv` on first use (Python 3.11 or later, the packages of `pyproject.toml`). `.ci/run` calls
`make test`, screens `signoff/pending` and runs `signoff`. `make SET=release` takes all nine cells.

## Sign-off

`signoff` is a tool of this machine that the project needs, not part of the project. Only a run whose last line
is `SIGNOFF PASS` is signed off.

    signoff run signoff/ageing.toml       # the sample set; -D set=release for all nine cells

`signoff/ageing.limits.toml` is the locked part of the specification, a copy of the shared lock, and
`signoff/ageing.toml` adds the built corners' Liberty files, the cell set and the netlists simulated.
`signoff/pending` lists what the specification asks for and is not built or not met yet, one row each with its
reason. CI fails when a row names a gate or leaves a cell out of `tt_025C_1v80`, and `overtime check pending`
prints the gates that have no check yet. Note that `.ci/run` also accepts a last line `SIGNOFF OPEN`, so a green
CI run is not by itself a sign-off.

## Flow steps

The `overtime` sub-commands, in flow order. Most take `--set`, `--corner` and `-j`.

| command | step | writes |
|---|---|---|
| `overtime age` | ageing steps 1 to 3 for the aged corners | `build/netlists/CORNER/CELL.sp`, `build/ageing/CORNER/shifts.json` |
| `overtime refine` | grid refinement of every table (not run in CI) | `params/axes.toml` |
| `overtime characterise` | netlists (aged ones through `age`), one deck per table, Liberty | `build/lib/SET/CORNER/` (`CELL.lib`, `thinning.csv`, `points.csv`), `build/lib/SET/merged/CORNER.lib` |
| `overtime unseen` | draw the unseen points of the `ccs_sta` gate (not run in CI) | `tests/cases/unseen/points.toml` |
| `overtime check charge\|idvg\|map\|ccs_sta\|all\|pending` | the project's own checks | stdout, `build/map/`, `build/sta/` |
| `overtime report devices\|methods` | shifts per device, card minus source delay | `reports/` |
| `ccs_sta`, OpenSTA against ngspice at 640 unseen points (80 a corner) | `ccs_ceff` 639 within max(5 %, 2 ps), median -0.08 %; `prima` 473, median +1.75 %. 112 of 160 `output_current` groups left out and listed, 111 for `prima` and one for `ccs_ceff` (table below) | `overtime check ccs_sta` at commit 5a9c9ea on its build (listed groups timed on `merged_full`) |
| `overtime converge` | convergence study of the simulation settings | stdout, kept in `reports/convergence.md` |
| `overtime bench` | overhead benchmark on one table | stdout |

## Where things are

| what | where |
|---|---|
| corners, cell sets, parameter files | `overtime/corners.py`, `params/characterise.toml` |
| kit reading; fresh netlists and the trimmed model include | `overtime/kit.py`, `overtime/netlist.py` |
| ageing step 1 (stimulus, profile transient, duty cycle) | `overtime/profile.py`, `decks/profile.sp`, `params/profile.toml` |
| ageing step 2 (stress models) | `overtime/stress/`, `params/logtime.toml`, `params/powerlaw.toml` |
| ageing step 3 (injection), the three steps of a corner | `overtime/inject/`, `overtime/ageing.py` |
| arc decks, step rule, side states, pin capacitance | `overtime/characterise.py`, `decks/arc.sp`, `decks/arc_point.sp`, `params/characterise.toml` |
| ngspice runs, cache, pool, retries | `overtime/spice.py` |
| delay, transition, current vectors, thinning, pin charge | `overtime/measure.py` |
| Liberty writer and reader, interpolation | `overtime/liberty.py`, `overtime/interp.py` |
| grid refinement | `overtime/refine.py`, `params/axes.toml` (generated) |
| Id-Vg bench and threshold extraction (card search and `idvg` check) | `overtime/idvg.py`, `decks/idvg.sp` |
| unseen points, direct ngspice runs at them, OpenSTA at them | `overtime/unseen.py`, `params/unseen.toml`, `overtime/direct.py`, `decks/unseen.sp`, `overtime/sta.py`, `sta/ccs_point.tcl` |
| CCS groups left out of the written libraries | `params/ccs_left_out.toml` (committed, never written by CI) |
| own checks (they judge, they do not search) | `overtime/checks/` |
| studies and reports | `overtime/converge.py`, `overtime/bench.py`, `overtime/report.py` |
| sign-off configuration and pending list | `signoff/` |
| Liberty samples (`make samples`), generated reports | `samples/`, `reports/` |
| method and review tables | `doc/` |
| test inputs written here, files from elsewhere (none yet), fault patches | `tests/cases/`, `tests/fixtures/`, `tests/faults/` |

## Current figures

All runs are on this machine (8 cores) with ngspice-45. "The build" is the sample build of commit 0259815
(`make`, then `overtime check all --set sample` and `signoff run signoff/ageing.toml`, 8 workers, 2026-12-20).
Later commits end each point early and move modules, but no value: the sample build of commit 6150ee0 wrote every
Liberty file, `points.csv`, `thinning.csv`, aged netlist and `shifts.json` byte for byte as the build of commit
b4470d9 (whose tables are the 0259815 build's), apart from the commit stamp. The method gives the bounds.

| figure | value | run |
|---|---|---|
| kit median error at tt_025C_1v80 (signoff `reference`) | 9.36 % over the delays and slews of 5 cells (signoff's bound 25 %) | `signoff run signoff/ageing.toml` on the build |
| signoff | `SIGNOFF PASS`, with arcs 704 of 704 and faults 3 of 3 | the same run |
| Id-Vg, worst error of 240 devices | 0.0001 mV through the controlled source at every model, 0.0951 mV through the model card (log-time, clkbuf_8 X5) | `overtime check idvg` on the build |
| requested shift, pMOS and nMOS | log-time 13.7 to 30.9 and 3.4 to 7.7 mV, power law 29.5 to 47.8 and 8.1 to 14.3 mV, baseline 50.1 and 15.0 mV | `overtime report devices --set sample` at commit f425c1e on the build (`reports/devices.md`) |
| card minus source, aged delay, median of 2252 points | log-time +0.202 ps, power law +0.383 ps, baseline +0.463 ps | `overtime report methods --set sample --model M` at commit f425c1e on the build (`reports/methods_M.md`) |
| charge of the output-current vectors | 18016 vectors at eight corners, errors from -0.376 % to +0.243 % of C_load x VDD | `overtime check charge` on the build |
| vector thinning | 282 vectors use all 48 points, 163 miss the current target (largest error 12.1 % of peak) and 180 the charge target (largest 0.478 %) | the same command |
| `overtime converge` | largest move 0.064 ps over 100 points | `overtime converge` at commit 8996315 (`reports/convergence.md`), rerun at commits 0259815 and bb46810 with every row the same |
| `overtime bench` | 8.29 s CPU for 49 points (0.169 s a point), 1.102x ngspice's 7.52 s of analysis; 20.67 s (0.422 s a point) on the same machine when every point ran its whole window | `taskset -c 7 overtime bench` at commit bb46810; `taskset -c 0 overtime bench` at commit 3f9a218 |
| CI on 2 cores (clean clone) | 1460 s (build 1277.2 s with the 553 tests beside it; `ccs_sta` 63.4 s of direct ngspice runs and 7.4 s of OpenSTA for 640 points), green with `SIGNOFF PASS`; 1577 s at commit b4c5226 and 1490 s at f8d703e with the same tables (builds 1393.5 s and 1304.9 s), so the project's 25 min target is met only on some runs; 1473 s at commit 6e5b6cf before the gate, 2918 s at commit 6b53ccd before the early end | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in fresh clones of commits b0da20f, b4c5226 and f8d703e |

Worst delay error of each calculator per corner, OpenSTA minus ngspice at the driver pin, over the corner's 80
unseen points (the arc edge and the point's slew, c2, rpi and c1). The groups left out are measured too. The
method explains why `prima` misses (*overtime-ccs: method*, "CCS timing at unseen points").

| corner | `ccs_ceff` | `prima` |
|---|---|---|
| tt_025C_1v80 | +4.59 % (+9.37 ps), clkbuf_8 fall, 0.174 ns, 26.5 fF, 1259 ohm, 69.5 fF | -108.43 % (-126.16 ps), xnor2_1 B->Y positive-unate fall, 0.094 ns, 2.63 fF, 1614 ohm, 1.73 fF |
| tt_125C_1v80 | -2.07 % (-2.36 ps), nand2_1 A->Y fall | -357.55 % (-65.60 ps), nor2_1 B->Y fall |
| tt_125C_1v80_10y_logtime_source | +2.12 % (+10.28 ps), clkbuf_8 rise | -66.03 % (-42.33 ps), xnor2_1 B->Y positive-unate fall |
| tt_125C_1v80_10y_logtime_card | +10.43 % (+64.91 ps), clkbuf_8 rise, 0.81 ns, 236 fF, 878 ohm, 577 fF (left out) | -276.53 % (-124.69 ps), inv_1 fall |
| tt_125C_1v80_10y_powerlaw_source | +4.87 % (+14.98 ps), clkbuf_8 rise | -235.57 % (-135.53 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_powerlaw_card | -1.71 % (-2.04 ps), xnor2_1 B->Y positive-unate fall | -145.32 % (-101.88 ps), clkbuf_8 rise |
| tt_125C_1v80_10y_dcworst_source | -2.54 % (-3.81 ps), inv_1 fall | -134.51 % (-111.23 ps), clkbuf_8 fall |
| tt_125C_1v80_10y_dcworst_card | +4.53 % (+36.33 ps), clkbuf_8 fall | -59.37 % (-41.01 ps), xnor2_1 B->Y positive-unate fall |
