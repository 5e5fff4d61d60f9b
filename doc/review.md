# Review table

One row per finding of the first design review (R1 to R11). A row names the test or run that
shows the fix where the part is built, or "not built yet" with the issue that builds it. The second review's
cases are in `doc/design_review.rst`.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| R1 | One ngspice process per transient breaks every time budget | fixed | One process fills one table: `decks/arc.sp` holds all 49 points of a 7x7 table, each set with `alter` (no re-parse); `tests/test_characterise.py::test_deck_for_negative_unate_fall` (49 points in one deck). `overtime bench` (method, "Current figures"): CPU 1.10x ngspice's analysis time; the per-point full-model-load way, which runs every point's whole window, takes about 47x more CPU. |
| R2 | OpenSTA's `ccs_ceff` falls back to NLDM on the check's own nets | fixed | `overtime check ccs_sta` in CI: the unseen points of `tests/cases/unseen/points.toml` are pi nets with `index_2[0] <= c2` and `c2 + c1 <= index_2[-1]` (`overtime/unseen.py::point_problems`, `tests/test_unseen.py`), written as a SPEF `*D_NET` per point, and a point whose calculator did not print its CCS debug lines fails (`tests/test_sta.py::test_fallback_to_the_tables_comes_back_without_ccs`, `tests/test_ccs_sta.py::test_a_point_that_fell_back_to_the_tables_fails_even_when_its_delay_agrees`). At commit 5a9c9ea no point of the 640 fell back under either calculator. |
| R3 | Receiver playback not mirrored for falling inputs | fixed | C1 is the first part of the edge in time on both edges (`overtime/measure.py::receiver_caps`: `tests/test_receiver.py::test_c1_c2_of_a_stepped_capacitor_by_hand`, a 1 fF / 3 fF capacitor gives (1, 3) fF on a rise and (3, 1) fF on a fall; the far threshold is the upper slew threshold on a rising input and the lower one on a falling input, `tests/test_characterise.py::test_the_far_threshold_of_the_receiver_capacitances_is_the_input_edge_s_last_slew_threshold`). `overtime check receiver` in CI plays the model (C1 until the node crosses the delay threshold, C2 after) and the transistor pin through one ramp source and Rs and compares the lag at 50 % and at the far slew threshold within 2 % (`tests/test_receiver.py::test_bound_just_past_two_percent_of_the_lag_both_ways`, `test_model_deck_with_equal_c1_c2_gives_the_rc_lag_by_hand` on both edges). The fault `receiver_c1_c2_swap` fails the check and passes on a clean copy (`signoff run`, faults); its model, nor2_1 B rising at tt_025C_1v80, was chosen by playing the swapped library first (a crossing moved by 24.7 % of the lag). On the sample build of commit 8d0f5bb no model meets the bound, so all 128 are left out and listed (*overtime-ccs: method*, "Receiver playback"). |
| R4 | The Yosys mapping check cannot pass on the CI sample | fixed | inv_1, nand2_1, nor2_1 are in `signoff/cells-sample.toml`; `build/lib/sample/merged/CORNER.lib` is written beside the per-cell files; `overtime check map` maps `tests/cases/map/adder4.v` and `mux4.v` at both fresh corners in every CI run; `tests/test_map.py`. |
| R5 | An accuracy miss could turn CI green through pending rows | fixed for the rows | `overtime check pending` in `.ci/run` fails on a row naming a gate or leaving a cell (or the corner) out of tt_025C_1v80; `tests/test_pending.py`. Of the gates, `idvg` (`overtime check idvg` in `make test`) and `formulas` (the hand-calculation tests of `tests/test_logtime.py`, `tests/test_powerlaw.py` and `tests/test_profile.py`, in `make test`) are built, and so is `ccs_sta` (`overtime check ccs_sta`, issue 10); so is `receiver` (`overtime check receiver`); `paths` is not; a row `overtime:ccs:CORNER/CELL/ARC/EDGE` may name tt_025C_1v80, because a left-out CCS group keeps its cell and NLDM tables there (`tests/test_pending.py::test_a_left_out_ccs_group_may_stand_at_the_reference_corner`, `test_a_ccs_row_must_name_one_group`); `tests/test_pending.py` refuses a row naming any of the eight gates, and `overtime check pending` prints the gates with no check yet under their own heading after the rows (`overtime/checks/pending.py::unbuilt`). |
| R6 | CCS vectors that start at 1 % of the swing bias every OpenSTA delay | fixed | `overtime/measure.py::current_vector` starts each vector where the output, after the input's feed-through dip, is back at its level at the ramp's start (0 % moved; at the ramp's start, where the output must have moved < 0.1 %, when there is no dip) and ends it at >= 99.9 %; `tests/test_measure.py`; `overtime check charge` compares every vector with C_load x VDD (2 %) in CI (every vector, bound 2 %; extremes in the method's "Current figures"); `tests/test_charge.py`, `tests/test_second_simulation.py` (charge by hand). |
| R7 | Fresh corners had no netlist at the path signoff simulates | fixed | `build/netlists/CORNER/CELL.sp` is the kit's subckt copied unchanged and is the file the decks include; `tests/test_characterise.py::test_deck_for_negative_unate_fall` asserts it equals the kit's text; `signoff/ageing.toml` sets `netlist = "build/netlists/{corner}/{cell}.sp"`, and signoff's logic and arcs checks pass on it. |
| R8 | The alpha hand check at 1e-9 cannot pass on a simulated duty cycle | fixed | The hand value is built from the stimulus's own ramps (`overtime/profile.py::ramp_alpha`, each ramp's crossing of VDD - V_stress in closed form) on the periodic stimulus, and the simulated alpha of inv_1's pMOS X1 (gate A, the 0.2 pin, source VPWR) is compared with it to 1e-4: `tests/test_profile.py::test_alpha_hand_check_on_the_0_2_pin` (and the nMOS X0 against 1 - ramp_alpha in `test_alpha_of_the_nmos_on_the_0_2_pin`); the pure formulas at 1e-9: `tests/test_profile.py::test_duty_cycle_trapezoid_by_hand`, `test_ramp_alpha_by_hand`, `tests/test_logtime.py::test_pmos_by_hand`, `test_nmos_by_hand`. The planted fault `tests/faults/alpha_complement.patch` (alpha replaced by 1 - alpha) fails that hand check in `signoff run`'s `faults` group. |
| R9 | The release run cannot fit 2 h on 8 cores with every side state on the full grid | fixed | `overtime/characterise.py::screen`: every state of a table with more than one runs at the grid's four corners and centre, and only the states whose delay or transition is the largest there, or within 0.2 ps of it (`[side_states] keep_within_ps`, the convergence limit), fill the grid (by delay alone before the review of commit 1793c57, row V3 below); refinement runs the kept states too. `tests/test_screen.py` (a state just inside and just past 0.2 ps, unequal values in both orders, a tie, a state missing from the results, a table whose slowest state changes across the grid). The release build of the seven cells at eight corners took 805.6 s on 6 workers (`overtime characterise --set release` at commit 2c3b22f); what the screen saves and risks is in `reports/screening.md`, which since row V4 below covers the table with the most states of each multi-state cell at every corner (*overtime-ccs: method*, "Side states"). |
| R10 | Grid refinement and fault rebuilds in CI cost more than the CI budget | fixed for refinement and the two ageing faults | `overtime refine` runs outside CI and commits `params/axes.toml`, on which every build characterises (`tests/test_refine.py`); it was run on the first five sample cells at four corners and on a221oi_1 and o21ai_4 at the two fresh corners (`overtime refine --cell`); mux2i_2 and fa_1 have no axes yet (`overtime:axes` in `signoff/pending`). The `[[fault]]` builds redo only their step: `pmos_shift_sign` runs `overtime age` for one corner (its profile transient from the cache) and `overtime check idvg`; `alpha_complement` runs one test; `receiver_c1_c2_swap` rewrites tt_025C_1v80's libraries from the cache and runs `overtime check receiver` at that corner, whose transistor runs come from the cache too (the project's root enters the cache key as a placeholder, `tests/test_spice.py::test_the_cache_key_does_not_depend_on_where_the_project_sits`). |
| R11 | Committed samples over budget | fixed | `samples/` holds xnor2_1 at tt_125C_1v80 and at tt_125C_1v80_10y_logtime_source (`make samples`; under 1 MB together), each a `[[rebuilt]]` entry of `signoff/ageing.toml`, so `signoff run`'s `rebuilt` check fails when a sample goes stale. |

## Review of the landed fresh engine (commit f411690)

One row per finding of that review, with the change made and the test or run that shows it.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| F1 | Pin capacitance: code cut the charge at the ramp's end, README said settled | fixed | Liberty's `capacitance`, `rise_capacitance`, `fall_capacitance` carry the charge into the pin over its whole edge, from the ramp's start until the circuit has settled, over VDD (*overtime-ccs: method*, "Pin capacitance", for the reason); `overtime/measure.py::pin_charge`; a point whose pin has not settled at the capacitance point is run again alone with a longer window (before commit b3fe935, its whole table was). Second simulation: `tests/test_second_simulation.py::test_pin_capacitance_matches_charge_through_a_resistor` on inv_1 (one stage) and clkbuf_8 (two stages), both edges, bound 2 % (the ramp-end window was 5 % and 13 % low on clkbuf_8); `tests/test_measure.py` (hand values, settling just inside and just past its tolerance). |
| F2 | The step followed the slower of ramp and output; the study never looked at (last slew, first load) | fixed | `overtime/characterise.py::max_step`: the step follows the output edge, the larger of tau and `step_ramp_fraction` x the ramp; `overtime converge` takes the four grid corners and the centre of every sample cell, both edges, both fresh corners (`reports/convergence.md`). The old rule moved (6, 0) by up to 0.573 ps; rules tried are listed in `params/characterise.toml`. |
| F3 | Interpolation tests could not fail | fixed | `tests/test_interp.py` on a 5 x 4 table bilinear in no cell, points in the first, a middle and the last interval and past each end, hand values from the four corners; the mutations "always the last interval", "always the first", `side="left"`, axes swapped, fractions swapped each fail a test. |
| F4 | The charge check passed with vectors missing | fixed | `overtime/checks/charge.py`: one vector per (index_1, index_2) of the sibling `cell_rise`/`cell_fall`; `tests/test_charge.py` (empty group, missing, extra, duplicated vector, no `cell_rise`). |
| F5 | The pending screen let `formulas` and `map` rows through | fixed | `overtime/checks/pending.py::GATES`; `tests/test_pending.py` (a row for each of the eight gates). |
| F6 | Stale and contradicting figures | fixed | every figure in the method's "Current figures" names its run; R6 above points to that table instead of quoting its own. |
| F7 | Values stood in for kit data | fixed | `default_max_transition` and `max_capacitance` from the kit or a `KitError`; `tests/test_kit_cases.py` on the garbled copies in `tests/cases/kit/` (generated by `tests/cases/kit/make_cases.py`). |
| F8 | The thinning budget was not reported | fixed | `overtime check charge` prints the largest current and running-charge thinning errors with their vectors and the counts past the targets, from `build/lib/SET/CORNER/thinning.csv`; the thinning itself now splits where the running-charge error swings inside a segment (`tests/test_measure.py::test_thin_splits_where_the_running_charge_error_swings_inside_a_segment`). Vectors past 0.2 % stood on `signoff/pending` as `overtime:vectors:thinning` until the vectors past it were all in groups that the `ccs_sta` gate leaves out: on the sample build of commit f45c17a with the list of G1 below, none of the 1243 written vectors is past either target, and the row is gone. `peak_A`, `q_raw_C`, `t_end_s` are gone. |
| F9 | `cli` and `bench` imported each other; two document folders | fixed | `overtime/provenance.py::commit`; both review tables in `doc/`. |
| F10 | Survivors of a one-token fault draw | fixed or named | grid swap: `tests/test_kit_cases.py` on a kit copy whose fall axes differ in values and count (`table_job` and `assemble`); `>=` to `>` in the crossing search: `tests/test_measure.py::test_crossing_on_a_sample_is_found_both_directions`; `<= tol` to `< tol` in the thinning stop: `test_thin_stops_when_the_deviation_equals_the_tolerance`; `t > t0` to `t >= t0`: changes no result in either window (a sample equal to the window's start is taken twice with zero width, and the thinning never keeps the copy). |

## Review of the landed ageing flow (commit 6150f9e), first part

One row per finding of the review that asked for the stress level, the Id-Vg check's wiring and tests that let
one-token changes through, with the change made and the test or run that shows it.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| A1 | The duty cycle's stress level sat on the edge of conduction (0.5 V) | fixed | `V_stress_V = 0.9` (VDD/2) in `params/profile.toml`, with its bracket as the reason. `tests/test_profile.py::test_the_stacked_nmos_alpha_does_not_hang_on_its_threshold` runs the committed mission case `tests/cases/profile/xnor2_1_mission.toml` at the level of `params/profile.toml`: X9's alpha there and at 1.5 V differ by less than 0.05, at 0.5 V by more than 0.2 (fails with the level set back to 0.5 V). `reports/devices.md` shows every device's alpha at 0.7, 0.9 and 1.1 V (`overtime/report.py::ALPHA_LEVELS_V`). The hand checks at alpha 0.2 and 0.8 (`tests/test_logtime.py`) and the alpha hand check on inv_1's 0.2 pin hold at the new level. The aged corners were rebuilt; their shifts are in the README's figures table. |
| A2 | The Id-Vg check could not see how the shifted device is wired | fixed | `overtime/checks/idvg.py::wiring` compares every aged netlist with the kit's subckt of its cell (ports, devices, drain, source and bulk nets, the net driving the gate, device type, W, L, other parameters) before any sweep; a difference is an error of the check. Cases `tests/cases/idvg/inv_1_source_gate_Y.sp` and `nand2_1_card_X3_gate_B.sp` (generated by `tests/cases/idvg/make_cases.py` with the project's injection code) fail it, the unmodified netlists beside them pass; `tests/test_idvg.py::test_miswired_netlist_fails_the_check_before_any_bench` runs `check()` on them. |
| A3 | The charge check's 2 % bound was never tested where the check applies it | fixed | `tests/test_charge.py::test_library_just_inside_and_past_the_bound` (library cases at +1.99, -1.99, +2.01 and -2.01 % on both edges) and `test_library_error_of_exactly_the_bound_passes`; `abs(err) <= 5 * BOUND` fails both. |
| A4 | Thresholds and slew derate were never tested with values that tell them apart | fixed | `tests/cases/kit/inv_1_thresholds_differ.lib` (derate 0.5, input thresholds 40 / 60 %, output 45 / 55 %, slew thresholds 10-90 % on rise and 30-70 % on fall); `tests/test_kit_cases.py::test_deck_levels_and_ramp_follow_the_thresholds_of_each_edge` (hand values of the rendered point deck, both edges) and `test_written_transition_is_the_measured_one_over_the_slew_derate`. Each of the four one-token changes of the finding fails one of them. The case also showed a defect: the reference time of a falling input was taken at in_th of the ramp, not 1 - in_th (hidden by the kit's 50 %). Fixed in `overtime/measure.py::reduce_arc_table`; `test_reference_time_is_where_the_simulated_input_crosses_its_own_threshold` runs one ngspice point per edge. |
| A5 | The pMOS Id-Vg bias was never checked | fixed | `tests/test_idvg.py::test_bench_drain_biases_of_both_polarities` asserts the rendered bias lines of both polarities in both sweeps. |
| A6 | The vector start's "last re-crossing" was tested with one dip only | fixed | `tests/test_measure.py::test_vector_starts_after_the_last_of_two_dips` and `test_vector_of_a_twice_dipping_output_starts_after_the_second_dip` (hand values; `idx[0]` fails both). |
| A7 | The convergence study's judgement had no test | fixed | `overtime/converge.py::compare`, called by `study`; `tests/test_converge.py` (0.21 / 0.05 ps and 0.05 / 0.21 ps, 0.19 ps inside, runs whose points do not pair refused). |
| A8 | Five survivors of a random one-token draw | fixed or named | refinement's edge loop: `overtime/refine.py::start_tables` and `tests/test_refine.py::test_refinement_starts_from_both_edges_of_every_arc_on_their_own_axes`; the crossing search's `[0]`: `tests/test_measure.py::test_crossing_is_the_first_in_the_asked_direction` (and `crossing` no longer takes a crossing that lies before `after` inside the segment that ends after it, `test_crossing_before_after_inside_its_segment_is_skipped`); `np.diff(v) <= 0`: `tests/test_idvg.py::test_vth_on_a_sweep_that_holds_a_gate_voltage_twice_is_an_error`. A random draw of 30 one-token changes over the code this review changed (seed 16, the test files of each module) left one survivor, `cell_names` to `cell_names[1:]` where `refine` starts its tables (nothing ran `refine()` itself); `tests/test_refine.py::test_refinement_loop_splits_only_the_table_that_misses_and_keeps_every_cell` now runs the loop on closed-form delays and fails on it. Two of the review's are equivalent: `req[m][0]` to `req[m][-1]` in the device table (`_model_requests` has already refused a model whose source and card corners list different devices, so both name the same set) and `hi > lo` to `hi >= lo` in a side state's sense (the line is reached only when `lo != hi`). |
| A9 | An output pin's `max_transition` was not written | fixed | `overtime/kit.py::max_transition` (a `KitError` when the kit gives none), written beside `max_capacitance`, which now comes through `kit.max_capacitance` in the writer too; `tests/test_kit_cases.py` (the `no_max_transition.lib` case, the value read and written back, the writer's refusal of either limit). |
| A10 | Gates not built yet were printed nowhere | fixed | `overtime check pending` prints, after its rows, the gates with no check yet (`overtime/checks/pending.py::unbuilt`: the gates less `overtime.cli.CHECK_ALL` less the two checked elsewhere); `tests/test_pending.py`. It printed `ccs_sta`, `paths` and `receiver` until `ccs_sta` joined `overtime check all`, printed `paths` and `receiver` until `receiver` joined it, and prints `paths` since. |

## Review of the landed ageing flow (commit 6150f9e), second part

One row per finding of the review that asked for a one-way module layout, a CI with room for the open gates and a
brief README, with the change made and the test or run that shows it.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| A11 | Six modules imported each other in a loop, and private names crossed module borders | fixed | Corner definitions, cell sets and parameter loading are in `overtime/corners.py`; fresh netlists and the trimmed model include in `overtime/netlist.py` (with `number_text`, which was `inject.source._num`); the Id-Vg bench and threshold extraction in `overtime/idvg.py`, which the card method's dvto search and the `idvg` check both call (the check only judges). `overtime characterise` and `overtime refine` write every corner's netlists (`overtime/cli.py::corner_netlists`: the kit's subckt at a fresh corner, the ageing steps at an aged one) and hand them to the characteriser, which imports nothing of the ageing flow. `tests/test_imports.py` builds the import graph from the source with `ast` (function-level imports included) and fails on a cycle, on a path from `characterise` to an ageing module and on an imported underscore name; its cases `tests/cases/imports/cyclic`, `acyclic` and `private` show each. No value moved: the sample build after the change hit the cache for every ngspice run (decks unchanged) and wrote every Liberty file, `points.csv`, `thinning.csv`, aged netlist, `shifts.json`, `overtime check idvg` and `check charge` output and report byte for byte as before, apart from commit stamps. |
| A12 | CI took half its hour before the open gates were built | fixed | Every point but the pin-capacitance point ends at its own `stop when` condition, after its ramp, once the output has moved 99.95 % of its swing (`decks/arc_point.sp`; `params/characterise.toml` `stop_moved_frac`), with four windows as its ceiling (`stop_ceiling_windows`), so that the lightest loads of two-stage cells need no retry round. Each point deletes the previous point's condition first; the pin-capacitance point keeps its one window. A pause of ngspice is a failure unless a stop condition was met (`overtime/spice.py::_failed`). Tests: `tests/test_stop.py` (a 0.01 ns point then a 1.5 ns point in one process, the slow one past its 2.5 ns ramp and equal to its run alone; the capacitance point after a stopped point, with its whole window and the same pin charge as alone; the deck's stop lines; a stop level outside the vector's end and the swing; the pause rule; clkbuf_8 A fall, where a stop at 99.95 % would leave the pin 0.59 % short of its settled 6.151 fC); `tests/test_measure.py` (a stopped point that ends at or before its ramp's end, a capacitance point that ends 1 fs before its window's end). The thinning scores its segments with one `reduceat` (the same points as a plain loop, `tests/test_measure.py`). Set-up installs no unused package and compiles nothing at install time, and `make test` runs the unit tests beside the sample build. Figures: `overtime bench` at commit bb46810 took 8.29 s of CPU for its 49 points (0.169 s a point) against 20.67 s (0.422 s a point) at commit 3f9a218, where every point ran its whole window, both on one idle core of this machine; `overtime converge` at commit 250fde8 gave every one of its 100 rows as before (largest move 0.064 ps); the sample build of commit 6150ee0 was byte for byte the build of b4470d9 apart from commit stamps; clean-clone CI on 2 cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`) took 1473 s at commit 6e5b6cf, 1460 s at 9ec8983 and 1437 s at f47bed3 (the same tables), against 1592 s at 250fde8 (early end only) and 2918 s at 6b53ccd (README's figures). |
| A13 | The README was 31 kB, a design document and a changelog | fixed | The README is a page: what the project makes, the two set-up commands, sign-off, the flow steps and where things are. The table of current figures, each naming its run, is the method's last section. The commit log keeps the history. |

## Review of the CCS gate (commit 29b2359)

One row per finding of the review that drew 48 held-out pi-net points over the eight corners, with the change made
and the test or run that shows it.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| G1 | Four points a group never sampled a slow input into a light load, where `prima` missed on two kept groups | fixed | `overtime/unseen.py::draw_group` draws eight points a group, one in each corner cell of the grid (`CORNER_CELLS`) and four anywhere, with c2 up to `c2_share_max_light` = 0.95 of the total in the two light-load cells; a cell that cannot hold a point is an error naming the group; `select` refuses a group with an empty corner cell. The review's two points are `tests/cases/unseen/review.toml`, judged with their groups and exempt from the off-grid rule only; one that names an unknown corner, cell or group is an error (`unseen.review_problems`, `select`). `overtime refine` writes `params/axes.toml` only after the points are selected on the new axes (`overtime/refine.py::write_axes`). Tests: `tests/test_unseen.py` (each corner cell left empty in turn, a narrowed first load interval, review points on and off the axes, refine keeping the old axes when a drawn point lands on the new grid). On the sample build of commit f45c17a, `ccs_ceff` keeps 154 of 160 groups (159 with four points a group) and `prima` 21 (49); 140 groups are left out (112 before) and stand on `signoff/pending`. The inv_1 review point gives +9.47 % under `prima` (259.01 ps against 236.61 ps), as the review measured. |
| G2 | The claim that `prima` misses on its own vector was one figure, not one per row | fixed | For every row left out under `prima`, `overtime check ccs_sta` times `prima` at the grid point nearest the worst point on `merged_full`, with the grid load as one capacitor at the driver pin (`overtime/sta.py::write_spef_lumped`), and prints `prima`'s delay minus the table's own `cell_rise`/`cell_fall` (`overtime/checks/ccs_sta.py::grid_evidence`, `library_tables`); a fallback or a missing figure fails. Tests: `tests/test_ccs_sta.py` (the nearest index on a log scale, the table's value and not its transpose, a fallback, a missing result, table or point, the first slew raised by one part per million, the whole gate on a stand-in build). On the build of commit f45c17a, 133 of the 138 rows show `prima` further than max(5 %, 2 ps) from the table's own delay at the grid point. |
| G3 | A run on some corners failed on the other corners' rows | fixed | `overtime/checks/ccs_sta.py::judge` and `run` take only the rows of the corners run; `tests/test_ccs_sta.py::test_only_the_rows_of_the_corners_run_are_judged` and `test_the_gate_on_one_corner_judges_its_listed_group_and_times_prima_at_its_grid_point`. |
| G4 | A misspelt calculator kept a group out for good | fixed | `overtime/liberty.py::load_left_out` refuses any calculator but `ccs_ceff` and `prima`; `tests/test_ccs_sta.py::test_a_calculator_other_than_ccs_ceff_or_prima_is_refused`. |
| G5 | The published-library check had no test | fixed | `tests/test_ccs_sta.py::test_a_listed_group_still_in_the_published_library_fails_the_gate` runs the whole gate on a stand-in build whose published library still takes CCS for a listed group. |
| G6 | 66 references pointed at a plan that users of the project do not have | fixed | Comments, docstrings, decks, tests, parameter files and pending rows cite *overtime-ccs: method* by section or state the fact in place; the generated `tests/cases/idvg/*.sp` were written again by their generator. |
| G7 | The specification's later items had no pending row | fixed | `signoff/pending` rows `overtime:later:hci`, `overtime:later:nbti_variability_mc`, `overtime:later:kit_ihp-sg13g2`, `overtime:later:c_extracted_netlists` and `overtime:later:scale_out`; `tests/test_pending.py::test_the_specification_s_later_items_stand_on_the_committed_list_until_built`. |
| G8 | Five survivors of a random one-token draw, two more that looked equivalent | fixed or named | device length: `tests/test_idvg.py::test_criterion_current_of_a_device_without_a_positive_finite_size_is_refused`, and `overtime/profile.py::devices` now refuses a zero, negative or infinite w or l (`tests/test_profile.py::test_devices_of_a_kit_subckt_and_lines_it_refuses`); a finished table refined again: `tests/test_refine.py::test_a_finished_table_is_not_refined_again`; a garbled `thinning.csv`: `tests/test_charge.py::test_thinning_csv_with_text_after_a_closing_quote_fails`; the vector-point limit: `tests/test_measure.py::test_thin_of_a_polyline_at_and_just_past_max_points`, `test_vector_that_cannot_meet_its_targets_stops_at_max_points`, `tests/test_charge.py::test_row_of_two_points_passes_and_of_one_point_fails`; the Id-Vg sweep's end: `tests/test_idvg.py::test_shift_of_a_unit_without_positive_current_at_full_gate_drive_is_refused`, `test_vth_with_zero_current_just_below_the_crossing_is_an_error`. The first `output_current` group of an edge and a vector's single `index_1` cannot differ from the last, because the charge check refuses an edge with any other number of groups and a vector with more than one index value before it reads them; those refusals now have cases (`tests/test_charge.py::test_two_output_current_groups_of_one_edge_fail`, `test_vector_with_two_index_values_fails`). |

## Review of the accuracy design (commit 1793c57)

One row per fault that review found, and the design review's case of the written library, with the change made and
the test or run that shows it.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| V1 | The written library missed where the gate never looked: o21ai_4 B1 rise at tt_025C_1v80, whose group was left out under `prima`, gave +8.29 % under every calculator on the NLDM tables | fixed | `overtime check ccs_sta` times the written library (`merged`, and `merged_nldm` for a listed edge) at every point of its corners under `ccs_ceff` and `prima`, with `dmp_ceff_elmore` reported beside them (`overtime/checks/ccs_sta.py::judge_written`, `run`); an arc edge that misses is left out whole and listed as an `[[edge]]` row with a lumped-load run (`tests/test_ccs_written.py::test_a_written_library_point_that_misses_fails_unless_its_edge_has_a_row`, `test_the_gate_compares_a_listed_edge_s_cause_with_its_lumped_run`, `test_an_edge_left_out_loses_its_tables_and_the_other_edge_keeps_its_own`, `test_opensta_reads_a_library_with_an_edge_left_out_and_times_the_edge_kept`). The point is the third review point of `tests/cases/unseen/review.toml`, and the release draft lists its edge under both calculators (+8.30 %, the table 42.70 ps against ngspice 42.75 ps at the lumped load, so the effective-capacitance reduction misses). |
| V2 | One calculator of a listed group was never judged: clkbuf_8's fall at tt_125C_1v80_10y_logtime_card listed under `prima` had `ccs_ceff` at +14.68 % | fixed | A `[[group]]` row per group and calculator, each judged on its own, and a calculator without its own row must pass (`overtime/checks/ccs_sta.py::judge`; `tests/test_ccs_sta.py::test_each_calculator_of_a_group_is_judged_against_its_own_row`, `test_a_calculator_without_its_own_row_must_pass_on_a_group_listed_under_the_other`). The list was drafted again on the release build, so every `ccs_ceff` miss now has its own row and figure. |
| V3 | Side-state tables stepped between points: a221oi_1 A1 and A2 fall_transition at tt_025C_1v80 followed the delay's state (3.39 and 3.38 ps against 2 ps) | fixed | The screen keeps a state by its delay or its transition, and each NLDM table takes its own largest over the kept states (`overtime/characterise.py::kept_states`, `assemble`; `tests/test_screen.py::test_a_state_is_kept_by_its_transition_where_its_delay_would_drop_it`, `test_assemble_takes_delay_and_transition_from_their_own_slowest_state`); refinement does the same between points (`tests/test_refine_check.py::test_refinement_takes_the_largest_delay_and_the_largest_transition_apart`). `overtime refine --check-only` on all ten a221oi_1 tables at both fresh corners found no point past half the bound, so the two `overtime:interpolation` rows left `signoff/pending`. |
| V4 | The screen's cover was claimed, not run: `ccs_sta` does not catch a dropped state on a listed group, and no run compared the screen with every state outside one arc | fixed | `overtime report screening --set release` runs every state at every grid point of the table with the most states of each multi-state cell at every corner, delay and transition against the written table (`overtime/report.py::screen_study`; `tests/test_report_screen.py::test_a_dropped_state_just_past_the_limit_is_listed_and_one_at_or_inside_it_is_not`, `test_the_study_runs_every_state_of_the_largest_table_and_lists_what_passes_the_limit`); *overtime-ccs: method*, "Side states", says what the screen and the study cover and what they do not. |
| L18 | (design review) A written library that misses at an unseen point kept the arc | fixed | As V1: the edge is left out of the per-cell and merged libraries and listed with the written library's error, calculator and pi net, and a draft times the library without each group it would leave out (`merged_nldm` at every point), so a removal that makes a new miss shows in the same draft (`tests/test_ccs_written.py::test_an_edge_row_is_drafted_with_the_lumped_figure_of_its_worst_point`). |
| V5 | Six survivors of a seeded one-token draw (seed 20261221, 30 changes over the code added since commit 1793c57) | fixed | `tests/test_ccs_draft.py`: the draft's written figure of a drafted group (`test_the_draft_times_a_drafted_group_on_the_nldm_library_and_every_other_group_on_its_ccs_model`), a draft at two corners (`test_the_draft_at_two_corners_lists_the_first_corner_s_edge_with_its_lumped_figure`), the note on listed edges at corners not timed, an indented arc-edge row at the reference corner, a receiver row in the merged library, the rounding of the lumped figures. The other 24 changes failed a test. |
| V6 | The draw seldom reached the shielded end of its range: `ccs_ceff` missed clkbuf_8 and o21ai_4 there by up to 56 %, their NLDM edges by 21 % | fixed | One shielded point a group (`overtime/unseen.py::draw_shielded`); misses listed |
| V7 | The documents did not name the pi nets that the CCS timing claim covers | fixed | README and method ("CCS timing at unseen points") claim rpi up to 2 kohm with c2 at least 0.2 of the load |
| V8 | The shielded point, at 2 kohm alone, missed clkbuf_8's fall, whose error peaks at the top load below 2 kohm | fixed | Top points at 1, 1.5 and 2 kohm (`overtime/unseen.py::draw_top`); the edge left out and listed |
