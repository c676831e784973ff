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
     - The first landing played back the Magic RC extraction. Finding K1 moved every stage deck, the characterisation and the ngspice side of STA to the kit's plain netlist, so the project's own Liberty describes the netlist that ngspice simulates. The plain and RC-extracted cells are measured against the kit's tables at one point per driver and corner.
     - doc/cell_delay.rst, made by ``python -m adpole.celldelay table``, and ``tests/test_cell_delay.py``.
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
     - Elmore is compared with the full net's measured net delay only, as elmore_wire_delay_error_ratio, which gates nothing.
     - ``tests/test_poles.py``: test_elmore_of_two_segment_line_by_hand, test_elmore_figure_by_hand.
   * - A3
     - The locked limits held rows for two stages and no STA row, and accuracy rows cannot be pending.
     - blocks a gate
     - The project's configuration adds the spec rows of a part in the change that builds it: the eight rows of buf4, inv2 and inv8, the STAGE_sta rows, and the stretch rows STAGE_pole_tail and STAGE_pole_vertex. The locked file gains them at the next review.
     - ``signoff validate signoff/stages.toml``.
   * - A4
     - A reltol or method change moves buf1's delay by less than a bound, and a cached re-run shows zero drift by construction.
     - check that cannot fail
     - The analysis is fixed at ``.tran 1p TSTOP 0 2p`` with klu, gear and reltol 1e-4, and the bench has ``--no-cache``. Zero drift is shown by two runs without the cache. The flagged option change is gmin=1e-6, measured to move buf1's rise delay by 3.9 ps (1.8 of its bound), and gmin=1e-7 (0.18 of its bound) must not be flagged. reltol 1e-2 and method=trap move no delay by more than 0.013 ps.
     - ``tests/test_watch.py``: test_zero_drift_of_two_runs_without_cache, test_option_change_past_a_bound_is_flagged_by_name, test_option_change_inside_every_bound_is_not_flagged. doc/watch.rst gives the measured changes.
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
     - Every fault aims at one row at one stage: three at buf1 rows and the dropped-blocks fault at buf16's wire-delay row (finding S5).
     - CI duration printed by .ci/run.
   * - C3
     - The watch tests were not budgeted.
     - budget overrun
     - The watch tests run buf1 at tt: five bench runs of about 32 s of CPU each without the cache.
     - ``tests/test_watch.py``, and the CI duration printed by .ci/run.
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
     - Models are written to build/models/CORNER/STAGE/METHOD.sp with the corner in the subcircuit name. The pole study runs per corner, with the sink capacitances in its cache key.
     - ``tests/test_playback.py``, the model path test. ``tests/test_poles.py``: test_cache_key_changes_with_sink_capacitance.
   * - R4
     - A baseline that holds only the nominal sample does not report drift in the variational part of a model.
     - wrong result
     - baselines/CORNER.csv keeps the delay and slew items at the nominal point and at the eight vertices, each item naming its sample.
     - ``tests/test_watch.py``: test_item_count_per_stage, test_model_edit_past_a_bound_is_flagged.

Findings after the first landing
--------------------------------

These findings were raised after buf1 and buf16 were first signed off. Each was fixed at its cause, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - K1
     - lpflow_clkbufkapwr_1 at tt into 40 fF: OpenSTA on the kit's Liberty gave 400 ps at the sink against 488 ps from the RC-extracted playback, and at ff the extracted cells were up to 43% slower than the kit's tables, so a 10% timed-path gate on the kit's Liberty would fail for a reason the project cannot change.
     - blocks a gate
     - One netlist, the kit's plain SPICE, is used for playback, characterisation and the ngspice side of STA. The gated timed paths use the project's own Liberty of that netlist. The kit's Liberty is timed on the same SPEF, and a stage and corner whose paths miss 10% on it is listed as kit:sta:STAGE/CORNER with the kit table's own error.
     - doc/cell_delay.rst (plain and RC-extracted cells against the kit's tables), the sta_path_error_pct and kit_sta_path_error_pct figures of every stage bench, doc/sta.rst.
   * - T1
     - buf1's net delays (0.93 to 1.35 ps) lie under the 2 ps floor, so a width-frozen buf1 model scores 0.13 of the bound, and every planted fault aimed at buf1. The dropped-blocks patch kept the dropped vectors in the list that span_residual reads, while the plain edit passed everything.
     - check that cannot fail
     - The dropped-blocks fault is now the plain edit (the document branch projects on the Krylov vectors alone) and is caught by spec:buf16_wire_delay, at 1.35 of the bound at every corner. The negated-sensitivity fault negates exactly one vector, the right singular vector of M_met2's repeated top value, and is caught by spec:buf1_svd_identity (residual 2). The KAPWR fault is caught by spec:buf1_rails (500 mV) and the SPEF unit fault by spec:buf1_sta. buf1's accuracy rows cannot fail from a width-model error, because its net delays are under the 2 ps floor, while finding A1 holds for buf16.
     - The faults check of ``signoff run signoff/stages.toml``. ``tests/test_faults.py``: test_negated_sensitivity_breaks_one_triplet, test_dropped_parameter_blocks_leave_the_krylov_vectors.
   * - T2
     - pytest.approx(x, rel=r) keeps an absolute tolerance of 1e-12, so a capacitance in farads passed at any value. The segment capacitance at 10 times its value and a sink capacitance read from rise_capacitance both passed.
     - check that cannot fail
     - Every approx call on a physical value passes abs=0 or compares scaled units.
     - Both mutants were re-run against the suite. The segment capacitance at 10 times its value fails ``tests/test_netlist.py``: test_segment_against_lef_values, and the sink capacitance read from rise_capacitance fails ``tests/test_kit.py``: test_liberty_tt (2.185 fF against 2.097 fF) and three more.
   * - T3
     - A mutant that reads every copy's sink waves from the full copy scored full against full with all tests green. The moment method without its C sensitivities, the input threshold used for an output crossing, and a Liberty whose nom_temperature differs from the corner also survived.
     - check that cannot fail
     - Tests on unequal copies in both orders, on thresholds that all differ (input 40 and 45%, output 60 and 55%, slew 10/90 and 20/80%) for a buffer and an inverter, on the reduced net's moments and their width derivatives, and on a nom_temperature mismatch.
     - ``tests/test_playback.py``: test_each_copy_is_measured_on_its_own_waves, test_thresholds_apart_by_hand. ``tests/test_moments.py``: test_first_moments_match_at_every_sink, test_moment_method_matches_the_first_moments_width_derivative. ``tests/test_kit.py``: test_load_corner_checks.
   * - T4
     - The cache key hashed included files one level deep, while the device model cards sit three levels down, and the bench log named only the plain netlist.
     - wrong result
     - The deck's files are walked through every .include and .lib at any depth, with the section of each .lib. The key holds each file's sha256 and the source of measure.py, playback.py and ngspice.py, and the bench log names every file with its sha256.
     - ``tests/test_playback.py``: test_deck_files_follow_every_depth_and_only_the_section, test_cache_key_follows_a_third_level_include, test_cache_key_follows_contents_not_paths, test_cache_key_of_a_missing_include_fails.
   * - T5
     - The analysis and options were held in the template and again as constants, so a changed template was logged and keyed as unchanged.
     - wrong result
     - playback.ANALYSIS and playback.OPTIONS are the one source. The deck template takes them through @ANALYSIS@ and @OPTIONS@, and the log and the key read the same constants.
     - ``tests/test_playback.py``: test_options_reach_deck_key_and_log.
   * - T6
     - .ci/run's guard matched pending keys by their ending, so stages:spec and stages:spec:buf16_* passed.
     - check that cannot fail
     - ``python -m adpole.pending`` reads each key as NAME:CHECK:ITEM and fails on a spec, arcs or reference row that is not a project unbuilt row, and on a row that does not parse.
     - ``tests/test_pending.py``: test_accuracy_rows_fail, test_garbled_rows_fail.
   * - D3
     - The shipped document model's dominant-pole error was 0.36% (buf1) and 0.91% (buf16) over 200 random samples, against the reference document's 0.12% and 0.3%.
     - compared only
     - The pole study reports every model over 1000 random points and the vertices, and the document method's orders, including the number of singular triplets per operator, were swept. No set up to the moment method's order met both figures on every stage, so the default q = 4, r = 2 and one triplet are kept and the tails stand as stretch rows and as a listed miss.
     - doc/pole_study.rst, the STAGE_pole_tail and STAGE_pole_vertex rows of ``signoff run signoff/stages.toml``.
   * - S1
     - A separate STA bench started beside the stage benches inside signoff's run would find no playback results, or stale ones.
     - blocks a gate
     - The stage bench writes the SPEF and runs OpenSTA after its own playback, so each STAGE_sta row reads the figures of the same run. The SPEF unit fault aims at buf1, which has met3 wire.
     - The spec and faults checks of ``signoff run signoff/stages.toml``.
   * - S2
     - A driver left out of the project's Liberty makes its stage's STA run fail to link, while its STA row cannot be pending.
     - blocks a gate
     - Liberty misses are cleared before the STA rows are judged. A driver missing from the library leaves its row without a value, so the row fails.
     - ``signoff run signoff/lpflow.toml`` and the STAGE_sta rows.
   * - S3
     - kit:sta rows were keyed to no signoff configuration, so nothing failed when one was stale, missing or misquoted.
     - check that cannot fail
     - After signoff's run, ``python -m adpole.kitsta`` reads report.json and fails on a listed row that is not measured so, a measured miss that is not listed, or a quoted error that differs from the figure.
     - ``tests/test_kitsta.py``, and ``make test``.
   * - S4
     - make test would play the stage set three times, because the cache key hashed header paths that differ under signoff.
     - budget overrun
     - signoff's run is the only playback of make test. Each bench writes build/results/CORNER/STAGE.json, which ``adpole select --check``, ``python -m adpole.report`` and ``adpole baseline check`` read, and the cache is keyed on file contents rather than paths. The baseline check plays stages again only under an option, model or corner change.
     - ``tests/test_playback.py``: test_cache_key_follows_contents_not_paths. The CI duration printed by .ci/run.
   * - S5
     - On a linear stand-in the plain dropped-blocks edit scored 1.26 to 1.40 of the wire-delay bound on buf16 but only 1.07 on inv8.
     - minor
     - The fault aims at buf16 alone. Net-model faults are caught by accuracy rows, and SVD and supply faults by the self-check of what they break.
     - The faults check of ``signoff run signoff/stages.toml``.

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
   * - W4
     - Over the 26 unseen samples of the six parameters the document model misses the net-delay bound on buf16 (1.020 to 1.036 of it) and inv8 (1.168 to 1.172), while the moment model stays within 0.035 everywhere. Both stages therefore ship the moment model, and the dropped-blocks fault, which empties the document branch alone, can no longer fail a buf16 or inv8 row.
     - wrong result
     - ``adpole select`` ships the moment model on buf16 and inv8, and both document misses stand in signoff/pending as miss:document_method rows. Under the dropped-blocks patch the document model scores 1.180 of the net-delay bound on buf4 and 1.046 on inv2 at tt, so the fault now aims at buf4_wire_delay.
     - The faults check of ``signoff run signoff/stages.toml``. baselines/shipped.csv and ``adpole select --check`` in ``make test``.
   * - W5
     - The sky130 sessions ran without the kit's compatibility mode, so the ff buffers rose about 2.7% slow and one table center missed by 5.4%.
     - wrong result
     - Every sky130 session runs the kit's spinit commands first.
     - ``tests/test_kit_mode.py``.

Findings of the review after the regression watch
-------------------------------------------------

These findings came from running the landed tree on nets it had not seen, on real leaf clock nets routed by the flow on this machine, with a new sample draw, planted mutants, an independent check of the written Liberty and a newcomer's run with bad inputs. Row R8 belongs to the sg13g2 stages, built after the others.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - U1
     - Playback loaded each sink with the kit Liberty's average pin capacitance (2.097 fF at tt), a shipped number inside the models, while OpenSTA loaded the project's 1.64 fF. The difference was most of the gated path error, up to 4.5% on buf1.
     - wrong result
     - The bench measures the A pin of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 at each corner with the characteriser's own run (characterise.pin_capacitance, the stage input's 0.1224740 ns transition into the kit grid's smallest load) and loads every sink with the mean of rise and fall, in the full and reduced nets and the pole study. The kit's figure is printed beside it. The written Liberty carries the same rise and fall figures to 17 digits.
     - ``tests/test_sink_load.py``: test_bench_sink_load_is_the_mean_of_the_written_liberty and the pin-run tests. The figures tables (sink fF) and doc/sta.rst, Sink load.
   * - U2
     - On a net with a 1500 µm met4 trunk the widening svds search failed in 5 of 20 repeated reductions (ARPACK error 3 or −1).
     - blocks a gate
     - Each sensitivity operator is decomposed exactly from its thin form, a QR of each factor and a dense SVD of the core, with no iteration. svds stays for a layer of more than 2000 elements, where an ARPACK failure names the operator. The ARPACK failure did not recur on this machine with the old code on the committed long-trunk case (100 of 100 reductions passed), so the repeated-reduction test guards the new code and would not have failed on the old one here.
     - ``tests/test_reduce.py``: test_long_trunk_reduces_alike_every_time, test_thin_form_agrees_with_a_dense_svd, test_thin_form_calls_no_svds, test_svds_only_past_the_element_limit, test_arpack_failure_names_the_operator.
   * - U3
     - A bench that failed on a bad case left its previous results, and the baseline check passed on them.
     - check that cannot fail
     - A bench removes its results file, figures, results table and log before it starts, and writes the error that stopped it into its log.
     - ``tests/test_watch.py``: test_failed_bench_leaves_no_results_for_the_check. ``tests/test_cli.py``: test_bench_case_cut_short.
   * - U4
     - ``--options method=foo`` ran trapezoidal integration and ``tmax=20p`` changed nothing, while the report showed each as a changed setting.
     - check that cannot fail
     - Option names and values are checked against the settings the watch knows, with their types, before any replay. After a replay, ngspice's own option listing of the played deck, taken after an operating point because ngspice applies most options only when an analysis starts, must show every setting asked for.
     - ``tests/test_watch.py``: test_options_outside_their_types_are_refused, test_option_refused_before_any_replay, test_listing_that_does_not_show_the_asked_value_fails.
   * - U5
     - At the shipped analysis no reltol or method change moves a delay past its bound, so only gmin had been shown to be flagged.
     - acceptance not shown
     - The watch takes a change of the analysis line (``--tran``). A baseline recorded with the step left to error control flags reltol 1e-4 → 1e-3 and gear → trap by name, and reltol 1e-2 at the shipped analysis stays inside every bound. doc/watch.rst gives both analyses.
     - ``tests/test_watch.py``: test_option_change_at_error_control_is_flagged_by_name, test_option_change_inside_every_bound_is_not_flagged, test_analysis_change_is_named.
   * - U6
     - A negative RPERSQ in a copy of the tech LEF gave printed figures, CPERSQDIST 0 failed without naming a file, and a case cut inside its last number read as a shorter net.
     - bad input accepted
     - Every figure read from the kit must be finite and positive (a voltage_map entry not negative, a temperature finite), and the error names the file, line, layer and attribute. The case format ends with ``end``, and a file without it, or with a statement after it, fails naming the file.
     - ``tests/test_kit.py``: test_tech_figure_not_positive, test_tech_garbled_number, test_liberty_figure_not_positive. ``tests/test_nets.py``: test_cut_inside_last_number, test_statement_after_end.
   * - U7
     - Every bench error was a traceback, ``adpole run`` was silent for minutes, and ``make run`` ended with no verdict.
     - minor
     - ``adpole bench`` and ``adpole nets`` print one line naming the input and check every input before a simulation or a written file. ``adpole run`` prints each stage and corner as it finishes, and ``make run`` ends with ``adpole verdict``, one line a stage with each gated figure against its bound.
     - ``tests/test_cli.py``.
   * - U8
     - The written Liberty had no max_capacitance, max_transition or default_max_transition, so OpenSTA flagged nothing for lpflow_clkbufkapwr_1 into 1 pF. always_on, power_down_function and the bias links were missing.
     - missing data
     - The limits are the characterised range of each cell, and the power-aware attributes are written as the kit writes them. OpenSTA 3.1.0's ``report_check_types -violators`` leaves out a max_capacitance excess below 1 fF, which the full listing marks, so the limit tests read the full listing and the short one stands as an expected failure.
     - ``tests/test_liberty.py``: test_one_picofarad_at_0p2_ns_breaks_both_limits, test_limits_just_past_and_just_inside, test_power_aware_attributes_as_the_kit_writes_them, test_violators_list_a_capacitance_just_past_the_limit (expected failure).
   * - U9
     - adpole/sta.py imported the deck header from adpole/bench.py, which imports sta.
     - minor
     - The header lines moved to adpole/playback.py, which builds the decks.
     - The package imports with no cycle; ``tests/test_stage_deck.py``.
   * - U10
     - Real leaf clock nets use two of the three layers, and the bench stopped with "sensitivity of met4 is zero".
     - blocks a gate
     - A layer without wire has sensitivities that are exactly zero. The check requires the analytic and the difference matrix both to be zero, no SVD or block is taken for it, and the Taylor table and the log say that the layer is absent.
     - ``tests/test_netlist.py``: test_sensitivity_of_two_layer_net, test_sensitivity_of_absent_layer_patched_nonzero_fails. ``tests/test_two_layer.py``, a met2 and met3 case played back at tt.
   * - R6
     - The three-point second difference of the edge term at ±10⁻² is off by 4.1e-5, past the 1e-6 bound of the second-order check.
     - blocks a gate
     - The t² terms are checked by the five-point formula at ±10⁻² (9.9e-9 on buf16) and the cross terms by the four-point formula, which is exact for a bilinear element. A second difference below 1e-9 of the nominal matrix counts as zero, because the separable capacitance has no cross term and its four-point difference is rounding.
     - ``tests/test_netlist.py``: test_three_point_formula_misses_the_bound_where_five_points_meet_it, test_every_other_second_derivative_is_zero, test_second_order_term_just_past_the_limit. The spec rows STAGE_second_order.
   * - R7
     - The sg13g2 Liberty files have no voltage_map and no pg_pin.
     - blocks a gate
     - The kit description names the supply pins from the cell netlist (VDD and VSS of sg13g2_buf_1) and takes the rail from the corner Liberty's operating_conditions. The project's sg13g2 Liberty writes its own voltage_map and pg_pin groups.
     - ``tests/test_kit.py`` and ``tests/test_liberty.py``, the sg13g2 header and writer tests. ``signoff run signoff/sg13g2.toml``.
   * - R8
     - A third of max_capacitance gives the sg13g2 buf16 stage a 1.6 pF net whose edges overlap at a 3 ns half period.
     - budget overrun
     - The sg13g2 stages use the sky130 loads, and each stage's half period is at least seven times the Elmore delay of its slowest sink at the all-minus sample.
     - ``tests/test_sg13g2_stages.py``: test_slowest_elmore_by_hand, test_half_period_rule_just_past_the_limit and test_half_period_holds_seven_elmore_delays, on every stage of both kits. ``signoff run signoff/sg13g2_stages.toml`` and CI's time on two cores in the closing note.
   * - R9
     - A full net written with first-order (w, t) elements is 4.5 times the net-delay bound off the exact one on buf16 at the all-minus sample.
     - wrong result
     - Every reduced model keeps its second-order terms by congruence and is realised in both Taylor orders, and the shipped copy is the second-order one. The first-order copy of the document model is played beside it at tt and printed as document_first_*, which gates nothing. Over the 26 unseen samples its worst net-delay error is 3.28 of the bound on buf16 and 4.08 on inv8, against 1.03 and 1.17 for the second-order document model.
     - ``tests/test_realise.py``: test_subcircuits_match_their_matrices, test_first_and_second_order_subcircuits_agree_at_nominal_thickness. doc/figures.rst, First-order copy.
   * - R10
     - The kit's min and max tech LEFs also change via2 and via3, so thickness points read from RPERSQ are not the kit's RC corners.
     - wrong result
     - The points are read from RPERSQ alone, named t_rcmin and t_rcmax with vias and dielectric nominal, and played back as samples. Each bench also plays the full net with every figure of the corner LEF, vias included, and prints its worst sink delays beside the thickness sample's, and prints the thickness model's capacitance change beside the OpenRCX rules', whose sign is the opposite (met2: +3.8% and −3.1% in the model, −5.4% and +3.8% in the rules). None of these gates anything.
     - ``tests/test_netlist.py``: test_thickness_point_gives_the_corner_sheet_resistance. ``tests/test_rccorners.py``. doc/figures.rst, the kit-corner and OpenRCX tables.

Findings of the review after the sg13g2 stages
----------------------------------------------

These findings came from running the tree of step 11 on a clean clone, with a new sample seed, fourteen plain mutants of the release's code, a second simulation of each new kind of figure, separate ngspice decks against the sg13g2 Liberty, a probe of sginv8's failed driver solve, held-out and routed nets of both kits and a newcomer's run with bad inputs (rows V1 to V9). Rows R11 to R17 came from a reviewer of the plan for CCS driver models and every shipped corner and from a probe that timed sginv8 with CCS vectors, and rows R18 to R22 from a reviewer of the rule that chooses the document method's orders. A row whose part is built by a later step names that step, and its test is filled in when the step lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - Six of fourteen plain mutants passed every test: the second-order capacitance of the Taylor table taken from the first-order edge term (met2 then reads +0.607% for −0.105%), rcx_figures reading the thickness at the width index (the six t_rcmin and t_rcmax capacitance figures read 0), a cell netlist with a rail and no ground (an IndexError), an upper-case option name refused, an indented comment of signoff/pending read as a row, and a results file of another corner judged as the asked one.
     - check that cannot fail
     - A test for each, with the figure computed by hand where the mutant changes one. Each mutant was applied to a copy of the tree and fails its test there.
     - ``tests/test_netlist.py``: test_taylor_table_capacitance_second_by_hand (−0.105% and +0.184% on met2). ``tests/test_bench.py``: test_rcx_figures_by_hand (+3.83% and −3.14% on met2). ``tests/test_kit.py``: test_netlist_without_one_rail_and_ground_fails (``X A VDD``). ``tests/test_watch.py``: test_upper_case_option_name_is_its_setting. ``tests/test_pending.py``: test_indented_comment_is_no_row. ``tests/test_cli.py``: test_verdict_garbled_results (buf4 results of corner ss under tt).
   * - V2
     - doc/sta.rst put sginv8's failed driver solve down to the driver resistance. Swapping tables of the project's Liberty for the kit's showed that the falling transition against the delay near the effective load decides, and that a 5% scaling of either table flips the outcome.
     - wrong result
     - The failed solves are counted again by a committed probe, and doc/sta.rst and the miss:stage:sginv8 row are rewritten from its output. Step 15 gives the stage a driver model that needs no such solve.
     - ``tests/test_solve_probe.py``, and the run of ``python tests/solve_probe.py`` in doc/sta.rst. Step 15 timed the stage with ccs_ceff and did not bring it back (miss:stage:sginv8).
   * - V3
     - A copy of the kit's tt Liberty cut in half (the lpflow cells lie in the first half) passed ``adpole bench``, ``adpole verdict``, ``adpole baseline check`` and the characterisation. Only OpenSTA reported the unterminated file.
     - bad input accepted
     - The kit reader scans every Liberty it reads to its end and refuses a group, string or comment that is not closed, or a closing brace with no group, in one line that names the file and line. Reading the kit's 13 MB tt Liberty with the scan took 0.52 s.
     - ``tests/test_kit.py``: test_kit_liberty_cut_in_half_fails_with_its_line, on a copy cut in tmp_path, and test_liberty_braces_that_do_not_balance. ``tests/test_cli.py``: test_bench_and_characterise_refuse_a_cut_liberty.
   * - V4
     - ``--options 'method=gear method=trap'`` ran trap without a word, and a later baseline check took that run as the main one. A repeated ``--corner`` was taken likewise.
     - bad input accepted
     - A setting named twice in one option line, in any case (RELTOL=1e-3 reltol=1e-2), is refused. ``--options``, ``--corner``, ``--tran``, ``--models`` and ``--at`` of bench and the watch, ``--stages``, ``--corners`` and ``--jobs`` of ``adpole run``, and ``--corners`` and ``--kit`` of the characterisation may each be given once. Each refusal is one line, made before any run.
     - ``tests/test_watch.py``: test_setting_named_twice_is_refused (both orders). ``tests/test_cli.py``: test_repeated_setting_is_refused_before_any_run, test_characterise_corner_given_twice, test_option_with_a_default_may_be_given_once.
   * - V5
     - ``python -m adpole.poles`` without PDK_ROOT, and ``python -m adpole.sta figures`` on an empty results.csv or an unknown stage, ended in tracebacks. With a project Liberty that was missing, a folder or junk, the latter exited 0 and said so only in its log.
     - minor
     - Both commands print one line and exit 1. ``sta figures`` checks the stage, the results file, the project Liberty (read by the kit reader) and the SPEF folder before any run, and fails when any of its six figures is left out, naming the reason from its log.
     - ``tests/test_cli.py``: test_poles_without_a_kit (unset, empty and a folder without the kit), test_sta_figures_on_a_bad_project_liberty, test_sta_figures_on_bad_results, test_sta_figures_with_a_spef_folder_that_is_a_file, test_sta_figures_fail_when_a_figure_is_left_out.
   * - V6
     - After ``make run`` a baseline check printed twelve header changes such as a cell file "no longer read", because the baselines were recorded under signoff and the header named the files read by path.
     - false alarm
     - The files read by each stage are compared by sha256. A file whose content was read in both runs is no change, whatever its path, and a file whose content changed is named, with both digests where its path is the same. This does not silence the twelve lines after ``make run``, because the header and cell netlist that signoff writes for a bench differ in content from the kit files that a plain run reads. Every model file below them matches, and all 2325 items of tt showed a zero delta (``adpole baseline check --corner tt`` on the results of ``make run``).
     - ``tests/test_watch.py``: test_same_files_under_two_paths_are_no_change, test_one_edited_byte_is_named, test_changed_content_under_one_path_is_named_with_both_digests.
   * - V7
     - Cache files were written in place, so an interrupt could leave one cut short. Ending ``adpole run`` left its benches running, the characterisation printed nothing for about 7 minutes, and ``make run`` took up to 1631 s on one core.
     - minor
     - Cache files of playback, the pole study and the characterisation are written under a temporary name and renamed. ``adpole run`` ends its benches when it is ended by a signal, and each bench asks the kernel to end it with its parent, which also covers SIGKILL. ``adpole run --jobs N`` runs N benches side by side, each one process with one ngspice thread and its own run folder, and ``make run`` passes ``JOBS`` (2 by default). The characterisation prints a line a finished cell. A bench removes its pole plot with its results before it starts, and ``adpole verdict`` lists a pole plot only beside results.
     - ``tests/test_playback.py`` and ``tests/test_poles.py``: test_interrupted_cache_write_leaves_no_file. ``tests/test_cli.py``: test_ending_run_ends_its_benches (SIGTERM, SIGINT, SIGKILL), test_run_jobs_at_a_time, test_verdict_after_a_failed_bench_lists_nothing_of_the_earlier_run. ``tests/test_characterise.py``: test_progress_line_of_each_finished_cell. ``make run`` from an empty build/ took 816 s on one core and 466 s on two (doc/budget.rst, with the commands).
   * - V8
     - On a held-out 24-sink tree with one branch four times longer than the rest, the document model reached 1.70 of the net-delay bound through buf16 at tt (the moment model 0.035). On a fishbone it read 0.172, and the routed gcd clock nets of both kits stayed within 0.06.
     - compared only
     - None in the product. The moment model ships where the document model misses, and the held-out nets are run again at each review.
     - The held-out nets at each review.
   * - V9
     - The document method's orders were kept at q = 4, r = 2 because no set met the pole-tail stretch row, which gates nothing, so the document model missed the net-delay gate on buf16, inv8 and sgbuf16. A probe of higher orders read the scored samples and so could not choose them.
     - wrong result
     - The orders are chosen per stage by one rule on training points that playback never scores, the smallest set at rank one whose linear-driver estimate is at most half the bound.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
   * - R11
     - ccs_ceff and prima stop with "VDD not defined in library" on the lpflow Liberty, whose voltage_map is the kit's and names no VDD, and without vectors they return dmp_ceff_elmore's figures to every digit.
     - blocks a gate
     - The lpflow Liberty adds ``voltage_map ("VDD", …)`` at the corner's KAPWR rail, the one statement of its header that is not the kit's. A bench counts as fallen back a sample whose ccs_ceff arrivals equal dmp_ceff_elmore's.
     - ``tests/test_ccs.py``: test_ccs_arrivals_equal_to_dmp_are_counted. ``signoff run signoff/lpflow.toml``, and the rows STAGE_ccs_fallback.
   * - R12
     - At the first grid point the output is pushed past its starting rail through the Miller capacitance before it switches, by 279 mV on lpflow_clkbufkapwr_1 and up to 439 mV on lpflow_clkinvkapwr_16 at tt, so a one-sign check of the current would leave every cell out.
     - blocks a gate
     - Each vector starts where the output last leaves its starting rail before it is half way, and the excursion before that point is left out and printed per cell and corner.
     - ``tests/test_ccs.py``: test_first_grid_point_with_its_excursion. ``tests/test_characterise.py``: test_vector_leaves_out_the_miller_excursion.
   * - R13
     - A falling vector written positive passes the checks of the vectors, which share its convention, and makes ccs_ceff time the fall far too slow on an RC net.
     - check that cannot fail
     - One arc a kit and edge is timed by ccs_ceff into a small RC net from SPEF against ngspice of the same cell and RC, within 2%. With the sign slip the fall of lpflow_clkbufkapwr_4 at tt reads +69.5%.
     - ``tests/test_ccs_timing.py``, with tests/faults/ccs/falling_vectors_positive.patch applied to a copy.
   * - R14
     - A vector cut at the first 1% of the swing holds 0.98 of C times the swing.
     - minor
     - Each vector ends within 0.1% of the final rail, and the charge check reads its charge against index_2 times the swing, within 1%.
     - ``tests/test_ccs.py``: test_vector_cut_short_of_the_rail_fails_the_charge_check, test_charge_just_inside_and_past_the_bound.
   * - R15
     - OpenSTA 3.1.0 rebuilds a vector's voltage from zero at its first point and puts its last point on the rail, so a vector that keeps the Miller lobe, or begins at the lobe's extreme, rebuilds a voltage that steps back or is offset. Begun at the extreme of a 0.3 V excursion, a vector of a 40 ps edge rebuilds a delay 11.5 times the bound off.
     - wrong result
     - Each vector starts where the output leaves its starting rail, so that the voltage rebuilt from zero is the output's own, and ends where its own rebuilt voltage first comes within 0.1% of the rail. A point on a brief reversal of the current is dropped where the rebuilt voltage would step back. The rebuilt voltage is checked with the rail at its last point.
     - ``tests/test_ccs.py``: test_vector_that_starts_at_the_excursion_extreme_misses_the_delay, test_rail_at_the_last_point_that_steps_back_is_not_monotonic, test_kick_back_near_the_rail_is_left_between_points.
   * - R16
     - prima in OpenSTA 3.1.0 gave one arrival for both edges of an arc of sg13g2_inv_8 (76.02 ps into 0.05 pF) with vectors written outside the project.
     - check that cannot fail
     - prima is not a figure of the project. With the project's vectors its two edges differ, but on the RC net of the second simulation it reads +2.36% (lpflow_clkbufkapwr_4 rise at tt) and −5.42% (sg13g2_inv_2 fall at typ) off ngspice, against 2%. An expected failure holds it to 2% and both edges apart, and stands as miss:sta:prima.
     - ``tests/test_ccs_timing.py``: test_prima_into_an_rc_net_against_ngspice (strict expected failure).
   * - R17
     - ccs_ceff hands an arc to dmp_ceff_elmore without a message when the slew, the π model's near capacitance or the load lies outside the vectors' axes, and always with a lumped set_load.
     - check that cannot fail
     - The vectors cover the whole grid of every arc, and each bench counts the arcs that ccs_ceff timed with its vectors under ``sta::set_debug ccs_dcalc 1`` and prints ccs_fallback_arcs, which the self-check rows STAGE_ccs_fallback hold at 0.
     - ``tests/test_ccs.py``: test_arc_that_fell_back_is_counted, test_fallback_is_printed_and_the_ccs_figure_left_out. The rows STAGE_ccs_fallback of signoff/stages.toml and signoff/sg13g2_stages.toml.
   * - R18
     - The linear-driver estimate held driver resistances of the five sky130 stages only, so the rule stopped with a KeyError on every sg13g2 stage, and its choice rests on that number (sgbuf16 at q = 4, r = 4 reads 0.520 at 60 Ω and 0.434 at 240 Ω).
     - blocks a gate
     - Each stage's driver resistance is measured from the project's Liberty, a missing one is an error, and the training set is per kit.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
   * - R19
     - With the dropped-blocks patch every set misses half the bound on buf4, so a rule run at bench time would ship the moment model in the patched copy and the fault's row would pass.
     - check that cannot fail
     - The rule runs by command and its choice is committed in baselines/shipped.csv, which the bench reads, so the patched copy meets the committed document choice.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
   * - R20
     - A full sweep of 42 order sets costs 135 to 152 s a stage and corner on one core, about 26 minutes on two cores for eight stages at three corners.
     - budget overrun
     - Sets are tried in increasing order and the first that passes is taken, the training points are evaluated in one array pass, and CI runs the rule on one stage a kit.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
   * - R21
     - ``adpole select`` chose the shipped method from the bench's figures on the unseen samples, which then gate that same method.
     - wrong result
     - The rule on training points chooses, and playback only gates.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
   * - R22
     - doc/pole_study.rst's sweep table gives 0.379 as the worst estimate at q = 4, r = 2, while the same command prints 0.947 on buf16 and 1.016 on inv8.
     - minor
     - The table is regenerated, and a test reruns one row.
     - ``tests/test_order_rule.py``, and ``adpole select --check`` on buf1 and sgbuf1 in ``make test``.
