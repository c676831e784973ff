Regression watch
================

The regression watch keeps a baseline table per corner of what the stage playback measures and reports how far a later run has drifted from it. The table is baselines/CORNER.csv and is committed, so a change to the baseline is reviewed like any other change. The watch reads the results that signoff's stage run wrote to build/results/CORNER/STAGE.json, so CI plays the stages only once. It plays them again only when it is asked to check a change of the simulator options, of the analysis line, of the device models or of the corner.

Items
-----

Each row of the table is one item with its value at full precision, its unit and its bound. An item is past its bound when the magnitude of its change from the baseline exceeds the bound, and the bound is taken from the baseline value.

.. list-table::
   :header-rows: 1

   * - item
     - rows per stage
     - bound
     - unit
   * - stage delay of the earliest sink, the latest sink and the mean over all sinks, each edge, full and shipped net, at the nominal point, the sixteen factorial points and the thickness samples t_rcmin and t_rcmax
     - 228
     - 0.5% or 0.5 ps, whichever is larger
     - s
   * - sink slew of the same sinks, edges, nets and samples
     - 228
     - 1% or 0.5 ps, whichever is larger
     - s
   * - three dominant poles of the full and the shipped net at the nominal point
     - 6
     - 0.1%
     - 1/s
   * - model order of the document, moment and PRIMA models
     - 3
     - exact
     - states

An item is named STAGE/NET/SAMPLE/EDGE/QUANTITY/WHICH for times (for example buf1/shipped/factorial3/rise/stage_delay/latest), STAGE/NET/nominal/poleN for poles and STAGE/METHOD/order for orders. NET is full or shipped, where shipped is the method that baselines/shipped.csv names for the stage. The samples are named as in playback. The earliest and latest sinks are those of least and greatest stage delay in that net, sample and edge, the first in case order on a tie, and their slew rows are taken at the same sinks. The sink column records which sink was picked, and the report shows a change of sink beside the item. The factorial and thickness samples are kept beside the nominal point because a change in the parameter blocks leaves the nominal response and the model order as they were while it moves a corner delay.

The nominal poles are computed by the stage bench from the full net and the shipped reduced model with the driver pin held and the sinks loaded, by the same solvers as the pole study. A time that the bench could not measure, or a pole solve that failed, leaves its item without a value, and such an item fails the check.

The sg13g2 stages have baselines of their own corners, baselines/typ.csv, slow.csv and fast.csv, with the same items over their 17 watched samples (the nominal point and the sixteen factorial points; the kit has one tech LEF, so there are no thickness samples), 1668 items a corner for sgbuf1, sgbuf4, sgbuf16 and sginv2. They were written by ``adpole baseline record --corner C`` from the results of ``signoff run signoff/sg13g2_stages.toml``, and ``make test`` checks each corner after that run. sginv8 is left out of them while OpenSTA cannot time it (signoff/pending, miss:stage:sginv8).

Header
------

The lines above the table record the command that wrote the file, the corner, the ngspice version, the set commands of the kit's spinit that every session ran first (``none`` for ihp-sg13g2), the analysis line with its stop time written as ``{tstop}``, the .options line, the models section, the shipped method of each stage, and the sha256 of every file the stage decks read and of the kit's spinit, each with the stages that read it. A file of the kit is named by its path below the kit root, a reduced or full net model by its path below build (models/CORNER/STAGE/METHOD.sp), and the header and cell netlist that signoff gives a bench by bench/STAGE/ and the file name. These names are the same on every machine and in every run folder. A file that does not parse as written, a bound that differs from the rule above, a unit other than the one in the table, a repeated item and a missing header line are all errors.

Commands
--------

========================================================================= ==========================================================
command                                                                   action
========================================================================= ==========================================================
``adpole baseline record --corner C``                                     rewrites baselines/C.csv from build/results/C
``adpole baseline check --corner C``                                      compares build/results/C with baselines/C.csv
``adpole baseline check --corner C --options 'gmin=1e-6'``                plays the stages again with the option set
``adpole baseline check --corner C --tran '.tran 1p TSTOP 0 1n'``         plays the stages again with that analysis line
``adpole baseline check --corner C --models PATH``                        plays the stages again on a copy of the models
``adpole baseline check --corner C --at C2``                              plays the stages again at corner C2
``adpole baseline play STAGE --corner C --out DIR``                       plays one stage as a replay does, into DIR
``adpole baseline listing DECK``                                          prints ngspice's listing of the options in force for DECK
========================================================================= ==========================================================

``--stages`` limits record and check to some stages, ``--results`` and ``--baselines`` name other folders for the results and the table, and ``--reports`` another folder for the report. PATH for ``--models`` is a copy of libs.tech/combined/sky130.lib.spice laid out as in the kit, so that its relative includes resolve inside the copy. A replay runs ``adpole baseline play`` for each stage into build/watch/C (``--out`` for another folder), one run folder per stage, and never writes build/results. It plays the nominal point, the factorial points and the thickness samples, which are the samples the watch keeps, and reads the same header and cell netlist as the run it is compared with, except that ``--models`` replaces the header and ``--at`` uses the corner's own. ``play`` takes the same ``--options``, ``--tran``, ``--models`` and ``--no-cache`` as a check, and ``--header`` and ``--cells`` for the files that signoff gave the main run.

The check writes build/reports/drift_C.md and drift_C.csv. The report names every header difference above its table, such as ``analysis .tran 1p TSTOP 0 2p → .tran 1p TSTOP 0 1n``, ``reltol 1e-4 → 1e-3`` or ``libs.tech/combined/continuous/parameters_fet_tt.spice sha256 1079c5af023f → 1d729ca0e4f5 (buf1)``. The files read by a stage are matched by their sha256, so a file read in both runs with the same content is no difference even where its name differs. A file whose content was read by one run only is listed as no longer read or as read only by the new run. Note that signoff gives each bench its own header and cell netlist (bench/STAGE/header.spice and cells.spice), whose contents differ from the kit's sky130.lib.spice and sky130_fd_sc_hd.spice that a run outside signoff reads. A check of the results of ``make run`` against the committed baselines therefore still names those twelve files, while every model file below them matches by content and every delay, slew, pole and order of the five stages equals its baseline (2325 items, all deltas zero). The report then lists every item with its baseline value, its new value, the delta and the bound, marking each item past its bound. The command exits with status 1 when an item is past its bound, unmeasured, or present on one side only, when a change is refused, and when the baseline file or a results file is missing or unreadable or a replay fails. In those cases the report says why the check could not run.

Option and analysis changes
---------------------------

The option change is a list of NAME=VALUE settings or flags that replace or extend the settings of the fixed line ``.options klu method=gear reltol=1e-4``. Each setting is checked against the table below before any stage is played, and a name the watch does not know or a value outside its type is refused with a one-line error that names the setting (for example ``option method=foo: method is gear or trap``). Numbers take the SPICE scale suffixes (``20p``, ``1meg``).

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - line of the listing
   * - abstol, chgtol, cshunt, gmin, gshunt, pivtol, reltol, trtol, vntol
     - a number above 0
     - the setting's own
   * - pivrel
     - a number above 0 and at most 1
     - pivrel
   * - xmu
     - a number above 0 and at most 0.5
     - xmu
   * - itl1, itl2, itl4
     - an integer from 1 up
     - the setting's own
   * - maxord
     - an integer from 1 to 6
     - MaxOrder
   * - method
     - gear or trap
     - Integration Method
   * - klu
     - a flag
     - Matrix solver

ngspice ignores an option name it does not know and integrates with the trapezoidal rule when the method is not one it knows, so a misspelt change would otherwise run with settings other than those the report names. After each stage is played, the replay loads the played deck into an ngspice session of its own, runs an operating point and reads ngspice's ``option`` listing. The operating point is needed because ngspice applies most of the .options line only when an analysis starts, and a listing taken straight after the load still shows the default method and matrix solver. Every setting of the resulting .options line must appear in the listing with the value asked, formatted as ngspice prints it, otherwise the replay fails and names the setting. temp is not taken because the deck's own .temp line overrides it, and rshunt is not taken because the listing does not show it.

The analysis change is a line of the form ``.tran TSTEP TSTOP 0 [TMAX]``, in which TSTOP stands for the stop time that the deck computes. The start time must be 0 because the bench measures from the first input edge. The replay requires the .tran line of each played deck to match the line asked.

A failed bench
--------------

A bench run removes the results file of its stage and corner (build/results/C/STAGE.json, or DIR/results with ``--out``) and the figures.json, results.csv and bench.log of its run folder before it starts. An error that stops the run is written into bench.log as ``bench stopped: TYPE: message`` before it is raised. A failed bench therefore leaves no results for a later check, and the check fails with ``build/results/C/STAGE.json does not exist``.

Effect of option and model changes
----------------------------------

The shipped analysis ``.tran 1p TSTOP 0 2p`` bounds the time step at 2 ps. There reltol up to 1e-1, trap and abstol=1e-6 move no item by more than 0.07 of its bound, and gear of order 1 (maxord=1) moves a delay by 0.90 of its bound. When the step is left to ngspice's error control (``.tran 1p TSTOP 0 1n``), each of these settings moves delays or slews past their bounds. Changes of the circuit, such as gmin=1e-6 and the model edit, move the delays past their bounds at either analysis. The tables give, over the 216 time items of buf1 at tt, the delay item and the slew item with the largest share of their bound, the change of that item and its share, and the number of delay and slew items past their bound. The items are named without the stage.

The figures were measured with the sink pin load that the bench log then reported (1.640334 fF at tt, from the project's own characterisation of the sink pin), before the sessions ran the kit's compatibility mode, which moves no delay or slew of the five stages at tt by more than 0.002 ps, and over the watch's samples as they stood before the thickness parameters were played, the nominal point and the eight corners of the width box (vertex1 is all widths −30%, vertex8 all +30%), so the tables name vertex items and count 216 time items. They were not measured again over the factorial points. The flagged-by-name tests of tests/test_watch.py run over the present samples and flag reltol 1e-4 → 1e-3 and gear → trap there. The absolute delays follow the sink load, so the shares are the figures to compare when the load changes. The baseline of the shipped analysis was recorded from ``adpole bench buf1 --corner tt --no-cache --out DIR`` and ``adpole baseline record --corner tt --stages buf1 --results DIR/results --baselines BASE``. That of the error-controlled analysis was recorded in the same way from ``adpole baseline play buf1 --corner tt --tran '.tran 1p TSTOP 0 1n' --no-cache --out DIR``. Each change was run as ``adpole baseline check --corner tt --stages buf1 --results DIR/results --baselines BASE --no-cache --options CHANGE`` (``--models PATH`` for the model edit), with ``--tran '.tran 1p TSTOP 0 1n'`` added for the second table.

.. list-table:: Shipped analysis, ``.tran 1p TSTOP 0 2p``
   :header-rows: 1

   * - change
     - delay item with the largest share
     - change (ps)
     - share
     - slew item with the largest share
     - change (ps)
     - share
     - items past (delay, slew)
   * - reltol=1e-3
     - full/vertex3/fall/stage_delay/earliest
     - −0.00016
     - 0.00013
     - full/nominal/fall/slew/earliest
     - −0.000002
     - 0.0000009
     - 0, 0
   * - reltol=1e-2
     - full/vertex1/fall/stage_delay/earliest
     - −0.0028
     - 0.0022
     - full/vertex1/fall/slew/latest
     - +0.00018
     - 0.00009
     - 0, 0
   * - reltol=1e-1
     - full/vertex1/fall/stage_delay/earliest
     - −0.084
     - 0.066
     - full/nominal/fall/slew/earliest
     - −0.0011
     - 0.0005
     - 0, 0
   * - method=trap
     - full/vertex1/rise/stage_delay/earliest
     - −0.012
     - 0.0059
     - shipped/nominal/fall/slew/earliest
     - −0.0042
     - 0.0020
     - 0, 0
   * - maxord=1
     - shipped/vertex1/fall/stage_delay/earliest
     - −1.15
     - 0.90
     - full/vertex1/fall/slew/latest
     - +0.42
     - 0.20
     - 0, 0
   * - abstol=1e-6
     - full/vertex1/fall/stage_delay/earliest
     - −0.0039
     - 0.0031
     - full/vertex8/fall/slew/earliest
     - −0.013
     - 0.0058
     - 0, 0
   * - gmin=1e-7
     - full/nominal/rise/stage_delay/earliest
     - −0.38
     - 0.18
     - full/vertex1/fall/slew/latest
     - +0.23
     - 0.11
     - 0, 0
   * - gmin=1e-6
     - shipped/vertex1/rise/stage_delay/earliest
     - −3.73
     - 1.81
     - full/vertex1/fall/slew/latest
     - +2.32
     - 1.10
     - 108, 54
   * - sw_vth0 of pfet_01v8_hvt 0 → 0.002 V
     - shipped/vertex8/rise/stage_delay/earliest
     - −3.94
     - 1.88
     - shipped/vertex8/rise/slew/earliest
     - −5.15
     - 0.999
     - 54, 0

.. list-table:: Error-controlled analysis, ``.tran 1p TSTOP 0 1n``
   :header-rows: 1

   * - change
     - delay item with the largest share
     - change (ps)
     - share
     - slew item with the largest share
     - change (ps)
     - share
     - items past (delay, slew)
   * - reltol=1e-3
     - shipped/vertex1/fall/stage_delay/earliest
     - −13.2
     - 10.4
     - shipped/vertex1/rise/slew/latest
     - +62.7
     - 12.0
     - 108, 108
   * - reltol=1e-2
     - shipped/vertex1/fall/stage_delay/earliest
     - −8.20
     - 6.47
     - full/vertex8/fall/slew/latest
     - +27.7
     - 12.7
     - 108, 108
   * - reltol=1e-1
     - shipped/vertex1/fall/stage_delay/earliest
     - −8.24
     - 6.50
     - full/vertex8/fall/slew/latest
     - +27.6
     - 12.7
     - 108, 108
   * - method=trap
     - shipped/vertex4/fall/stage_delay/earliest
     - +3.68
     - 2.89
     - full/vertex3/fall/slew/latest
     - +1.92
     - 0.89
     - 54, 0
   * - maxord=1
     - shipped/vertex6/fall/stage_delay/earliest
     - +1.24
     - 0.975
     - shipped/vertex8/rise/slew/earliest
     - −9.41
     - 1.77
     - 0, 54
   * - abstol=1e-6
     - shipped/vertex1/fall/stage_delay/earliest
     - −8.02
     - 6.33
     - full/vertex8/fall/slew/latest
     - +28.7
     - 13.2
     - 108, 108
   * - gmin=1e-7
     - full/vertex1/fall/stage_delay/earliest
     - −1.34
     - 1.06
     - full/nominal/fall/slew/latest
     - +1.70
     - 0.79
     - 6, 0
   * - gmin=1e-6
     - shipped/vertex1/rise/stage_delay/latest
     - −3.31
     - 1.60
     - full/vertex3/fall/slew/latest
     - +3.38
     - 1.57
     - 60, 42
   * - sw_vth0 of pfet_01v8_hvt 0 → 0.002 V
     - shipped/vertex8/rise/stage_delay/earliest
     - −4.01
     - 1.91
     - shipped/vertex8/rise/slew/latest
     - −5.50
     - 1.03
     - 54, 66

The moves under error control depend strongly on the load. With the sink load at the kit's Liberty figure (2.097 fF, measured with the same commands before the bench took the characterised load), gear → trap moved every delay past its bound, the nominal mean rise delay by −2.7 ps (1.25 of its bound) and the nominal mean fall delay by 1.30 of its bound, whereas with 1.640334 fF it moves only the fall delays past their bounds. The model edit changes the pull-up transistor's threshold shift in libs.tech/combined/continuous/parameters_fet_tt.spice and moves the rise delays, whose charge comes from KAPWR through that device. gmin adds a conductance across the device junctions and moves both edges.

Tests
-----

The tests of the watch run buf1 at tt. An ``adpole bench`` run and an ``adpole baseline play`` run, both without the cache and at the shipped analysis, must give a delta of exactly zero on all 225 items, so a replay without a change reproduces the main run. ``reltol=1e-2`` checked against the bench run must flag nothing. A baseline recorded with ``adpole baseline play`` at ``.tran 1p TSTOP 0 1n`` is checked with ``reltol=1e-3`` and with ``method=trap``. Each check must fail, name the setting as the only header difference, and flag the nominal mean fall delay. The reltol check must also flag the earliest vertex8 rise delay of the shipped net. The same baseline, checked against the results of the shipped analysis, must name the analysis change. The 2 mV threshold edit in a copy of the model files must flag the rise delays and name the edited file as the only header difference. ``method=foo`` and ``tmax=20p`` must be refused before any replay, and the comparison with the option listing is tested on a listing captured from buf1's deck. A bench made to stop on a garbled case must remove the results file planted before it, write the error into its log, and leave the check to fail on the missing results. A missing or garbled baseline, a missing or garbled results file and a replay that cannot run must fail.

With an empty cache, ``python -m pytest -q tests/test_watch.py`` took 3 min 50 s on two cores. Nearly all of it is spent in the seven stage runs. Profiled with ``python -m cProfile``, one error-controlled ``adpole baseline play`` run of buf1 took 24 s, of which 1.8 s were transients, 6.9 s the STA figures, 5.3 s the sink pin run, 4.7 s the deck load and 4.0 s the pole study. A replay then spends about 5 s more on the option listing.
