# overtime-ccs: method

We characterise a cell by simulating it in ngspice at every point of each of its Liberty tables and writing what
we measure there. One ngspice process fills one table. It loads the cell once and steps through the table's
(input_net_transition, total_output_net_capacitance) points, and each point gives a delay, a transition, an
output-current vector and the charge into the input pin. An aged corner differs from a fresh one only in its
netlist, which the ageing flow writes before characterisation. The characteriser takes a folder of netlists and
knows nothing of ageing.

Every number in a written library comes from our own ngspice runs. A run that fails gives an error, never a
default value. The stress coefficients of the ageing flow are assumed and not calibrated to sky130.

## Corners and cells

The corners are the `[[corner]]` entries of `params/characterise.toml`.

| corner | kind | temperature | VDD | stress model | injection |
|---|---|---|---|---|---|
| `tt_025C_1v80` | fresh | 25 C | 1.8 V | | |
| `tt_125C_1v80` | fresh (mission corner) | 125 C | 1.8 V | | |
| `tt_125C_1v80_10y_logtime_source` | aged | 125 C | 1.8 V | log-time | controlled source |
| `tt_125C_1v80_10y_logtime_card` | aged | 125 C | 1.8 V | log-time | model card |
| `tt_125C_1v80_10y_powerlaw_source` | aged | 125 C | 1.8 V | DC power law | controlled source |
| `tt_125C_1v80_10y_powerlaw_card` | aged | 125 C | 1.8 V | DC power law | model card |
| `tt_125C_1v80_10y_dcworst_source` | aged | 125 C | 1.8 V | all-DC baseline | controlled source |
| `tt_125C_1v80_10y_dcworst_card` | aged | 125 C | 1.8 V | all-DC baseline | model card |

The aged corners are ten years of the mission profile at the mission corner. The kit ships tables only for
tt_025C_1v80, which is why we build that corner too. It is where `signoff` compares our delays and slews with the
kit's.

The cell sets are listed in `signoff/cells-sample.toml` and `signoff/cells-release.toml`. The sample set, which CI
builds, holds xnor2_1, clkbuf_8, inv_1, nand2_1, nor2_1 and o21ai_4. o21ai_4 is there so that an arc with several
side states is built on every landing (see "Side states"). The release set adds a221oi_1, whose 42 state tables a
corner CI's hour cannot hold at eight corners. mux2i_2 and fa_1, the rest of the specification's list, have arcs
that are not unate and join the release set when those are built. inv_1, nand2_1 and nor2_1 are there so that
Yosys's ABC can map a design with the written libraries alone.

Each corner has its netlists in `build/netlists/CORNER/CELL.sp`. At a fresh corner this is the kit's `.subckt`
copied unchanged, at an aged corner the netlist of the ageing flow. The decks include exactly these files, and
`signoff` simulates the same ones. The device models come from a trimmed include, `build/models/tt.spice`, which is
cut from the kit at run time. It holds the `.param` lines of the kit's `tt` section, its parameter files,
`models_global.spice` and the subcircuits of the device types that the cells use. We do this to avoid loading the
whole `tt` section in every process. A test compares one transient on the trimmed include with the same transient
on the full section.

## The arc deck

One deck fills one table, that is one (corner, cell, arc, output edge, side state). `decks/arc.sp` holds the
circuit and a `.control` block with one `decks/arc_point.sp` block per grid point. The cell's supplies are at VDD
and 0 V, and its side inputs are held at the side state by DC sources. The related pin is driven by the PWL source
`Vin`, and the output drives `Cload` through `Vout`, a 0 V source whose current is the output current (positive
into the load). Each point changes the load and the ramp with `alter`, runs `tran`, measures delay and transition
with `meas` and writes its raw file. A rendered deck can be run by hand with `ngspice -b deck.sp`.

We use `alter` and not a `reset` per point. A reset expands the circuit again at every point, about 60 ms a
point, and the benchmark table took 1.97x ngspice's analysis time that way (an earlier measurement, not rerun
since). Each run uses one thread (`set num_threads=1` in the run folder's `.spiceinit`).

**Input ramp.** The input is a straight ramp that starts at `tstart_ps`, after the DC operating point has settled.
Its time between the kit's slew thresholds for the input edge equals the index slew, so the full ramp lasts
slew / (upper - lower threshold) x `slew_derate_from_library`. With the kit's 20 and 80 % thresholds this is
slew / 0.6 x derate.

**Window and step.** Each point estimates its output time constant from its load as
tau = `tau_at_max_capacitance_ps` x (load + `cap_offset_fF`) / `max_capacitance` of the output pin. The window ends
`window_factor` x tau + `margin_ps` after the ramp's end. The largest internal step follows the output edge, whose
time scale is the larger of tau and `step_ramp_fraction` of the full ramp. That time scale is divided by
`steps_per_event` and floored at `tmax_floor_ps`. A slow ramp into a light load still gives an output edge much
faster than the ramp, which is why the step does not follow the ramp alone. The values come from the convergence
study, and `reports/convergence.md` lists the rules that were tried.

**Early end.** Every point except the pin-capacitance point ends at an ngspice `stop when` condition, once the
input ramp has ended and the output has moved `stop_moved_frac` of its swing. That is 99.95 %, beyond the 99.9 %
where the output-current vector ends. The window above becomes a ceiling of `stop_ceiling_windows` (4) windows,
because the estimate is short for the lightest loads of two-stage cells, whose first stage sets the edge, and a
longer ceiling costs nothing once the point stops. A retry lengthens it further. Note that a stop condition stays in force for every later `tran` of the process, so each point clears the
previous point's condition (`delete all`) before setting its own. The pin-capacitance point runs its whole window
with no stop, because a stop at 99.95 % of the output would cut the pin's charge short. clkbuf_8's A pin on a
falling input at tt_025C_1v80 has drawn 6.115 fC at such a stop against 6.151 fC settled, 0.59 % short, which is
more than the settle test allows (`pytest -s tests/test_stop.py -k cut`). The settle test of that point also needs
the tail of the window. The early end moves no value. Every file of the sample build of commit 6150ee0 (Liberty,
`points.csv`, `thinning.csv`), every aged netlist and every `shifts.json` came out byte for byte the same as the
build of commit b4470d9, which ran every point to its window's end, apart from the commit stamp.

**Options.** We integrate with Gear, because trapezoidal integration rings on the smallest loads (alternating
+-1 uA on 0.5 fF after the edge).

| parameter (`params/characterise.toml`) | value | use |
|---|---|---|
| `options` | `reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 method=gear` | `.option` line of every deck |
| `tstart_ps` | 20 | start of the input ramp |
| `tau_at_max_capacitance_ps` | 1100 | output time constant at the pin's `max_capacitance` |
| `cap_offset_fF` | 3.0 | added to the load in the estimate of tau |
| `window_factor` | 12 | window after the ramp's end, in units of tau |
| `margin_ps` | 100 | added to the window |
| `steps_per_event` | 240 | steps across the output edge's time scale |
| `step_ramp_fraction` | 0.2 | share of the full ramp in that time scale |
| `tmax_floor_ps` | 0.05 | smallest largest step |
| `stop_moved_frac` | 0.9995 | output movement at which a point stops |
| `stop_ceiling_windows` | 4 | ceiling of a point that stops, in windows |
| `window_retry_factor` | 4 | window lengthening of each retry |
| `window_retries` | 2 | retries of a short point |

## Delay, transition and reference time

`meas` gives the delay from the input's crossing of `input_threshold_pct` to the output's crossing of
`output_threshold_pct`, and the transition between the output edge's slew thresholds. The thresholds are the kit
header's, taken for each edge. The transition is written divided by `slew_derate_from_library`.

`reference_time` of an output-current vector is the time at which the input reaches its delay threshold. We take
it from the ramp itself. A rising input reaches it after `input_threshold_pct` of the ramp, a falling input after
100 % minus `input_threshold_pct`. The simulated input must cross its threshold within 0.01 ps of that time, or the
point is an error. This catches a point whose `alter` of the ramp did not take effect and which would carry another
point's edge.

## Output-current vectors

A vector starts where the output comes back through its level at the ramp's start, after the dip that the input's
feed-through (Miller) charge pushes it into. When the output dips more than once before its 50 % crossing, the
vector starts after the last dip. When there is no dip, it starts at the ramp's start, where the output must have
moved less than `start_moved_frac` of the swing. The vector ends where the output has moved `end_moved_frac`. Its
current is positive into the load on a rising output and negative on a falling one.

We start after the dip because OpenSTA integrates the current over the load from 0 V at the first point and forces
the last point to VDD. From the dip's end, the charge and so the voltage it rebuilds only grows from 0 % moved.
A later start costs `ccs_ceff` accuracy directly. On inv_1's rising output at slew 1.07537 ns and 124.586 fF (a
grid point, lumped load), cutting the vector where the output has moved 0.2, 0.5, 1 and 2 % moved `ccs_ceff` from
0.0 % to +0.3, +0.7, +1.4 and +2.9 % against ngspice (see "CCS timing at unseen points").

The vector is thinned to at most `max_points` time points. While the running charge of the thinned current is
more than `area_tolerance` of the whole charge away from that of the full run anywhere, the segment inside which
that error swings furthest is split at its point of largest deviation. We look inside the segment and not only at
its ends, because a chord across a sharp bend leaves errors of both signs that cancel at its ends. Once the charge
is within its target, the segment with the largest current deviation is split, until the current is within
`tolerance_of_peak` of its peak everywhere. The running charge comes first because it is what an STA tool turns
into the output voltage. A vector that reaches `max_points` without meeting both targets is written as it stands.
`thinning.csv` records its points and both remaining errors, `overtime check charge` prints the largest errors
and the counts, and `signoff/pending` lists the vectors that miss.

| parameter (`params/characterise.toml`, `[current]`) | value | use |
|---|---|---|
| `start_moved_frac` | 0.001 | largest movement of the output at the ramp's start |
| `end_moved_frac` | 0.999 | movement at which the vector ends |
| `max_points` | 48 | time points of a vector |
| `area_tolerance` | 0.002 | running-charge target, of the whole charge |
| `tolerance_of_peak` | 0.01 | current target, of the peak current |

## Pin capacitance

The `capacitance`, `rise_capacitance` and `fall_capacitance` of an input pin are the charge into the pin over its
whole edge, divided by VDD. The charge is the `Vin` current integrated from the ramp's start to the end of the run,
by which the circuit has settled. It is taken at one grid point, slew 0.122474 ns and load 0.0005 pF, which are
the kit grid's fourth slew and first load and which every refined axis keeps. Every run into that pin at that point
counts, over all arcs and side states, and the charges are averaged. `rise_capacitance` comes from rising inputs
and `fall_capacitance` from falling ones, and `capacitance` is their mean.

We count the charge after the ramp as well. The stage that drives the pin is a real driver, not an ideal ramp, and
it delivers all of that charge through its output while its output is still approaching the rail. In a two-stage
cell such as clkbuf_8, the second stage's Miller charge is drawn late, after an ideal ramp has ended, and cutting
the charge at the ramp's end made clkbuf_8's A pin 5 % (rise) and 13 % (fall) light. The charge between two
settled states does not depend on the direction of travel, so rise and fall come out equal to within the run's
accuracy.

The pin has settled when the last `tail_fraction` (0.1) of the time after the ramp's end carries at most
`settled_tolerance` (0.001) of its charge. A point that has not settled is short and is run again (see "Runner").

A second simulation checks the method. `tests/test_second_simulation.py` drives pin A from a 1 ps step through
40 kohm and integrates the resistor's current until the circuit has settled. inv_1 gives 2.0564 fF on both edges
against 2.0564 fF written, and clkbuf_8 gives 3.4173 fF against 3.4172 fF (rise) and 3.4173 fF (fall) written.
All agree within 0.01 %, and the test allows 2 %. These figures come from `pytest -s
tests/test_second_simulation.py` at commit 8996315, rerun at commit 0259815 with the same printed figures.

A single number cannot carry when in the edge the charge is drawn. In the same run, the pin's 50 % crossing behind
40 kohm on a rising input is 56.08 ps (inv_1) and 94.60 ps (clkbuf_8) with the cell, against 57.02 and 94.74 ps
with a linear capacitor of the written value. On a falling input it is 45.77 and 73.15 ps against 57.02 and
94.75 ps, because a falling input sees less charge before its 50 % point. `receiver_capacitance1_*` and
`receiver_capacitance2_*` carry that split (see "Receiver capacitances"). OpenSTA's NLDM delay calculators use the
pin capacitance.

## Receiver capacitances

CCS describes an input pin by two capacitances per input edge. `receiver_capacitance1_rise` (or `_fall`) is the
charge into the pin from the start of the input ramp to its delay threshold, divided by that voltage step.
`receiver_capacitance2_*` is the charge from the delay threshold to the far slew threshold, divided by that step.
The far threshold is the upper slew threshold on a rising input and the lower one on a falling input, so C1 is the
first part of the edge in time on both edges and a falling input's C1 covers VDD down to 50 %. Both come from the
`Vin` current of the arc runs at every grid point (`overtime/measure.py::receiver_caps`), in the side state that
made the point.

The pin-level tables are indexed by `input_net_transition` alone. Each is the column at the capacitance point's load
(0.0005 pF) of one arc table of that pin and input edge. Where several arc tables qualify, we take the one with the
largest mean C1 + C2 in that column, which is the heaviest load for the driver. `receiver.csv` beside the per-cell
libraries records the arc table, the load and the side state of every point of every pin table. An arc table whose
C1 or C2 differs from its pin's table by more than 2 % (the receiver check's bound) anywhere on its grid also gets
its own tables in its `timing()` group. They are indexed like `cell_rise` and named by the input edge, so inv_1's
`cell_rise` group carries `receiver_capacitance1_fall`. On the sample build every one of the 20 arc tables of a
corner differs by more than that, because the Miller charge through the output depends on the load.

As an example, inv_1's pin A at tt_025C_1v80 has a rising C1 of 1.58 fF at 10 ps, growing to 2.37 fF at 1.5 ns,
and a rising C2 of 2.04 to 2.57 fF. The falling C1 stays between 1.53 and 1.66 fF, and the falling C2 grows from
1.77 to 2.82 fF.

## Receiver playback

OpenSTA 3.1.0 reads the receiver groups, but its delay calculators use the pin capacitance, so we play the model
back in ngspice (`overtime check receiver`, `decks/receiver.sp` and `decks/receiver_model.sp`). The transistor pin
(the cell's netlist, with the side state and the output load) and the model (a capacitor of C1 until its node
crosses the delay threshold and C2 after it) are driven by the same ramp source through the same series resistance
Rs. We compare the lag that the pin adds, which is the node's crossing minus the source ramp's own crossing (the
crossing with no pin), at the delay threshold and at the far slew threshold. The model's lag must be within 2 % of
the transistor pin's at both.

A small lag would hide a bad model inside any bound on absolute time, since a 2 fF pin behind 1 kohm adds only
about 2 ps. Rs is therefore 40 ps over the pin's smaller capacitance, rounded up to three digits (19.5 kohm for
inv_1's A), and a transistor lag under 20 ps at the delay threshold is an error of the check. C1 and C2 are looked
up at the slew that the transistor pin saw behind Rs (its slew-threshold time over the slew derate), not at the
source's slew, linearly in slew and load as an STA tool interpolates. A slew or load outside the table's axis is an
error.

A pin table is played at three source slews, in the first, middle and last interval of its slew axis, with the
load and side state it was taken at. A timing-level table is played at (last slew, first load), (first slew, last
load) and (middle slew, middle load) intervals, with that load on the arc's output and the side state of the
nearest grid point. Every point sits at 0.37 of its interval on a log scale, which is never a grid point or an
interval midpoint. A table read with `index_1` and `index_2` transposed reads other values there, or a slew outside
its axis, so it fails. The transistor runs take a largest step of RC / 50 and the model runs RC / 1000, because the
model's step in capacitance at the threshold is integrated less accurately than the pin's smooth charge. At
tt_025C_1v80, on the 108 points of the build of commit 8d0f5bb, a 16 times smaller step moved the transistor lags by
at most 0.02 % and a 4 times smaller step the model lags by at most 0.03 %. That study ran the check's own jobs with
the two settings changed and is not repeated in CI.

### What the playback found

None of the 128 receiver models of the sample build (16 input pins and edges at eight corners) meets the bound, and
150 of the 864 points do (`overtime check receiver` on the build of commit 8d0f5bb). The median point error per
corner is -3.8 % to -4.4 %. The worst model at every corner is clkbuf_8's A rising at its slowest pin-level point.
At tt_025C_1v80, behind 11.8 kohm at a pin slew of 1.205 ns, the pin lags 49.47 ps at 50 % and 28.72 ps at 80 %,
and the model lags 42.24 ps (-14.6 %) and 44.84 ps (+56.1 %).

The misses grow with the slew. When the ramp is slow against RC, the node follows the source and its lag at a level
is Rs times the pin's capacitance at that level, not the average over half the edge. The pin draws most of the
stage's Miller charge in a narrow input range around the switching point, so its capacitance near 50 % is far above
C1, and C2 (which averages that peak with the flat top of the edge) overstates the capacitance near the far
threshold. When the ramp is fast against RC, the lag reflects the charge drawn, and the model is closer. The
charge-based C1 and C2 are Liberty's definition, so we do not refit them to the lag. Every model is left out of the
written libraries and listed (`params/receiver_left_out.toml`, `signoff/pending` rows
`overtime:receiver_capacitance:CORNER/CELL/PIN/EDGE`), and `merged_full` keeps them for the check. The check fails
when a listed model now meets the bound, or when its worst error moves by more than 0.02 points of per cent (or
0.1 % of the value listed), so a change to the extraction, the lookup or the writer is seen.

## Side states

An arc is simulated in every state of the other inputs that sensitises it with its `timing_sense` and, for an arc
with `when`, satisfies the `when`. The kit writes the arcs of its multi-input cells without `when`, so such an arc
holds the slowest of its states, point by point. a221oi_1 has three states for each of A1, A2, B1 and B2 and nine
for C1. o21ai_4 has three for B1 and one each for A1 and A2.

Each NLDM table takes its own largest over the states at every grid point. `cell_rise` and `cell_fall` take the
largest delay, and `rise_transition` and `fall_transition` take the largest transition, which can belong to another
state. Each table is then the maximum of one smooth surface per state, so it does not step where two states of
nearly equal delay but different transitions swap places. The `output_current` vectors, the
timing-level C1 and C2 and the pin-level receiver tables come from the state with the largest delay at that point,
because a vector, its reference time and its receiver model describe one simulated edge and cannot be pieced
together from two. Note that where the two states differ, the NLDM transition can be larger than the slew of the
edge that the vector describes. Of equal values the first state in the cell's order is taken.

Running every state on the whole grid would cost a221oi_1 42 state tables a corner, so the states are screened
first (`overtime/characterise.py::screen`). Every state of a table with more than one state runs at the grid's four
corner points and its centre (the lower middle index of an axis with an even count). A state is kept when its delay
or its transition is the largest at one of those points, or within 0.2 ps of the largest there. The 0.2 ps is the
convergence limit of the step study (`[side_states] keep_within_ps`), because a smaller gap is within the
simulation's own resolution. The kept states fill the whole grid, and the tables take their largest values from
them alone. A table with one state is not screened. A delay or transition that is missing or not a number, or a
state without a screen result, is an error. Arcs that are not unate are not built yet.

Each corner's folder holds two files that record the choice, beside the arc's own columns (cell, pin,
related_pin, timing_sense, when, edge):

| file | one row per | columns |
|---|---|---|
| `points.csv` | written table point | index_1, index_2, state (largest delay, also the state of the vector and of C1 and C2), delay_s, transition_s, transition_state (largest transition) |
| `screen.csv` | state and screened point of a table with more than one state | arc, state, index_1, index_2, delay_s, transition_s (as written, over the slew derate), kept (yes or no, for the whole grid) |

The screen sees five points. A state that is the slowest only between them, in delay or in transition, by more
than 0.2 ps over every kept state, is not caught by the screen, and the table is then too fast there. Grid
refinement simulates its points between the grid points in the kept states too, so it cannot find such a state. The
`ccs_sta` gate runs every state at its unseen points, not only the kept ones, and takes the slowest as its
reference. A dropped state that is slower in delay at one of those points by more than the gate's own bound shows
there as a miss, on the CCS model where the group is kept and on the written library's NLDM tables where it is left
out. The written library is timed at two corners in CI and at every corner in the release run, so at the other
corners CI sees such a state only on groups that keep their CCS model. The gate prints the slew error without
judging it, so a dropped state with a larger transition does not fail it. The release study below looks for both on
a few tables.

### What the screen saves and risks

`overtime report screening --set release` writes `reports/screening.md`. For each multi-state cell of the set it
takes the table with the most states (the first such arc in the cell's order, both output edges), which in the
release set is a221oi_1's C1->Y with nine states and o21ai_4's B1->Y with three. It runs every state at every point
of those grids at every corner of `params/characterise.toml`, and compares each state's delay and transition with
the table's own value as the build wrote it in `points.csv`. It lists every point where a state that the screen
dropped exceeds the table by more than 0.2 ps, with its corner, cell, arc, edge, point, state and excess, and it
counts the points where a dropped state exceeds the table at all. It also gives each corner's screen counts from
`screen.csv`. A build whose written table is not the largest of its kept states was made by another rule, and the
study stops on it. `--corner` narrows the corners, and `--cell CELL --arc ARC` studies one arc instead. The study
covers only those tables. The other multi-state tables (a221oi_1's A1, A2, B1 and B2 arcs) rest on the screen
alone for the transition and on the screen and the `ccs_sta` gate for the delay.

On the release build of commit 40bfd0b (`reports/screening.md`), the study ran 192 state tables over the eight
corners: a221oi_1's C1 arc with 49 points on the rising output and 156 on the falling one, and o21ai_4's B1 arc with
144 and 132. No dropped state exceeded the written table at any point, in delay or in transition, so none is
listed. The screen kept four of C1's nine states on the falling output at tt_025C_1v80 and one state in every other
table studied, and it ran 669 state points there against 1404 for every state. Over the release build the screen
runs 240 state points a corner on the 12 tables with more than one state. It keeps 17 of their 48 states at
tt_025C_1v80, which fill 1909 state points against 4701 for every state, and 14 at each 125 C corner (1441 state
points). The old rule, which kept states by their delay alone, kept 17 and 12 on the release build of commit
70fc50f, so at the 125 C corners two states a corner are kept for their transition alone.

The old rule made some transition tables step. a221oi_1's A1->Y fall at tt_025C_1v80 kept two states whose delays
lie within 0.6 ps at the lightest loads. At slew 0.01 ns the state with B1 high had the largest delay at 0.5 fF
with a 34.17 ps transition, and the state with B1 low from 0.574 fF on with 28.05 ps, so the transition table
followed the delay's state from one to the other. Interpolation between those loads missed the fall_transition at
the midpoint by 3.39 ps, past the 2 ps bound. A2->Y fall did the same. These figures are from `overtime refine` at
commit 7db98af. Under the new rule the fall_transition takes the larger of the two at every point, and the step is
gone. The between-point check on the committed axes of all ten a221oi_1 tables at both fresh corners,

```
overtime refine --set release --cell sky130_fd_sc_hd__a221oi_1 --corner tt_025C_1v80 --corner tt_125C_1v80 --check-only
```

found no point past half the bound in any of them (5935 and 4210 state points, 274 s on 8 cores, on the release
build of commit 40bfd0b), so the two tables left the pending list.

## Written libraries

The libraries are written per cell and corner to `build/lib/SET/CORNER/CELL.lib`, and all cells of a corner
together to `build/lib/SET/merged/CORNER.lib`, because Yosys's ABC cannot use several one-cell libraries. The header
takes the kit's units, thresholds, slew derate and `default_max_transition` and the corner's operating conditions.
Beside VPWR, VGND, VPB and VNB, the `voltage_map` also names `VDD`, because OpenSTA's CCS delay calculators look
the supply up by that name. Output pins carry the kit's `max_capacitance` and `max_transition`. Each corner's
folder also holds `thinning.csv`, one row per output-current vector, and `points.csv`, one row per table point with
its delay and transition and the side states they came from (see "Side states").

Groups on the left-out list `params/ccs_left_out.toml` (see "CCS timing at unseen points") are not written into
the corner's per-cell and merged libraries, and `thinning.csv` has no rows for them. The NLDM tables of those arcs
stay, unless the same file lists the arc edge itself. Such an edge loses its `cell_rise` and `rise_transition` (or
the fall pair), its `output_current` group and its receiver tables, and an arc with both edges listed has no
`timing` group at all. Receiver models on `params/receiver_left_out.toml` (see "Receiver playback") are written at
neither level. Two more merged libraries serve the checks alone. `build/lib/SET/merged_full/CORNER.lib` holds every
group and edge of the corner (`ccs_sta` and `receiver`), and `build/lib/SET/merged_nldm/CORNER.lib` every edge with
no `output_current` group (`ccs_sta`).

## CCS timing at unseen points

The `ccs_sta` gate times a driver with OpenSTA at points the tables never saw and compares its delay at the driver
pin with a direct ngspice run of the netlist the library came from. A point is an input slew off the table grid and
a pi net on the output: c2 at the driver pin, rpi, and c1 at the far end. The bound is judged, and claimed, for pi
nets inside the table's axes with rpi up to 2 kohm and c2 at least 0.2 of the total load, the range the points are
drawn from (`rpi_max_ohm`, `c2_share_min`). On more strongly shielded nets the written libraries can miss it, for
example under `ccs_ceff`, and carry no claim (see "What the gate found"). `overtime unseen` draws the points once
into `tests/cases/unseen/points.toml`, with the settings of `params/unseen.toml`. Every (corner, cell, arc, output
edge, side state) gets `points_per_arc` points from its own generator, seeded by the settings' seed and the group's
names, so adding a cell or a corner moves no other group. The first four lie one in each corner cell of the grid:
the first or the last slew interval, with the total load in the first or the last load interval. The others lie
anywhere inside the axes. Slew and total load are log-uniform. c2 is never below `index_2[0]` and c2 + c1 never
above `index_2[-1]`, because OpenSTA's CCS calculators fall back to the NLDM tables outside the axes. In the two
light-load cells c2 may take up to 0.95 of the total load, since refinement can narrow the first load interval until
c2 >= `index_2[0]` no longer fits at 0.8 (inv_1's first interval runs from 0.5 to 0.918 fF). A corner cell that
still cannot hold a point is a draw error that names the group, and the point is never drawn elsewhere. rpi is
log-uniform from 50 ohm to 2 kohm. After them every group gets `shielded_points_per_arc` shielded points, at the end
of that range where the far capacitance is most shielded from the driver: a slew in the first slew interval, a total
load in the last load interval, c2 at `c2_share_min` of it and rpi at `rpi_max_ohm`. The drawn points seldom put a
fast input, a heavy load, a small c2 share and a large rpi together, and there a reduction of the net to one
effective capacitance is hardest. Then come the top points, one for each rpi of `top_rpi_ohm` (1, 1.5 and 2 kohm): a
slew in the first slew interval, a total load of `top_load_fraction` (0.975) of `index_2[-1]`, and c2 at
`c2_share_min` of it. The shielded point draws its load over the whole last interval at one rpi, but a strong
driver's reduction error grows with the load up to the top of the interval and can peak below `rpi_max_ohm`
(clkbuf_8's fall in "What the gate found"). At 0.975 the load stays clear of the 2 % around `index_2[-1]`, and a top
load that is not off the grid inside the last interval is a draw error that names the group. A slew or total load
within 2 % of a grid index or an interval midpoint is drawn again, so that no point is one that a table or grid
refinement simulated. The check refuses a committed point that has come onto today's grid, and `overtime refine`
selects the points on its new axes before it writes `params/axes.toml`, so a refinement never leaves a drawn point
on the grid. When the selection fails, refinement writes nothing and names the command that draws the points on the
new axes.

Four points a group (first slew interval, last slew with last load, and two anywhere) left a slow input into a light
load unsampled. A held-out draw of 48 pi-net points over the eight corners, timed on the libraries of commit
29b2359, found `prima` outside the bound at two points on groups that the gate had kept: inv_1's rise at
tt_125C_1v80 (1.453 ns, c2 1.70 fF, 67.4 ohm, c1 1.06 fF, +9.5 %) and nor2_1's B fall with A = 0 at
tt_125C_1v80_10y_powerlaw_source (0.343 ns, 29.6 fF, 89.2 ohm, 3.40 fF, +5.6 %). A held-out draw of 56 points on the
release build of commit 1793c57 found the written library outside the bound at o21ai_4's B1 rise at tt_025C_1v80
(0.01055 ns, 3.58 fF, 1350 ohm, 9.39 fF), where the group was left out and the NLDM tables gave +8.3 %. A review on
the sample build of commit a89d81f found the written libraries outside the bound on six shielded nets (c2 at 0.2 of
the load, rpi from 1.5 to 2 kohm, inputs below 20 ps): clkbuf_8's `output_current_rise` under `ccs_ceff` at four
corners, its `output_current_fall` at tt_125C_1v80_10y_logtime_source, and o21ai_4's B1 rise on its NLDM tables at
tt_125C_1v80_10y_logtime_card. A review on the sample build of commit e898e73 found clkbuf_8's fall on its NLDM
tables outside the bound at the six corners that wrote it, at a 15.2 ps input into c2 at 0.2 of `index_2[-1]` behind
1.5 kohm. That net, the same net at 2 kohm, and 0.85 and 0.5 of its load at 1.5 kohm make four points at each of the
six corners. These 33 stand in `tests/cases/unseen/review.toml` as fixed review points, judged with their group's
drawn points. Review points keep the axis and pi-net rules but not the off-grid rule, because a later refinement may
put a midpoint beside them and they cannot be drawn again. A review point that names a corner, cell or group the
project does not have is an error, so that a misspelt one cannot drop out of the gate.

| parameter (`params/unseen.toml`) | value | use |
|---|---|---|
| `points_per_arc` | 8 | points per group, at least 8 (four corner cells and four anywhere) |
| `shielded_points_per_arc` | 1 | shielded points per group, after the others |
| `top_rpi_ohm` | 1000, 1500, 2000 | rpi of the top points, one point each, after the shielded ones |
| `top_load_fraction` | 0.975 | total load of a top point over `index_2[-1]`, below 1 - `off_grid_fraction` |
| `seed` | 20261220 | seed of every group's generator |
| `rpi_min_ohm`, `rpi_max_ohm` | 50, 2000 | range of rpi |
| `c2_share_min`, `c2_share_max` | 0.2, 0.8 | range of c2 / (c2 + c1) |
| `c2_share_max_light` | 0.95 | largest c2 / (c2 + c1) in the two light-load corner cells |
| `off_grid_fraction` | 0.02 | least distance from a grid index or a midpoint |

OpenSTA runs once per corner on the corner's merged library (`overtime/sta.py`). Each point has its own Verilog
netlist, one instance of the cell, and a SPEF with the pi net as a `*D_NET`. The proc in `sta/ccs_point.tcl` links
the netlist, reads the SPEF, sets the input transition and the side inputs by `set_case_analysis`, disables every
other timing edge into the output pin, and reads `report_checks` from the switching input's edge to the output's
edge. We disable the other edges because OpenSTA keeps one slew per pin and edge, the worst over all arcs into the
pin, and does not prune arcs without `when` by case analysis. `report_dcalc` is not used because it ends in a
segfault under `ccs_ceff` in OpenSTA 3.1.0. With `sta::set_debug ccs_dcalc 1`, the CCS branch of either calculator
prints the cell and the output edge, and `prima` also prints its network. A point without these lines fell back to
the tables and fails. Any warning, error, unparsed line, missing point, crash or time-out fails the corner. One
line is read and does not fail: `delay_calc: CCS failed - load delay threshold crossing` under `ccs_ceff`, after the
cell line of an edge. `ccs_ceff` prints it when its search for the delay threshold at the far end of the net fails,
and then takes the Elmore delay for the wire. In OpenSTA's source the cell delay at the driver pin is set before
that search, and the gate reads that delay alone, so such a point is judged as any other and the gate counts them
in a note. On clkbuf_8's rising output at tt_125C_1v80 (18.3 ps into 886.4 fF, c2 at 0.2 of it), a sweep of rpi
from 600 ohm to 2.4 kohm in 25 ohm steps printed the line at 1150, 1500 and 1525 ohm. Into 1150 and 1525 ohm the
driver-pin delay stepped in line with the steps beside them (-1.67 ps between -1.75 and -1.60 ps, -0.90 ps before
-0.87 ps). Into 1500 ohm it stepped by -1.62 ps between -0.99 and -0.90 ps, a kink of about 0.7 ps, smaller than the
kinks at 725 and 900 ohm (+4.35 and -9.46 ps), where no line was printed. That sweep is a scratch script on the
release build of commit e898e73, not committed.

The direct runs (`decks/unseen.sp`, `overtime/direct.py`) use the arc deck's supplies, options, ramp, step rule
and early stop, with the load at the driver replaced by the pi net. One ngspice process runs all points of a (corner,
cell, arc, output edge, side state) with `alter`. An arc without `when` holds the slowest side state's table at
every grid point, and OpenSTA uses it whatever the side inputs are. So every point of such an arc runs in all its
sensitising states, and the reference is the slowest of them, which is the delay table's own definition. Delay is
measured from the input's 50 % crossing to the driver pin's, and slew between the slew thresholds at the driver pin.
The reference slew is that of the state with the largest delay, while the transition table takes the largest
transition of the kept states, so where the two states differ the printed slew error is not against the table's
own definition. The slew is not judged.

For each calculator and (corner, cell, arc, output edge), the worst point, the one furthest past its bound, must be
within max(5 %, 2 ps) of ngspice. The output slew's error is printed beside it and not judged. Where a calculator
misses, the decision is committed in `params/ccs_left_out.toml` as a `[[group]]` row of that group and calculator,
with the worst error in per cent and picoseconds and the point. A group that misses under both calculators has two
rows, each with its own figure, so each calculator of a listed group is judged against its own row. A calculator
without a row must pass, also on a group listed under the other one. `overtime check ccs_sta --draft-left-out FILE`
writes the rows of a run to read and commit, and CI never writes them. The writer leaves a group with any row out
of the corner's libraries, and each row stands on `signoff/pending` as
`overtime:ccs:CORNER/CELL/ARC/EDGE/CALCULATOR`. The gate measures a listed group on `merged_full`. It fails when a
listed calculator now passes, when its error has moved by more than 0.1 ps or 0.1 % of the value listed, or when the
group still takes the CCS branch on the written library. A row's calculator must be `ccs_ceff` or `prima`, since a
row under any other name would never be judged again. With `--corner`, only the rows of the corners run are judged.

### The written library at unseen points

A group that is left out makes OpenSTA fall back to the NLDM tables, and the tables must then meet the same bound
on the same pi nets. So the gate also times the written library (`merged`) at every point of the corner under
`ccs_ceff` and `prima`. Where the group is kept, the written figure is the CCS one above. Where it is left out, both
calculators reduce the pi net to an effective capacitance on the NLDM tables. `dmp_ceff_elmore`, which reads the
NLDM tables alone, is timed on `merged_nldm` at every point and printed beside them, not judged. CI times the
written library at tt_025C_1v80 and tt_125C_1v80_10y_logtime_card (`[written_corners]` in `params/unseen.toml`),
and the release set and every draft at every corner run.

A calculator whose worst point on the written library misses is a miss of its arc edge. It is committed as an
`[[edge]]` row of `params/ccs_left_out.toml` with the calculator, the error, the point and a second ngspice run
at that point with the whole load on one capacitor at the driver pin (`lumped_spice_ps`). Beside it stands the
table's own value there by the project's bilinear interpolation (`lumped_table_ps`). When the two differ by more than
max(5 %, 2 ps), the table itself misses (`misses = "table"`). Otherwise the effective-capacitance reduction of the
pi net misses (`"reduction"`). The writer leaves the edge out of the per-cell and merged libraries, and the row
stands on `signoff/pending` as `overtime:arc_edge:CORNER/CELL/ARC/EDGE/CALCULATOR` with the pi net. A listed edge is
timed on `merged_nldm` and judged like a listed group, and its lumped run must give the listed finding with neither
figure moved by more than 0.1 ps. An `[[edge]]` row needs a `[[group]]` row of its group, because the written library
would otherwise carry the group's CCS model, and a row without one is an error. The gate also
fails when the written library still has a listed edge's `cell_rise` or `cell_fall`, and OpenSTA must read the
written library with the edge gone with no warning, as at every point. `signoff` notes a missing arc in a library of
its models kind and does not fail on it.

A draft times every point on `merged_nldm` under both calculators too. For each group that the draft would leave
out, the written figure is then the one without that group, so a removal that makes a new miss of its edge shows in
the same draft.

For every group left out under `prima`, the gate also times `prima` at the grid point nearest the group's worst
point (nearest on a log scale in slew and in total load), on `merged_full`, with the grid load as one capacitor at
the driver pin in a `*D_NET`. It prints `prima`'s delay minus the table's own `cell_rise` or `cell_fall` there. No
interpolation is involved and the vector is the table's own, so the figure shows how much of the row's miss is
`prima`'s own. Its size is not judged, but `prima`'s CCS debug lines are required as at any gate point, and a
fallback or a missing figure fails the gate. Under `set_load` `prima` falls back to the tables, so the load is a
`*D_NET`. `ccs_ceff` falls back on any net with c1 = 0 and so has no grid-point figure. At the first slew index the
slew is raised by one part per million, because OpenSTA 3.1.0's bounds check takes the axis's own first value for a
point outside it (0.05 ns on a 0.05 to 0.5 ns CCS axis falls back to the tables, and 0.05000001 ns does not).

### What the gate found

On the release build of commit e898e73 with the points of commit dd04e41 (6945 points: eight a group and side state,
one shielded point and three top points a group, and the 33 review points), `ccs_ceff` kept 240 of the 288 groups
within the bound and `prima` 23. The list holds 313 rows, 265 under `prima` and 48 under `ccs_ceff`, for 269 groups,
so the written libraries keep 0 to 4 of the 36 `output_current` groups of a corner. On the written libraries 48 arc
edges miss under both calculators, where the NLDM tables stand in for a group left out: o21ai_4's A1 and A2 falls
and both B1 edges, and clkbuf_8's rise and fall, at every corner. So no written library times a clkbuf_8 arc. The
edges come out 8.0 to 21.4 % late, 47 of them at a shielded or top point and one (o21ai_4's B1 rise at
tt_125C_1v80_10y_logtime_card) at its review point, while the table at the point's total load agrees with a lumped
ngspice run within 0.13 ps. So the effective-capacitance reduction of the resistively shielded load misses, not the
table, and `dmp_ceff_elmore` gives the same delays there. clkbuf_8's fall misses most at its 1 kohm top point, by
+8.02 % at tt_025C_1v80 to +9.81 % at tt_125C_1v80: for this strong driver the error grows with the load up to the
top of the last interval and peaks below 2 kohm, which the shielded point alone does not reach. Over the edges the
libraries keep, the written library's worst point at every corner is within the bound, at most +4.70 % under
`ccs_ceff` and -4.90 % under `prima` (`overtime check all --set release` with the list of commit b050794). Below the
top points' least rpi, each kept edge's 1 kohm top point moved to 500, 700 and 850 ohm with the same slew and load
stays within 1.32 % of ngspice on the written libraries at tt_025C_1v80, tt_125C_1v80 and
tt_125C_1v80_10y_powerlaw_card under both calculators (a scratch script on the same build and list, not committed).

Outside the range the points are drawn from, the written libraries miss at some points. We moved the shielded point
of every group and side state on the edges kept at three corners (63 points a corner) to a more shielded net with the
same slew and total load, and timed the written libraries there: c2 at 0.1 or 0.05 of the load with rpi at 2 kohm,
or c2 at 0.2 with rpi at 4 kohm. At c2 0.1 and 0.05, one point each misses at tt_025C_1v80 (a221oi_1's C1 fall at
+5.30 % and inv_1's fall at -7.03 %, both on NLDM tables and under both calculators) and none at tt_125C_1v80 and
tt_125C_1v80_10y_powerlaw_source. At 4 kohm 25, 14 and 14 points miss under `ccs_ceff` (24, 13 and 14 under
`prima`), most of them on the NLDM tables of a group left out, up to +18.21 %, +24.71 % and +16.12 %. The +24.71 % is
o21ai_4's A1 rise on its CCS model at tt_125C_1v80 under `ccs_ceff`. These runs are on the release build of commit
a89d81f with the libraries written with the list of commit cdd20fd, and the script that moved the points is a
scratch script that is not committed.

All 48 `ccs_ceff` rows are clkbuf_8 and o21ai_4 groups, 32.3 to 62.8 % late, 41 of them at the 2 kohm top point, six
at a review point and one at the shielded point. A sweep of rpi on clkbuf_8's rising output at tt_025C_1v80 (13.3 ps
into 580 fF, c2 116 fF) shows the onset, with `prima` on the same vectors within 1.2 % (within 4.0 % on the same
sweep at tt_125C_1v80):

| rpi (ohm) | 50 | 300 | 600 | 1000 | 1500 | 2000 |
|---|---|---|---|---|---|---|
| ngspice (ps) | 596.40 | 518.85 | 418.74 | 302.22 | 243.79 | 223.06 |
| `ccs_ceff` | -0.04 % | -2.23 % | +1.97 % | +26.51 % | +47.16 % | +55.58 % |
| `prima` | +0.59 % | +0.11 % | +0.37 % | -0.88 % | -0.12 % | +0.57 % |
| `dmp_ceff_elmore` (NLDM) | +0.15 % | +0.53 % | +2.98 % | +10.89 % | +11.98 % | +9.23 % |

The vectors do not set this. At the same points a library whose vectors were not thinned moves `ccs_ceff` by at most
1.4 points, a vector started at the input ramp's start or where the output has moved 0.5 % by at most 1.9 points, and
`reference_time` moved by 10 ps moves every delay by exactly 10 ps. `ccs_ceff` splits the edge into voltage regions
and gives each an effective capacitance from the pi net's charge under a piecewise ramp, with the far node taken
as a one-pole response to that ramp. We re-implemented that algorithm as we read it in OpenSTA's source (a later
version than the installed 3.1.0). At the six points of the sweep and at one more net at each fresh corner (14
points) it reproduces the installed `sta`'s delays within 0.01 ps. Its one-pole response is 1 - 2^(-t/tau), not the
1 - e^(-t/tau) of a resistor into a capacitor, so the far node moves too early and the early regions count too much
of c1. At 1.5 kohm the first region's effective capacitance is 0.275 pF, where the charge of an ngspice run of the
same net gives 0.134 pF. With e^(-t/tau) the re-implementation gives -2.4 to +1.2 % at 1.5 and 2 kohm, but still
-7.3 % and -5.6 % at 600 ohm and 1 kohm. Iterating to a fixed point instead of at most five times moves the result at
1 kohm and above by less than half a point. The vectors stay as they are, and the groups are left out and listed.
These single-point figures are from the build of commit a89d81f, and the re-implementation and the library variants
are scratch scripts that are not committed.

The `prima` figures below were measured on the sample build of commit f45c17a, when each group had one row. The
worst `prima` point of every corner in the release run above is the same point with the same figure.

`prima` misses in two patterns. With slow inputs and heavy loads it comes out 5 to 19 % late, and near the
smallest loads it comes out tens to hundreds of picoseconds early, down to negative delays. The new corner cell of
a slow input into a light load shows the second pattern at its worst: nor2_1's A falling output at tt_025C_1v80
comes out at -200.40 ps against 17.62 ps from ngspice (1.349 ns, c2 0.51 fF, 75 ohm, c1 0.07 fF). The grid-point
figure that the gate prints for each of the 138 rows left out under `prima` shows the same on the table's own
vectors. At 133 of them `prima` is further than max(5 %, 2 ps) from the table's own delay, from +23.55 % (nor2_1
B->Y rise at tt_025C_1v80, 1.5 ns into 86.1 fF) to -144.36 ps (xnor2_1 B->Y fall at tt_125C_1v80, 1.5 ns into
0.5 fF, against a table delay of -0.28 ps). The review point on inv_1 comes out at +9.47 % (259.01 ps against
236.61 ps), and its nearest grid point (1.5 ns, 2.45 fF) at +14.76 % against the table. We measured the causes
that looked likely at first, namely the vectors' start, their thinning, `reference_time` and the grid's
interpolation, on single points at tt_025C_1v80.

| test (tt_025C_1v80) | `ccs_ceff` | `prima` |
|---|---|---|
| inv_1 rise, grid point 1.07537 ns / 124.586 fF, lumped, library vector (16 points) | +0.24 % | +9.63 % |
| the same with the vector thinned to 59, 228 and 704 points | +0.02, 0.00, 0.00 % | +6.27, +6.00, +5.98 % |
| the 704-point vector cut at 0.2, 0.5, 1 and 2 % moved | +0.29, +0.72, +1.44, +2.90 % | +6.17, +6.13, +6.48, +7.53 % |
| inv_1 rise, grid point 0.466527 ns / 17.4719 fF | -0.06 % | +9.23 % |
| xnor2_1 B falling output (negative unate), grid point 1.07537 ns / 0.5 fF | falls back (c2 below the axis) | -40.38 ps (ngspice 20.58 ps) |

At a grid point no interpolation is involved and `reference_time` is the vector's own, and the unthinned vector is
the ngspice run itself. `prima`'s debug output shows it stepping the driver pin's voltage with a fixed step (30 ps
for inv_1's rising output into 142 fF) and a driver current that follows that voltage. We integrated the 704-point
vector the same way in a short script, as a current looked up by the voltage it has built on the load. With an
implicit 30 ps step this gives the ngspice delay within 1 ps. Lagging the current by one step, as an explicit
scheme does, gives +54.8 ps (+3.8 %) at 30 ps, +18.5 ps at 10 ps and +1.9 ps at 1 ps, the sign and order of
`prima`'s +6.0 %. So most of `prima`'s error on slow edges comes from its own integration, and on this point thinning
adds 3.7 of its 9.6 points. The early results near the smallest loads are not explained by the vector either: the
same script on the library's 21-point vector of the xnor2_1 point above gives +4.3 ps, where `prima` gives -40.4
ps. Neither a later start nor finer thinning brings `prima` under the bound, and both cost `ccs_ceff` accuracy or
library size, so the vectors are unchanged and `prima`'s misses are what the list records. The script is not
committed, and these single-point figures are from the build of commit 5a9c9ea.

A weak spot suspected earlier, slow inputs between 0.28 and 0.65 ns coming out 4 to 5 % early under every
calculator, did not show on four points a group: the 51 points with slews in that interval came out from -2.54 % to
+0.27 % under `ccs_ceff` (median -0.47 %, build of commit 5a9c9ea). The NLDM calculator is not part of the gate and
was not run.

## Grid refinement

Tables start on the kit's index axes, and `overtime refine` adds points where bilinear interpolation between them
misses. The specification bounds the delay and the transition between grid points at 5 % or 2 ps of the simulated
value, whichever is larger. For every table at every corner asked for, refinement simulates three kinds of points
with the table's own deck, in the side states that the screen keeps on the kit's grid. At each point it takes the
largest delay and, apart from it, the largest transition of those states, as the tables take them:

- the midpoint of every slew interval at every grid load
- the midpoint of every load interval at every grid slew
- the centre of every grid cell

A point whose delay or transition misses half the bound against interpolation splits its interval at the midpoint.
A cell centre splits both of its intervals unless one is split already. A split at any corner splits the axes that
all corners share. Refinement stops after 3 rounds or at 14 points per axis, and a table that still misses then is
listed. Only interval midpoints are added, so every refined axis keeps the kit's points, the pin-capacitance point
among them.

The refined axes are committed in `params/axes.toml`, which is generated and names its command, its commit and the
tables still past half the bound. Every build, CI's included, characterises on them. Refinement itself is not run in
CI.

`overtime refine --check-only` (with the same `--set`, `--corner` and `--cell` options) runs the test once on the
committed axes as they stand, splits nothing and writes no file. It screens on those axes, as the characteriser
does, so its kept states can differ from refinement's where a refined axis moves the grid's centre. It prints what
it ran (the axes file's first line, the corners, the tables and the state points simulated) and then every table
with a point past half the bound, each such point with its corner, quantity, slew, load, simulated and interpolated
value and bound, marking those past the bound itself. It exits with 1 when a point is past the bound itself.

The committed axes of the first five sample cells came from `overtime refine --set sample` on the four corners
built then (tt_025C_1v80, tt_125C_1v80 and the two log-time corners), 2030 s on 8 cores, as the header of
`params/axes.toml` records. 17 of their 20 tables were refined, to 7 to 14 points per axis, which gives 2252 grid
points against the kit's 980. One table stays past half the bound after three rounds. This is inv_1 A->Y fall at
tt_025C_1v80, slew 1.39384 ns and load 0.00189271 pF, with 2.73 ps interpolated against 4.03 ps simulated (1.3 ps
off, inside the bound itself). The axes of a221oi_1 and o21ai_4 came from `overtime refine --set release --cell ...`
at the two fresh corners, which keeps the other cells' tables of the file as they were and records both headers.
11 of their 16 tables were refined, to 1585 grid points against the kit's 784. Two a221oi_1 tables stayed past the
bound itself under the old delay-only rule of that commit, because their transition followed the state of the
largest delay, which switches between two neighbouring loads. Under the rule of today no a221oi_1 table is past
half the bound at either fresh corner (see "Side states"). The
aged corners are characterised on the same axes without being refined at them, and mux2i_2 and fa_1 have no axes
yet. All of this stands on `signoff/pending`.

## The ageing flow

The flow has the three steps of the white paper *Circuit Level Aging Simulations Predict the Long-Term Behavior of
ICs*, section "Principles of aging simulation". `overtime age` runs them for every aged corner, and
`overtime characterise` runs them first when it builds an aged corner. Step 1 runs once per build for all aged
corners.

### Step 1: mission profile and duty cycle

`params/profile.toml` gives each cell a mission profile. For the sample cells it is the following.

| cell | vectors | vector length | seed | output load | signal probability |
|---|---|---|---|---|---|
| inv_1 | 40 | 2 ns | 1101 | 5 fF | A 0.2 |
| nand2_1 | 40 | 2 ns | 1102 | 5 fF | A 0.2, B 0.5 |
| nor2_1 | 40 | 2 ns | 1103 | 5 fF | A 0.2, B 0.5 |
| xnor2_1 | 40 | 2 ns | 1104 | 5 fF | A 0.2, B 0.5 |
| clkbuf_8 | 40 | 2 ns | 1105 | 20 fF | A 0.2 |

A pin with probability p over N vectors is 1 in exactly round(p N) of them. Their order is shuffled with the seed
and rotated so that the last vector equals the first, which makes the stimulus periodic. Edges are straight ramps
of the kit grid's middle slew (0.122474 ns between the slew thresholds). Every cell has at least one input at 0.2.

One fresh transient over one period runs at tt_125C_1v80 with every node saved (`decks/profile.sp`, largest step
`tmax_ps` of 5 ps). For every transistor we take Vgs(t) and Vds(t), with the source as the lower of drain and
source for an nMOS and the higher for a pMOS. The duty cycle alpha is the share of the period during which the
device is under BTI stress, with Vgs > `V_stress_V` for an nMOS and -Vgs > `V_stress_V` for a pMOS. Each crossing
is interpolated between the saved points.

`V_stress_V` is 0.9 V (VDD/2), clear of both ends of its usable range. Below about 0.7 V, a stacked device whose
source floats one threshold below its gate counts as stressed for whole vectors. Above about 1.0 V, an output that
overshoots the rail moves the crossings of the alpha hand check past its tolerance. `params/profile.toml` gives the
figures of both, and `reports/devices.md` shows each device's alpha at 0.7, 0.9 and 1.1 V. The lifetime is
`lifetime_years` = 10, that is 315 576 000 s.

### Step 2: stress models

| model | corners | reads | coefficients |
|---|---|---|---|
| log-time | `*_logtime_*` | alpha | `params/logtime.toml` |
| DC power law with linear damage accumulation | `*_powerlaw_*` | Vgs(t), Vds(t) | `params/powerlaw.toml` |
| all-DC baseline | `*_dcworst_*` | nothing | `params/powerlaw.toml` |

Each file has separate sets for the pMOS (NBTI) and the nMOS (PBTI). Shifts are in volts and positive for
degradation in both polarities (|Vth| grows).

The log-time model follows the dissertation *Extraction of NBTI and gate-oxide-breakdown model parameters from
supply and ground signals*, Chapter 2, section 2.1, Eqs. (3), (5) and (6):

    E_F,eff = alpha E_F,on + (1 - alpha) E_F,off
    phi     = phi0 (1 + ((E_F,eff - E_min) / E_w)^2) exp(-(Ea_phi / k) (1/T - 1/T_ref))
    dVth    = delta phi (A + B log10(t / t0)),   t = 10 years

The DC power law follows the white paper, sections "Wafer level reliability investigation" and "Empirical device
degradation models based on DC WLR data". Linear damage accumulation turns it into a transient stress through the
equivalent stress time over one period T_p of the same fresh transient:

    dVth_DC   = K t^n,   K = A (Vg_stress / V_ref)^gamma exp(-beta |Vds|) exp(-(Ea / k) (1/T - 1/T_ref))
    Vg_stress = max(0, -Vgs) for a pMOS, max(0, Vgs) for an nMOS
    a         = integral over one period of K(t)^(1/n) dt     (trapezoid over the saved points)
    dVth      = (a t_life / T_p)^n

The power law reads Vgs(t) and not alpha, so the stress level does not move it. The all-DC baseline is the same law
with every device at Vg_stress = VDD, Vds = 0 and alpha = 1, at 125 C for ten years. It is the flat margin that the
project replaces.

The coefficients are assumed and not calibrated to sky130. The log-time ones give about 40 mV for a pMOS and 10 mV
for an nMOS under DC stress at 125 C, and the shift grows with alpha. The power law's (n = 0.2, gamma = 3,
beta = 0.5 /V, Ea = 0.1 eV) put the baseline at 50.1 mV for a pMOS and 15.0 mV for an nMOS, above the log-time
model at alpha = 1. The baseline is then the largest of the three for every device, which a test checks on the 40
devices of the sample's simulated profiles. Step 2 writes each device's requested shift, with the figures it came
from, to `build/ageing/CORNER/shifts.json`.

### Step 3: injection

Both injections apply the same requested shift to each device and leave the kit's netlist otherwise unchanged.

The controlled source (white paper, Figure 2(a)) keeps the kit's transistor and drives its gate through a
voltage-controlled source, whose control node holds the shift:

    V<dev>_age  <dev>_age 0         DC <dVth>
    E<dev>_dvth <gate> <dev>_gi  <dev>_age 0  +1     nMOS, the device sees gate - dVth
    E<dev>_dvth <gate> <dev>_gi  <dev>_age 0  -1     pMOS, the device sees gate + dVth

The model card (white paper, Figure 2(b)) changes the threshold parameter of the compact model. For each device
type used, the aged netlist holds a copy of the kit's device subcircuit, cut from the kit at run time and named
`<model>__aged`, with an instance parameter `dvto` added to its `delvto`. BSIM4's threshold parameter does not move
the constant-current threshold one for one, so each device's `dvto` is found by a secant search on its own Id-Vg
sweep. The search stops when the extracted shift is within 0.1 mV of the request, after at most 6 sweeps, and a
device that does not converge is an error. The sweep and the threshold extraction are the ones the Id-Vg check
uses (`overtime/idvg.py`); the check itself only judges. For a pMOS, `dvto` is negative for degradation. `reports/devices.md`
gives every device's `dvto` over its request.

### Id-Vg check

`overtime check idvg` first compares each aged netlist with the kit's `.subckt` of its cell. The ports and the
devices must be the kit's, and so must each device's drain, source and bulk nets, the net that drives its gate,
its type, W, L and other parameters. We need this because the sweeps cut each device out of its cell and cannot
see a gate moved to another net. A miswired cell is an error and is not swept.

Then every device of every aged netlist is swept beside a fresh device of the same model, W and L in the same run
(`decks/idvg.sp`). The threshold is the constant-current one at 100 nA x W/L and |Vds| = 50 mV, at the corner's
temperature, on a gate sweep from 0 to VDD in 0.5 mV steps interpolated linearly in log|Id|. The extracted shift
is |Vth aged| - |Vth fresh|, and it is judged against the request. The same sweep at |Vds| = VDD is printed beside
it and not judged.

### Reports

`overtime report devices` writes `reports/devices.md`. It gives every device's polarity, W/L and alpha, the
log-time model's E_F,eff, phi and dVth, the power law's share of DC stress and dVth, the baseline's dVth, the
largest of the three and the card's `dvto` over the request. `overtime report methods --model M` writes
`reports/methods_M.md` from `points.csv`. It gives the card-minus-source delay at every table point where both
corners took the same side state, and the ageing shift against tt_125C_1v80. Each report names the run that made
it.

## Checks and budgets

The project's own checks judge what `signoff` does not. A check that cannot run fails.

| check | what it judges | bound | run by |
|---|---|---|---|
| `charge` | the integral of every `output_current` vector against C_load x VDD, and exactly one vector per point of the sibling `cell_rise` or `cell_fall` table | 2 % | `overtime check charge`, CI |
| `idvg` | the extracted against the requested shift of every device of every aged netlist, both injections | 1 mV | `overtime check idvg`, CI |
| `map` | Yosys `abc -liberty` maps `tests/cases/map/*.v` on each corner's merged library with no warning, and OpenSTA reads that library and `merged_full` (which holds every receiver group) with no warning or error | pass or fail | `overtime check map`, CI |
| `ccs_sta` | OpenSTA's delay at the driver pin under `ccs_ceff` and `prima`, on pi nets at points the tables never saw, against direct ngspice runs; the worst point per calculator and arc edge, and every point on the CCS branch | max(5 %, 2 ps) | `overtime check ccs_sta`, CI |
| `receiver` | the receiver model played back in ngspice against the transistor pin, both behind one ramp source and Rs, on the lag the pin adds at the delay and the far slew threshold; every pin table at three slews and every timing-level table at three (slew, load) points | 2 % of the lag, with a lag of at least 20 ps at the delay threshold | `overtime check receiver`, CI |
| `formulas` | E_F,eff, phi, dVth and the damage accumulation against hand calculations, and the simulated alpha of inv_1's pMOS on its 0.2 pin against the closed form from the stimulus's ramps | 1e-9 relative on formulas, 1e-4 on the simulated alpha | `make test` |
| `pending` | every row of `signoff/pending` names a cell, arc or corner and never a gate, and `tt_025C_1v80` keeps every cell of the set | pass or fail | `overtime check pending`, CI |
| convergence | a 4x smaller largest step and floor and a 10x smaller `reltol` must move every delay and transition by less than the limit | 0.2 ps | `overtime converge` (a study, not in CI) |

The `charge` check also reads `thinning.csv` and reports the thinning errors without judging them. `overtime check
pending` prints, after its rows, the gates of the specification that have no check yet. That is `paths` today. The kit-median gate `reference` is `signoff`'s own.

The convergence study runs at the fresh corners. It takes the four corners and the centre of the kit grid of each
sample cell's first arc, both output edges, in the arc's first side state and with a doubled window.

`signoff run` applies each planted fault of `tests/faults/` to a copy of the project, and the named check must
fail there.

| patch | fault | must fail |
|---|---|---|
| `pmos_shift_sign.patch` | the pMOS shift applied with the wrong sign in the controlled-source netlist | `overtime check idvg` |
| `alpha_complement.patch` | the duty cycle returns 1 - alpha | the alpha hand check on inv_1's pMOS at the 0.2 pin |
| `powerlaw_damage_exponent.patch` | the damage accumulates K^n in place of K^(1/n) | the square-wave hand check at duty 0.5, K (t/2)^n |
| `receiver_c1_c2_swap.patch` | the writer swaps C1 and C2 at both levels; its `build` rewrites tt_025C_1v80's libraries from the cache | `overtime check receiver --corner tt_025C_1v80`, on nor2_1's B rising among others |

The receiver fault's model was chosen by playing the swapped library back first. On the build of commit 8d0f5bb the
swap moved nor2_1 B's rising model at its slowest pin-level point from lags of 45.29 and 37.81 ps to 37.81 and
45.30 ps, against the pin's 84.14 and 30.36 ps. That moves the far-threshold crossing by 7.49 ps, 24.7 % of the
pin's lag and twelve times the bound. All 16 models of the corner moved past the listed tolerance.

| budget | limit |
|---|---|
| CI, `.ci/run` from a clean clone with an empty HOME on 2 cores (`taskset -c 0,1`) | 60 min |
| the same CI with room for the open gates (the project's own target) | 25 min |
| CPU of the characterisation against ngspice's own analysis time (`overtime bench`, a benchmark, not a timed test) | 1.3x |
| committed `samples/` | 1 MB |

`overtime bench` runs one table uncached, by default the first arc of xnor2_1 with its output falling at
tt_025C_1v80, with `rusage time` after each `tran`. It compares the CPU of the whole run, ngspice and Python
together, with the analysis time that ngspice prints. ngspice prints that time as elapsed time, so on a loaded
machine the ratio reads low. The benchmark also runs the grid's four corners and centre as one process per point
on the full `.lib` section and extrapolates their time to the grid. A top-level `.tran` has no stop condition, so
those points run their whole window.

## Runner

The runner keeps a cache in `build/cache/KEY/`. The key is the SHA-256 of the rendered deck, the content of every
file it includes, the ngspice version, the run folder's `.spiceinit`, the source of the code that reduces raw files
(`overtime/spice.py`, `overtime/measure.py`) and the reduction's own inputs. The project's root enters the key as a
placeholder, so that a copy of the project at another path (a planted fault's copy) finds the runs of the build it
carries. Raw files are deleted after reading.
An incomplete entry is removed and the run repeated.

Runs go to a pool of workers, by default as many as the cores the process may use, with one run folder each. The
costliest decks start first, by an estimate from the steps each point takes, and the results come back in the
jobs' order whatever the number of workers. A point that stops is costed to 8 tau after its ramp, the
pin-capacitance point to its window's end. `overtime characterise` writes every corner's netlists first (the kit's
subckt at a fresh corner, the ageing steps' netlist at an aged one) and then hands them to the characteriser, which
runs the tables of all corners in one pool and knows nothing of ageing.

A failed run is never cached and never yields a number. Its retries are the following.

| what went wrong | what is run again | at most |
|---|---|---|
| ngspice reported an error or did not finish | the same deck with `itl4=100 gminsteps=20` added to its `.option` line, then also `srcsteps=20 chgtol=1e-16` | 2 retries, then an error |
| "Timestep too small" at the stop time itself (a rounding remainder below ngspice's least step) | the same try with that `tran`'s stop time half a largest step later | 3 times |
| a point is short, because its output has not moved `end_moved_frac` of the swing by the window's end, or its pin has not settled at the capacitance point | that point alone, with a window `window_retry_factor` times longer, merged into its table in grid order | `window_retries`, then an error |
| ngspice found a measure out of interval, so the short point is not known | the whole table with the longer window | `window_retries`, then an error |
| a try ran longer than 1800 s | counted as a failed try | as the first row |

A point that reaches its stop condition has moved 99.95 % of its swing and is never short. Only a point that
reaches the ceiling of its window can be.

## Current figures

All runs are on this machine (8 cores) with ngspice-45. "The build" is the sample build of commit 0259815
(`make`, then `overtime check all --set sample` and `signoff run signoff/ageing.toml`, 8 workers, 2026-12-20), when
the sample set had five cells. Later commits end each point early and move modules, but no value: the sample build of
commit 6150ee0 wrote every Liberty file, `points.csv`, `thinning.csv`, aged netlist and `shifts.json` byte for byte as
the build of commit b4470d9 (whose tables are the 0259815 build's), apart from the commit stamp. "The release build"
is `overtime characterise --set release` at commit 70fc50f, with `overtime check all --set release` and
`signoff run signoff/ageing.toml -D set=release` on it (6 workers, 2026-12-21). The sections above give the bounds.

| figure | value | run |
|---|---|---|
| release build: seven cells at eight corners | `SIGNOFF PASS` (liberty 200 of 200, logic 56 of 56, arcs 1088 of 1088, faults 4 of 4; liberty notes the arc edges left out, among them both clkbuf_8 edges), and every own check passes (`ccs_sta` 1152 items, `receiver` 256, `charge` 1063, `idvg` 444, `map` 32), both on the release build of commit e898e73 with its libraries written again with the list of commit b050794. The build of commit a89d81f, `overtime characterise --set release` from an empty cache, took 735.6 s for the eight corners on 8 workers | `signoff run signoff/ageing.toml -D set=release` (8 cores) and `overtime check all --set release` (`idvg` in a second run of `overtime check idvg --set release`) |
| kit median error at tt_025C_1v80, release set | 10.23 % over 6252 delay and slew entries of 6 cells; per cell a221oi_1 12.06 %, o21ai_4 20.36 % (326 entries: its A1 and A2 falls and both B1 edges are left out there), inv_1 10.78 %, xnor2_1 10.62 %, nor2_1 7.38 %, nand2_1 6.87 % (signoff's bound 25 %); clkbuf_8 is not compared, since both its edges are left out | signoff on the same release build, per cell by `overtime report reference --set release` at commit b050794 (`reports/reference_release.md`) |
| side-state screen | a221oi_1 C1->Y and o21ai_4 B1->Y, both edges, at all eight corners against every state at every point: no dropped state above the written table, in delay or transition (481 points a corner); the screen keeps 17 of 48 states at tt_025C_1v80 and 14 at each 125 C corner. `overtime refine --check-only` on all ten a221oi_1 tables at both fresh corners: no point past half the bound | `overtime report screening --set release` at commit 913da2e and `overtime refine --set release --cell sky130_fd_sc_hd__a221oi_1 --corner tt_025C_1v80 --corner tt_125C_1v80 --check-only`, both on the release build of commit 40bfd0b (`reports/screening.md`) |
| card minus source and ageing shift of the new cells, largest delay difference | a221oi_1: card minus source up to +6.09 ps (log-time), +10.97 ps (power law), +12.67 ps (baseline); aged minus fresh up to +64.32 / +65.08 ps (log-time, source / card), +115.85 / +118.51 ps (power law), +135.67 / +139.47 ps (baseline). o21ai_4: +5.30, +9.17, +10.02 ps; +51.15 / +51.07, +86.61 / +87.47, +94.13 / +95.34 ps | `overtime report methods --set release --model M` at commit f18e189 on the release build (`reports/methods_M.md`) |
| `ccs_sta` and `receiver`, release build | `ccs_ceff` 240 and `prima` 23 of 288 groups within max(5 %, 2 ps) at every point (6945 points); 313 rows of group and calculator listed. Written libraries at every corner: 96 edge and calculator rows (48 edges), 30 of 36 arc edges and 0 to 4 of 36 `output_current` groups kept a corner; over the edges kept the worst point is +4.70 % under `ccs_ceff` and -4.90 % under `prima`, and `dmp_ceff_elmore` on the NLDM tables is within the bound there too (not judged). 0 of 256 receiver models within 2 % of the lag; all listed | `overtime check ccs_sta --set release --draft-left-out` at commit dd04e41 and `overtime check all --set release` with the list of commit b050794, both on the release build of commit e898e73 |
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
| CI on 2 cores (clean clone) | 1746 s at commit 1734f46, green with `SIGNOFF PASS` and faults 4 of 4: characterisation 1222.0 s with the 863 unit tests beside it (86 s), `ccs_sta` 245.3 s of direct ngspice runs and 28.9 s of OpenSTA for 2913 points, `receiver` 143.4 s. The clean clone of commit 0e565f2, before the top points, took 1660 s (`ccs_sta` 200.6 s of ngspice for 2169 points). Earlier runs are in git log | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` in fresh clones of commits 1734f46 and 0e565f2 |

Worst delay error of each calculator per corner, OpenSTA minus ngspice at the driver pin, over the corner's 865 to
870 points (the arc edge and the point's slew, c2, rpi and c1), by `overtime check all --set release` on the release
build of commit e898e73 with the points of commit dd04e41. The groups left out are measured too, and every worst
point below is in one. Every `ccs_ceff` worst is clkbuf_8's rise at its 2 kohm top point (c2 177.3 fF, c1 709.1
fF). "CCS timing at unseen points" explains why `prima` misses near the smallest loads and why `ccs_ceff` misses on
shielded nets.

| corner | `ccs_ceff` | `prima` |
|---|---|---|
| tt_025C_1v80 | +62.85 % (+189.48 ps), clkbuf_8 rise, 0.0199 ns | -1237.38 % (-218.02 ps), nor2_1 A->Y fall, 1.349 ns, 0.51 fF, 75 ohm, 0.07 fF |
| tt_125C_1v80 | +62.49 % (+172.16 ps), clkbuf_8 rise, 0.0111 ns | -1236.20 % (-317.89 ps), inv_1 fall |
| tt_125C_1v80_10y_logtime_source | +61.66 % (+174.70 ps), clkbuf_8 rise, 0.0203 ns | -1012.02 % (-300.52 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_logtime_card | +61.97 % (+175.43 ps), clkbuf_8 rise, 0.0157 ns | -1529.23 % (-348.78 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_powerlaw_source | +61.37 % (+178.39 ps), clkbuf_8 rise, 0.0198 ns | -1021.49 % (-301.79 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_powerlaw_card | +61.69 % (+180.27 ps), clkbuf_8 rise, 0.0150 ns | -1154.11 % (-323.01 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_dcworst_source | +61.52 % (+180.96 ps), clkbuf_8 rise, 0.0139 ns | -1129.09 % (-329.69 ps), nor2_1 A->Y fall |
| tt_125C_1v80_10y_dcworst_card | +61.45 % (+183.52 ps), clkbuf_8 rise, 0.0137 ns | -905.92 % (-300.81 ps), nor2_1 A->Y fall |
