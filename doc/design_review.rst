Second design review: cases and what became of them
====================================================

The cases below came from a reading of the project's design and the specification (nothing was simulated for them). Each
is put here in short, with what the project did about it. The first review's findings are in ``doc/review.md``.

1. Four of the six specified cells are never signed off
   CI builds and checks only the sample set; a221oi_1, mux2i_2, fa_1 and o21ai_4 exist only in the release set, on which
   no step runs ``signoff run`` or the project's checks. A bad arc of one of them would ship unseen, and refinement,
   which looks only at interval midpoints, would not see it either. Rule for the release run, which comes with
   side-state screening: it runs ``signoff run -D set=release`` and every project check on all nine cells at all
   corners, and writes no release library unless both pass. Status: partly built. a221oi_1 and o21ai_4 are built
   at all eight corners, and o21ai_4 is in the CI sample. On the release build of commit 70fc50f,
   ``signoff run signoff/ageing.toml -D set=release`` ended ``SIGNOFF PASS`` and ``overtime check all --set release``
   passed on the seven cells of the release set. mux2i_2 and fa_1 are not built, and no step yet gates a release
   library on both runs: ``overtime:release:signoff-release-set`` and two ``overtime:cells:*`` rows in
   ``signoff/pending``.

2. A wider bound for a class of arcs lets a missed bound pass
   A rule that allows a class of arcs a bound up to twice the specification's, given a measured reason, lets the
   measured miss itself serve as the reason. The project does not use that rule: every check keeps the specification's
   bound, and a cell, arc or corner that misses it is left out of the library and listed with its error.
   ``signoff/ageing.toml`` sets no ``[models] wider``. Status: fixed; kept by ``tests/test_bounds.py`` (the charge bound
   is 2 %, the convergence limit 0.2 ps, and the signoff configuration widens nothing).

3. The receiver check can pass with the pin capacitance badly wrong
   Comparing absolute crossing times within 2 % or 1 ps lets a zero or a three-times capacitance pass behind a
   small source resistance. Rule for the ``receiver`` check: the 2 % applies to the lag that the pin
   adds (crossing with the pin minus crossing without it), and the source resistance is chosen per pin so that
   this lag is at least 20 ps. Status: fixed; ``overtime/checks/receiver.py`` (Rs is 40 ps over the pin's smaller
   capacitance, and a transistor lag under 20 ps is an error), kept by
   ``tests/test_receiver.py::test_a_resistance_that_gives_a_lag_under_20_ps_is_an_error`` and
   ``test_bound_just_past_two_percent_of_the_lag_both_ways``.

4. The cache returns old results after the extraction code is corrected
   A cache entry holds reduced data (measures and thinned vectors), so a fix in the raw reader or the thinning
   did not change any key. The key now also hashes the source of ``overtime/spice.py`` and
   ``overtime/measure.py`` (``REDUCER_SOURCES``), the code that reads and reduces raw files. Status: fixed;
   kept by ``tests/test_spice.py::test_key_changes_when_the_reducing_code_changes``.

5. The card-against-source comparison can compare two different side states
   For an arc without ``when``, each corner keeps its own slowest state per point, so the report could subtract one
   state's current from another's and call it the injection method's effect. Rule for the report
   (*overtime-ccs: method*, "Reports"): both methods are compared in the same side state at each point (the fresh
   corner's slowest, simulated where missing); the Liberty tables keep each corner's slowest state. Status: partly
   built. The first comparison (``overtime report methods``, ``reports/methods_logtime.md``) subtracts delays only at
   points where both corners took the same side state and counts the others (none on the release build of commit
   f18e189, where the screen keeps the same one state of every multi-state table at all six aged corners);
   simulating the fresh corner's state where they differ, the currents and the report's histograms are not built
   yet, listed as ``overtime:report``
   (``tests/test_report.py::test_points_of_different_side_states_are_not_compared``).
