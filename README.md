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

Built so far are seven cells at eight corners: `tt_025C_1v80`, `tt_125C_1v80` and `tt_125C_1v80_10y_MODEL_METHOD`
with MODEL `logtime`, `powerlaw` or `dcworst` and METHOD `source` or `card`. The sample set, which CI builds, holds
inv_1, nand2_1, nor2_1, xnor2_1, clkbuf_8 and o21ai_4, and the release set adds a221oi_1. An arc that the kit
writes without `when` holds the slowest of its side states point by point, delay and transition apart, and the
states are screened at five points of each table first. mux2i_2 and fa_1, the rest of the specification's list,
have arcs that are not unate and are not built yet.

The `ccs_sta` gate times every CCS group through OpenSTA's `ccs_ceff` and `prima` calculators at points the tables
never saw: eight points a group and side state (one in each corner cell of the grid), one shielded point (a fast
input into a load in the last load interval, with c2 at 0.2 of it and c1 behind 2 kohm) and nine fixed review
points. It judges each calculator on its own. On the release build of commit a89d81f, 312 group and calculator
pairs miss it (269 groups, 264 pairs under `prima` and 48 under `ccs_ceff`). Those groups are left out of the
written libraries, which keep their NLDM tables. The gate then times the written libraries themselves at every
point, where OpenSTA falls back to the NLDM tables for a group left out. There 42 arc edges miss under both
calculators on resistively shielded nets: o21ai_4's A1 and A2 falls and both B1 edges and clkbuf_8's rise at every
corner, and clkbuf_8's fall at the two log-time corners. The table at the point's total load agrees with a lumped
ngspice run within 0.14 ps, so the effective-capacitance reduction of the pi net misses, and these edges are left
out whole (`params/ccs_left_out.toml`, `signoff/pending`). What the libraries keep is within the bound at every
point. The bound is judged, and claimed, only for pi nets inside the table's axes with rpi up to 2 kohm and c2 at
least 0.2 of the total load. On more strongly shielded nets the written libraries can miss it, for example under
`ccs_ceff` with rpi at 4 kohm, and they carry no claim there (*overtime-ccs: method*, "CCS timing at unseen
points").

The receiver half of CCS (`receiver_capacitance1/2_rise/fall`, at pin and timing level) is extracted for every input
pin and played back in ngspice against the transistor pin, behind a series resistance that makes the pin's lag at
least 20 ps. None of the 256 receiver models of the release build of commit 70fc50f (32 input pins and edges at
eight corners) keeps its lag within 2 %, so none is written, and all are listed (`params/receiver_left_out.toml`,
`signoff/pending`).

The method is described in *overtime-ccs: method* (`doc/method.md`), and the review findings with what became of
them in the review tables (`doc/review.md`).

## Set-up

The machine needs ngspice, OpenSTA's `sta`, Yosys, `signoff` and the sky130A kit in `$PDK_ROOT` (default
`/opt/pdk`).

    make          # characterise the sample set at every corner built so far into build/lib/sample/
    make test     # the unit tests beside the sample build, then `overtime check all`

Both create `.venv` on first use (Python 3.11 or later, the packages of `pyproject.toml`). `.ci/run` calls
`make test`, screens `signoff/pending` and runs `signoff`. `make SET=release` takes the release set.

## Sign-off

`signoff` is a tool of this machine that the project needs, not part of the project. Only a run whose last line
is `SIGNOFF PASS` is signed off.

    signoff run signoff/ageing.toml       # the sample set; -D set=release for the release set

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
| `overtime refine` | grid refinement of every table, or of some cells with `--cell`; `--check-only` judges the committed axes and writes nothing (not run in CI) | `params/axes.toml` |
| `overtime characterise` | netlists (aged ones through `age`), the side-state screen, one deck per table and kept state, Liberty | `build/lib/SET/CORNER/` (`CELL.lib`, `thinning.csv`, `points.csv`, `receiver.csv`, `screen.csv`), `build/lib/SET/merged/CORNER.lib`, `build/lib/SET/merged_full/CORNER.lib` (every group and edge) and `build/lib/SET/merged_nldm/CORNER.lib` (every edge, no `output_current`), both for the checks |
| `overtime unseen` | draw the unseen points of the `ccs_sta` gate (not run in CI) | `tests/cases/unseen/points.toml` |
| `overtime check charge\|idvg\|map\|ccs_sta\|receiver\|all\|pending` | the project's own checks | stdout, `build/map/`, `build/sta/` |
| `overtime report devices\|methods\|screening\|reference` | shifts per device, card minus source delay, the side-state screen against every state on the table with the most states of each multi-state cell at every corner, kit median per cell (after `signoff run`) | `reports/` |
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
| unseen points, direct ngspice runs at them, OpenSTA at them | `overtime/unseen.py`, `params/unseen.toml`, `tests/cases/unseen/` (drawn and review points), `overtime/direct.py`, `decks/unseen.sp`, `overtime/sta.py`, `sta/ccs_point.tcl` |
| CCS groups left out of the written libraries | `params/ccs_left_out.toml` (committed, never written by CI) |
| own checks (they judge, they do not search) | `overtime/checks/` |
| studies and reports | `overtime/converge.py`, `overtime/bench.py`, `overtime/report.py` |
| sign-off configuration and pending list | `signoff/` |
| Liberty samples (`make samples`), generated reports | `samples/`, `reports/` |
| method and review tables | `doc/` |
| test inputs written here, files from elsewhere (none yet), fault patches | `tests/cases/`, `tests/fixtures/`, `tests/faults/` |

## Current figures

All runs are on this machine (8 cores) with ngspice-45. "The build" is the sample build of commit 0259815
(`make`, then `overtime check all --set sample` and `signoff run signoff/ageing.toml`, 8 workers, 2026-12-20), when
the sample set had five cells. Later commits end each point early and move modules, but no value: the sample build of
commit 6150ee0 wrote every Liberty file, `points.csv`, `thinning.csv`, aged netlist and `shifts.json` byte for byte as
the build of commit b4470d9 (whose tables are the 0259815 build's), apart from the commit stamp. "The release build"
is `overtime characterise --set release` at commit 70fc50f, with `overtime check all --set release` and
`signoff run signoff/ageing.toml -D set=release` on it (6 workers, 2026-12-21). The method gives the bounds.

| figure | value | run |
|---|---|---|
| release build: seven cells at eight corners | `SIGNOFF PASS` (liberty 200 of 200, logic 56 of 56, arcs 1112 of 1112, faults 4 of 4; liberty notes the 42 arc edges left out), and every own check passes (`ccs_sta` 1152 items, `receiver` 256, `charge` 1063, `idvg` 444, `map` 32), both on the release build of commit a89d81f with its libraries written again with the list of commit cdd20fd. That build, `overtime characterise --set release` at commit a89d81f from an empty cache, took 735.6 s for the eight corners on 8 workers | `signoff run signoff/ageing.toml -D set=release` (8 cores) and `overtime check all --set release` |
| kit median error at tt_025C_1v80, release set | 10.44 % over 6432 delay and slew entries of 7 cells; per cell a221oi_1 12.06 %, o21ai_4 20.36 % (326 entries: its A1 and A2 falls and both B1 edges are left out there), clkbuf_8 13.20 % (180 entries: its rise is left out), inv_1 10.78 %, xnor2_1 10.62 %, nor2_1 7.38 %, nand2_1 6.87 % (signoff's bound 25 %). With the seven edges left out at commit fb85685 it was 11.08 % over 7122 entries | signoff on the same release build, per cell by `overtime report reference --set release` at commit cdd20fd (`reports/reference_release.md`) |
| side-state screen | a221oi_1 C1->Y and o21ai_4 B1->Y, both edges, at all eight corners against every state at every point: no dropped state above the written table, in delay or transition (481 points a corner); the screen keeps 17 of 48 states at tt_025C_1v80 and 14 at each 125 C corner. `overtime refine --check-only` on all ten a221oi_1 tables at both fresh corners: no point past half the bound | `overtime report screening --set release` at commit 913da2e and `overtime refine --set release --cell sky130_fd_sc_hd__a221oi_1 --corner tt_025C_1v80 --corner tt_125C_1v80 --check-only`, both on the release build of commit 40bfd0b (`reports/screening.md`) |
| card minus source and ageing shift of the new cells, largest delay difference | a221oi_1: card minus source up to +6.09 ps (log-time), +10.97 ps (power law), +12.67 ps (baseline); aged minus fresh up to +64.32 / +65.08 ps (log-time, source / card), +115.85 / +118.51 ps (power law), +135.67 / +139.47 ps (baseline). o21ai_4: +5.30, +9.17, +10.02 ps; +51.15 / +51.07, +86.61 / +87.47, +94.13 / +95.34 ps | `overtime report methods --set release --model M` at commit f18e189 on the release build (`reports/methods_M.md`) |
| `ccs_sta` and `receiver`, release build | `ccs_ceff` 240 and `prima` 24 of 288 groups within max(5 %, 2 ps) at every point (5193 points); 312 rows of group and calculator listed. Written libraries at every corner: 84 edge and calculator rows (42 edges), 30 or 31 of 36 arc edges and 0 to 4 of 36 `output_current` groups kept a corner; over the edges kept the worst point is +4.78 % under `ccs_ceff` and -4.90 % under `prima`, and `dmp_ceff_elmore` on the NLDM tables is within the bound there too (not judged). 0 of 256 receiver models within 2 % of the lag; all listed | `overtime check ccs_sta --set release --draft-left-out` at commit 31c4aac and `overtime check all --set release` with the list of commit cdd20fd, both on the release build of commit a89d81f |
| kit median error at tt_025C_1v80 (signoff `reference`) | 9.36 % over the delays and slews of 5 cells (signoff's bound 25 %) | `signoff run signoff/ageing.toml` on the build |
| signoff | `SIGNOFF PASS`, with arcs 704 of 704 and faults 3 of 3 (4 of 4 with the receiver fault in the CI of commit fb2714a) | the same run |
| Id-Vg, worst error of 240 devices | 0.0001 mV through the controlled source at every model, 0.0951 mV through the model card (log-time, clkbuf_8 X5) | `overtime check idvg` on the build |
| requested shift, pMOS and nMOS | log-time 13.7 to 30.9 and 3.4 to 7.7 mV, power law 29.5 to 47.8 and 8.1 to 14.3 mV, baseline 50.1 and 15.0 mV | `overtime report devices --set sample` at commit f425c1e on the build (`reports/devices.md`) |
| card minus source, aged delay, median of 2252 points (five cells) | log-time +0.202 ps, power law +0.383 ps, baseline +0.463 ps | `overtime report methods --set sample --model M` at commit f425c1e on the build (`reports/methods_M.md`) |
| charge of the output-current vectors | 1243 vectors written (20 groups at eight corners), errors from -0.186 % to +0.147 % of C_load x VDD | `overtime check charge` on the sample build of commit f45c17a with the left-out list of commit 3e5c9d6 |
| vector thinning | none of the 1243 written vectors past either target (largest 1.000 % of peak and 0.200 % of the charge), at most 37 points | the same command |
| `receiver`, receiver model against the transistor pin at 864 playback points (108 a corner) | 0 of 128 models and 150 of 864 points within 2 % of the lag at both crossings; median point error -3.8 % to -4.4 % per corner; worst clkbuf_8 A rising, +56.1 % at the far threshold at tt_025C_1v80 (pin slew 1.205 ns behind 11.8 kohm). All 128 left out and listed | `overtime check receiver --draft-left-out FILE` on the sample build of commit 8d0f5bb; the CI of commit fb2714a found every listed error within its move tolerance |
| `overtime converge` | largest move 0.064 ps over 100 points | `overtime converge` at commit 8996315 (`reports/convergence.md`), rerun at commits 0259815 and bb46810 with every row the same |
| `overtime bench` | 8.29 s CPU for 49 points (0.169 s a point), 1.102x ngspice's 7.52 s of analysis; 20.67 s (0.422 s a point) on the same machine when every point ran its whole window | `taskset -c 7 overtime bench` at commit bb46810; `taskset -c 0 overtime bench` at commit 3f9a218 |
| CI on 2 cores (clean clone) | 1579 s at commit 11c5f87, green with `SIGNOFF PASS` and faults 4 of 4: characterisation 1133.2 s with the 854 unit tests beside it (81 s), `ccs_sta` 185.4 s of direct ngspice runs and 22.7 s of OpenSTA for 2169 points (one shielded point a group added), `receiver` 138.5 s. The characteriser and the sample set are those of commit fb85685, whose clean clone took 3326 s (build 2523.4 s, `ccs_sta` 337.4 s for 1923 points), so most of the difference is the machine's. Earlier runs are in git log | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in fresh clones of commits 11c5f87 and fb85685 |

Worst delay error of each calculator per corner, OpenSTA minus ngspice at the driver pin, over the corner's 648 to
650 points (the arc edge and the point's slew, c2, rpi and c1), by `overtime check all --set release` on the release
build of commit a89d81f with the points of commit 31c4aac. The groups left out are measured too, and every worst
point below is in one. The method explains why `prima` misses near the smallest loads and why `ccs_ceff` misses on
shielded nets (*overtime-ccs: method*, "CCS timing at unseen points").

| corner | `ccs_ceff` | `prima` |
|---|---|---|
| tt_025C_1v80 | +52.60 % (+107.74 ps), clkbuf_8 rise, 0.0144 ns, 101 fF, 2000 ohm, 404 fF | -1237.38 % (-218.02 ps), nor2_1 A->Y fall, 1.349 ns, 0.51 fF, 75 ohm, 0.07 fF |
| tt_125C_1v80 | +46.57 % (+85.63 ps), clkbuf_8 rise, 0.0129 ns, 89.7 fF, 1921 ohm, 359 fF | -1236.20 % (-317.89 ps), inv_1 fall |
| tt_125C_1v80_10y_logtime_source | +55.61 % (+132.94 ps), clkbuf_8 rise, 0.0168 ns, 136 fF, 1921 ohm, 544 fF | -1012.02 % (-300.52 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_logtime_card | +47.86 % (+91.18 ps), clkbuf_8 rise | -1529.23 % (-348.78 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_powerlaw_source | +52.19 % (+124.84 ps), clkbuf_8 fall | -1021.49 % (-301.79 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_powerlaw_card | +52.10 % (+111.86 ps), clkbuf_8 rise | -1154.11 % (-323.01 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_dcworst_source | +40.50 % (+48.71 ps), o21ai_4 A2->Y fall | -1129.09 % (-329.69 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_dcworst_card | +46.50 % (+99.72 ps), clkbuf_8 fall | -905.92 % (-300.81 ps), nor2_1 A->Y fall |
