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

The `ccs_sta` gate times every CCS group under OpenSTA's `ccs_ceff` and `prima` calculators at points the tables
never saw, each an input slew and a pi net (c2, rpi, c1), against a direct ngspice run of the same netlist, and then
times the written libraries themselves at every point. A group or an arc edge that misses max(5 %, 2 ps) is left out
of the written libraries and listed with its error (`params/ccs_left_out.toml`, `signoff/pending`), and a group left
out keeps its NLDM tables. The bound is judged, and claimed, only for pi nets inside the table's axes with rpi up to
2 kohm and c2 at least 0.2 of the total load. On more strongly shielded nets the written libraries can miss it, for
example under `ccs_ceff` with rpi at 4 kohm, and they carry no claim there (*overtime-ccs: method*, "CCS timing
at unseen points"). On shielded nets inside that range OpenSTA misses the bound on clkbuf_8's A->X, both edges at
every corner, on its CCS model under `ccs_ceff` and on its NLDM tables under both calculators (the tables agree with
ngspice at the lumped load; the reduction of the net to an effective capacitance misses). So the written libraries
carry clkbuf_8 without timing arcs, and o21ai_4 without its A1 and A2 falls and its B1 edges.

The receiver half of CCS (`receiver_capacitance1/2_rise/fall`) is extracted for every input pin and played back in
ngspice against the transistor pin. No receiver model keeps the pin's lag within 2 % yet, so none is written and all
are listed (`params/receiver_left_out.toml`).

The method, with every current figure and the run that made it, is *overtime-ccs: method* (`doc/method.md`), and
the review findings with what became of them are in `doc/review.md`.

## Set-up

The machine needs ngspice, OpenSTA's `sta`, Yosys, `signoff` and the sky130A kit in `$PDK_ROOT` (default
`/opt/pdk`).

    make          # characterise the sample set at every corner built so far into build/lib/sample/
    make test     # the unit tests beside the sample build, then `overtime check all`

Both create `.venv` on first use (Python 3.11 or later, the packages of `pyproject.toml`). `.ci/run` calls
`make test`, screens `signoff/pending` and runs `signoff`. `make SET=release` takes the release set.

## Sign-off

`signoff` is a tool of this machine that the project needs, not part of the project. Only a run whose last line
is `SIGNOFF PASS` is signed off. The release build of commit e898e73, with its listed groups and edges left out,
ends `SIGNOFF PASS` (*overtime-ccs: method*, "Current figures").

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

