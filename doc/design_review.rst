Design review findings
======================

The findings below were raised against the plan of the bench before it was built, and a few more were found while it was built. Each row gives the failing case, its severity, what was done about it, and the test or run that shows it. A finding that belongs to a part not built yet says so, and that part stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - P1
     - The plain netlist of lpflow_clkbufkapwr_16 rises about 21% faster than the kit's cell_rise at tt (0.1224740 ns input, 29.5 fF load), so timing the kit's Liberty against plain cells measures the missing cell parasitics.
     - blocks a gate
     - The stage decks use the Magic RC extraction from ``signoff extract signoff/stages.toml``. Measured at that point: kit 159.6 ps, extracted cell 160.7 ps (+0.7%), plain cell 126.1 ps (−21.0%).
     - ``tests/test_cell_delay.py``: test_extracted_cell_rise_is_near_kit_table, test_plain_cell_rises_faster_than_kit_table. The STA comparison belongs to the SPEF and OpenSTA part, which is not built.
   * - P2
     - The document's rank-one blocks were expected to miss the net-delay bound at a ±30% vertex on a large tree.
     - wrong result
     - Both methods are built and played back. The shipped method of each stage is chosen over all corners by ``adpole select`` and committed in baselines/shipped.csv. A stage whose document model misses is listed as ``miss:document_method:STAGE``.
     - The figures ``document_*`` and ``moment_*`` of every bench, at every corner.
   * - A1
     - The stage-delay bound of buf16 is about 25 ps, more than the error of a model frozen at nominal widths, so no net-model fault could fail that gate.
     - check that cannot fail
     - The net delay from driver pin to sink is measured and gated as wire_delay_error_ratio.
     - ``tests/test_reduce.py``: test_width_frozen_model_misses_net_delay (ratio 4.78 frozen, 5e-5 at the right widths).
   * - A2
     - The Elmore first moment was to be scored against the stage delay, which is mostly the cell's.
     - wrong result
     - Elmore is compared with the net delay only. The Elmore and PRIMA baselines are not built yet.
     - Pending as unbuilt:study:baseline_errors.
   * - A3
     - The locked limits held rows for two stages and no STA row, and accuracy rows cannot be pending.
     - blocks a gate
     - The project's configuration adds the spec rows of a part in the change that builds it. This change adds no rows beyond the locked ones, because it builds buf1 and buf16 only.
     - ``signoff validate signoff/stages.toml``.
   * - A4
     - A reltol or method change moves buf1's delay by less than a bound, and a cached re-run shows zero drift by construction.
     - check that cannot fail
     - The analysis is fixed at ``.tran 1p TSTOP 0 2p`` with klu, gear and reltol 1e-4, and the bench has ``--no-cache``. The watch itself is not built yet.
     - Pending as unbuilt:watch:options and unbuilt:watch:zero_drift.
   * - A5
     - With C in farads an absolute deflation would drop every moment after the first.
     - wrong result
     - Matrices are scaled to kΩ, fF and ps, and deflation is relative to each vector's norm.
     - ``tests/test_reduce.py``: test_si_units_keep_order, test_si_units_span_same_document_basis.
   * - B1
     - The KAPWR fault keeps every sink below its threshold, so the bench would stop and every row would error rather than fail.
     - blocks a gate
     - Self-checks are figures with spec rows (svd_identity_residual, span_residual, rail_error_mv at the operating point). The bench exits non-zero only when ngspice fails or a kit file is missing.
     - The faults check of ``signoff run signoff/stages.toml``, with tests/faults/kapwr_low_rail.patch.
   * - B2
     - A negated rank-one vector spans the same space, so no delay moves.
     - check that cannot fail
     - The fault negates the vector where svds returns it and is caught by the SVD identity. No delay moves under it.
     - tests/faults/negated_sensitivity.patch in signoff's faults check, and ``tests/test_faults.py``.
   * - B3
     - The cache key left out the simulator, so a warm cache would answer for a new ngspice.
     - wrong result
     - The key holds the libngspice version, the library's sha256 and the text of every .spiceinit it can read.
     - ``tests/test_playback.py``, the cache key tests.
   * - B4
     - 0.1224740 ns is not an index_1 point of the ss Liberty.
     - minor
     - The same input transition is used at every corner, with no claim that it is a grid point.
     - None needed.
   * - C1
     - With every sink a port, buf16's model had order 111 and took 15 s a transient.
     - budget overrun
     - The driver pin is the only port, and sinks are read through the projection. Orders are 17 (document) and 29 (moment) on every case.
     - Bench logs give each order. doc/figures.rst gives the time of each model alone.
   * - C2
     - Faults on buf16 rows would take about an hour.
     - budget overrun
     - Every fault aims at a buf1 row.
     - CI duration printed by .ci/run.
   * - C3
     - The watch tests were not budgeted.
     - budget overrun
     - The watch tests are to run buf1 at tt. The watch is not built yet.
     - Pending as unbuilt:watch:baseline.
   * - C4
     - The plan came to 63 minutes of CI.
     - blocks the CI gate
     - C1 to C3.
     - CI duration printed by .ci/run.
   * - C5
     - The first step held too much.
     - budget overrun
     - The first step is narrowed to buf1 and buf16 through signoff.
     - The issue sizes.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - A sink crossing that never happens was to be left out of a worst-case figure, which could then pass on the remaining sinks.
     - check that cannot fail
     - When any time of any unseen sample, sink or edge is missing or not finite, in the full or the reduced net, the figure that uses it is not printed and the bench log names the missing time. signoff then fails the row for want of a value.
     - ``tests/test_playback.py``, the score tests with a missing time.
   * - R2
     - The shipped method depends on every corner, but each bench sees one corner, so a fallback inside a bench could leave the shipped model unjudged at another corner.
     - wrong result
     - The choice is committed in baselines/shipped.csv, written by ``adpole select`` from runs at tt, ss and ff. Every bench prints the gated figures of that method, with no fallback. ``make test`` runs ``adpole select --check``, which fails when the committed choice differs from the one the runs give.
     - ``tests/test_playback.py``, the select tests, and ``make test``.
   * - R3
     - The sink capacitance depends on the corner, but the model files had no corner in their path, so one corner's files could replace another's.
     - wrong result
     - Models are written to build/models/CORNER/STAGE/METHOD.sp with the corner in the subcircuit name. The pole study is not built yet, and its pending row carries the rule that it runs per corner with the sink capacitances in its cache key.
     - ``tests/test_playback.py``, the model path test. Pending as unbuilt:study:pole_histogram.
   * - R4
     - A baseline that holds only the nominal sample does not report drift in the variational part of a model.
     - wrong result
     - Not built yet. The pending row of the baseline carries the rule that delay and slew rows are kept at the nominal point and at the eight vertices.
     - Pending as unbuilt:watch:baseline.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W1
     - The largest singular value of M_met2 is repeated, √5 twice on buf1 and seventeen times on buf16, because the met2 legs are alike. svds then returns a dominant vector that depends on rounding, and the document basis built in SI units and in scaled units spanned different spaces (largest principal-angle sine 0.99).
     - wrong result
     - Where the top singular value is repeated to 1e-10, the vector of that left subspace nearest the driver's response R0 is taken, so the basis depends on the net alone.
     - ``tests/test_reduce.py``: test_si_units_span_same_document_basis.
   * - W2
     - libngspice built with OpenMP evaluates devices on two threads by default, whatever OMP_NUM_THREADS says.
     - budget overrun
     - Every session sets ``num_threads=1`` before a circuit is loaded.
     - ``tests/test_ngspice.py``, the thread setting test.
   * - W3
     - A passivity check on a matrix holding NaN raised in the eigenvalue solver instead of counting the vertex as failing.
     - wrong result
     - A non-finite matrix counts as a failing vertex.
     - ``tests/test_reduce.py``: test_passivity_refuses_non_finite.
