# overtime-ccs

Ageing-aware CCS characterisation of sky130_fd_sc_hd cells with ngspice 45: Liberty files with NLDM tables
(`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) beside CCS driver models (`output_current_rise`,
`output_current_fall`), for fresh and, in later issues, ten-year-aged corners. Every number in a written library
comes from this project's own ngspice runs; the kit's Liberty is read only for its header values, index grids,
arc list, pin directions, functions, areas and `max_capacitance`.

The method, its budgets and its checks are described in the architecture (*overtime-ccs: architecture*) and its
review (*Design review of the architecture, first round*); the project's answers to both reviews are in
`doc/review.md` and `doc/design_review.rst`.

## Set-up: two commands

On a fresh machine with the chip tools (ngspice, OpenSTA's `sta`, Yosys, `signoff`, the sky130A kit in
`$PDK_ROOT`, default `/opt/pdk`):

    make          # the main job: characterise the sample set at every corner built so far -> build/lib/sample/
    make test     # the tests: unit tests, then the sample build and the project's own checks (.ci/run calls it)

Both create `.venv` (Python >= 3.11; numpy, scipy, pandas, matplotlib, liberty-parser 0.0.29 and pytest from
PyPI) on first use. `make SET=release` characterises all nine cells (not signed off yet: see `signoff/pending`).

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
| `overtime characterise [--set S] [--corner C] [-j N]` | kit reading, netlists, one deck per table, Liberty | `build/models/tt.spice`, `build/netlists/CORNER/CELL.sp`, `build/lib/S/CORNER/CELL.lib`, `build/lib/S/merged/CORNER.lib` |
| `overtime check charge\|map\|pending\|all` | the project's own checks | reports on stdout; `build/map/` |
| `overtime converge` | convergence study of the simulation settings | table on stdout (kept in `reports/convergence.md`) |
| `overtime bench` | overhead benchmark on one table (not a timed test) | figures on stdout |

Modules by step: `overtime/kit.py` (kit Liberty header, grids, arcs, functions; cell subckts; trimmed model
include), `overtime/spice.py` (deck rendering, ngspice runs, raw reader, cache, pool), `overtime/measure.py`
(delay, transition, output-current vector, input-pin charge), `overtime/characterise.py` (tables, side states,
pin capacitance), `overtime/liberty.py` (writer and reader), `overtime/interp.py` (bilinear interpolation),
`overtime/checks/` (charge, map, pending). Deck templates are in `decks/` (`arc.sp` with one `arc_point.sp`
block per point); settings with units in their names in `params/characterise.toml`.

How a table is made: one ngspice process per (corner, cell, arc, output edge, side state) runs every
(input_net_transition, total_output_net_capacitance) point of the kit's grid in its `.control` block, changing the
input ramp and the load with `alter`. The input is a straight ramp whose 20-80 % time is the index slew (full ramp
= slew / 0.6 x slew_derate); the load hangs on the output through a zero-volt source, whose current is the output
current. `.meas` gives delay (50 % to 50 %) and transition (20 % to 80 %, divided by `slew_derate_from_library`).
Each `output_current` vector starts where the output comes back through its starting level after the dip that the
input's feed-through (Miller) charge pushes it into (at the input ramp's start when there is none), and ends where
the output has moved 99.9 % of the swing, thinned to at most 48 points so that the running charge stays within 0.2 % of the whole and the current
within 1 % of its peak where the point budget allows; `reference_time` is the input's 50 % crossing. Starting
after the dip, not at the ramp's start as the architecture first had it, keeps the output at 0 % moved at the
first point (design review R6) and makes the charge, so the voltage that OpenSTA integrates from 0 V, rise from
there: with vectors from the ramp's start, OpenSTA 3.1.0's `prima` calculator gave negative delays (-214 % to
-87 % against ngspice over 24 points of a driver + pi-net probe); with this start, -8.1 % to +1.8 %, and
`ccs_ceff` -0.7 % to +3.4 % (probe runs on the tt_025C_1v80 library of this commit's settings; not a gate yet,
see `signoff/pending`).
Pin `capacitance`, `rise_capacitance`, `fall_capacitance` are the charge into the pin over the input's full swing
divided by VDD, at the grid point (slew index 3, load index 0), averaged over the arcs of that pin; since the
charge between two settled states does not depend on the direction of travel, rise and fall come out nearly
equal (inv_1 A: 2.054 and 2.038 fF at tt_025C_1v80). An arc without `when` takes, per grid point, the slowest of
the side states that sensitise it with its sense, and that state's current.

Runner: a cache in `build/cache/KEY/` keyed by the SHA-256 of the rendered deck, the content of every included
file, the ngspice version, the run folder's `.spiceinit` (one thread per run) and the source of the code that
reduces raw files; raw files are deleted after
reading. A failed run is retried at most twice with the option changes listed in `overtime/spice.py`
(`RETRY_OPTIONS`), then it is an error; a table whose output has not finished its edge inside the window is re-run
with a 4x longer window at most twice. A failed run is never cached and never yields a number. The pool has one
run folder per worker and returns results in the jobs' order.

## Figures and the runs that made them

All on this machine (8 cores), ngspice-45, 2026-12-19.

| figure | value | run |
|---|---|---|
| kit median error at tt_025C_1v80 (signoff `reference`, plain netlist, bound 25 %) | 12.06 % (1960 delays and slews of 5 cells) | `signoff run signoff/ageing.toml` inside `.ci/run` on a clean clone of commit b94460a |
| signoff | `SIGNOFF OPEN`: lock, logic (10 of 10), arcs (176 of 176), reference pass; open: the six aged corners (not built) | same run |
| charge check | 1960 vectors; errors from -0.40 % to +0.59 % of C_load x VDD (bound 2 %); 24 points per vector (median), 48 at most | `overtime check charge` in the same run |
| convergence | largest move 0.172 ps for a 4x smaller step and 10x smaller reltol (limit 0.2 ps) | `overtime converge`, `reports/convergence.md` |
| CI on 2 cores | see below | `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME |
| overhead | see below | `overtime bench` |

CI time on 2 cores: 237 s wall (5 min 45 s user CPU) for the whole `.ci/run` (venv and packages, 93 tests,
sample characterisation at both fresh corners, charge, map and pending checks, `signoff run`), with
`git clone . /tmp/ci2 && cd /tmp/ci2 && HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, commit b94460a.
Each fresh corner took 75 to 80 s of it.

Overhead (architecture section 12, a benchmark, not a timed test), `taskset -c 5 overtime bench` at commit 874746a,
one table of xnor2_1 (A to Y negative_unate, output fall, B=0, 49 points) at tt_025C_1v80, uncached:

| way | CPU | against ngspice's own analysis time |
|---|---|---|
| one process per table, trimmed models, `alter` per point | 7.07 s (0.144 s a point; Python's reduction 0.17 s) | 1.05x (ngspice printed 6.74 s of analysis; budget 1.3x) |
| one process per point, full `.lib sky130.lib.spice tt` | 266 s, extrapolated from 5 of the 49 points (4.8 to 6.4 s each) | 37.7x the way above |

The delays and transitions of both ways agree to 0.0001 ps at the five points. ngspice prints its analysis time as
elapsed time, so on a loaded machine the ratio reads low; the figure above was taken on one pinned core while
other work ran on other cores. With a `reset` per point instead of `alter`, the same table took 1.97x (the
circuit is expanded again at each reset, about 60 ms a point).

## Tests

`make test` runs pytest on `tests/` (kit reader and its errors with the made-up kit `nokit`, functions and side
states, the trimmed model include against the full `.lib tt` section, interpolation off the grid and in the last
interval, the charge check just past 2 % both ways and on garbled and missing vectors, the cache and its corrupt
entries, the runner's failures and retries, the slowest-state pick in both orders, the Liberty writer read back,
the map check, the pending screen, and second simulations: a delay and a transition against a single-point deck
without the loop, a vector's charge against C x VDD by hand, a pin capacitance against an RC-delay measurement),
then characterises the sample and runs `overtime check all`.

## Not built yet

See `signoff/pending` for the specification's rows; the checks `idvg`, `ccs_sta`, `paths`, `receiver` and
`formulas` of the architecture are not built yet (issues 3, 5 and 7) and so cannot stand on the pending list as
rows: they are gates, which never stand there.
