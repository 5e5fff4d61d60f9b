# Review table

One row per finding of the first design review of the architecture (R1 to R11). A row names the test or run that
shows the fix where the part is built, or "not built yet" with the issue that builds it. The second review's
cases are in `doc/design_review.rst`.

| # | Finding (short) | Status | Shown by |
|---|---|---|---|
| R1 | One ngspice process per transient breaks every time budget | fixed | One process fills one table: `decks/arc.sp` holds all 49 points of a 7x7 table, each set with `alter` (no re-parse); `tests/test_characterise.py::test_deck_for_negative_unate_fall` (49 points in one deck). `overtime bench` (README, figures): CPU 1.05x ngspice's analysis time; the per-point full-model-load way takes about 38x more CPU. |
| R2 | OpenSTA's `ccs_ceff` falls back to NLDM on the check's own nets | not built yet | issue 5 (`ccs_sta` with pi nets from a SPEF, calculator recorded per point) |
| R3 | Receiver playback not mirrored for falling inputs | not built yet | issue 5 (`receiver` check, C1 first in time on both edges) |
| R4 | The Yosys mapping check cannot pass on the CI sample | fixed | inv_1, nand2_1, nor2_1 are in `signoff/cells-sample.toml`; `build/lib/sample/merged/CORNER.lib` is written beside the per-cell files; `overtime check map` maps `tests/cases/map/adder4.v` and `mux4.v` at both fresh corners in every CI run; `tests/test_map.py`. |
| R5 | An accuracy miss could turn CI green through pending rows | fixed for the rows | `overtime check pending` in `.ci/run` fails on a row naming a gate or leaving a cell (or the corner) out of tt_025C_1v80; `tests/test_pending.py`. The gates themselves (`ccs_sta`, `paths`, `idvg`, `receiver`) are not built yet (issues 3, 5, 7). |
| R6 | CCS vectors that start at 1 % of the swing bias every OpenSTA delay | fixed | `overtime/measure.py::current_vector` starts each vector where the output, after the input's feed-through dip, is back at its level at the ramp's start (0 % moved; at the ramp's start, where the output must have moved < 0.1 %, when there is no dip) and ends it at >= 99.9 %; `tests/test_measure.py`; `overtime check charge` compares every vector with C_load x VDD (2 %) in CI (1960 vectors, largest error 0.74 % in the run quoted in the README); `tests/test_charge.py`, `tests/test_second_simulation.py` (charge by hand). |
| R7 | Fresh corners had no netlist at the path signoff simulates | fixed | `build/netlists/CORNER/CELL.sp` is the kit's subckt copied unchanged and is the file the decks include; `tests/test_characterise.py::test_deck_for_negative_unate_fall` asserts it equals the kit's text; `signoff/ageing.toml` sets `netlist = "build/netlists/{corner}/{cell}.sp"`, and signoff's logic and arcs checks pass on it. |
| R8 | The alpha hand check at 1e-9 cannot pass on a simulated duty cycle | not built yet | issue 3 (profile step) |
| R9 | The release run cannot fit 2 h on 8 cores with every side state on the full grid | not built yet | issue 6 (side-state screening); today every sensitising state fills the whole grid, and the sample cells have one state per arc |
| R10 | Grid refinement and fault rebuilds in CI cost more than the CI budget | not built yet | issue 5 (refinement with the release build, `params/axes.toml`); fault builds with issues 3 and 5 |
| R11 | Committed samples over budget | not built yet | issue 3 (`samples/` with one cell at two corners under `[[rebuilt]]`) |
