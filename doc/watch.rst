Regression watch
================

The regression watch keeps a baseline table per corner of what the stage playback measures and reports how far a later run has drifted from it. The table is baselines/CORNER.csv and is committed, so a change to the baseline is reviewed like any other change. The watch reads the results that signoff's stage run wrote to build/results/CORNER/STAGE.json, so CI plays the stages only once. It plays them again only when it is asked to check a change of the simulator options, of the device models or of the corner.

Items
-----

Each row of the table is one item with its value at full precision, its unit and its bound. An item is past its bound when the magnitude of its change from the baseline exceeds the bound, and the bound is taken from the baseline value.

.. list-table::
   :header-rows: 1

   * - item
     - rows per stage
     - bound
     - unit
   * - stage delay of the earliest sink, the latest sink and the mean over all sinks, each edge, full and shipped net, at the nominal point and the eight vertices
     - 108
     - 0.5% or 0.5 ps, whichever is larger
     - s
   * - sink slew of the same sinks, edges, nets and samples
     - 108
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

An item is named STAGE/NET/SAMPLE/EDGE/QUANTITY/WHICH for times (for example buf1/shipped/vertex3/rise/stage_delay/latest), STAGE/NET/nominal/poleN for poles and STAGE/METHOD/order for orders. NET is full or shipped, where shipped is the method that baselines/shipped.csv names for the stage. The vertices are numbered as in playback. The earliest and latest sinks are those of least and greatest stage delay in that net, sample and edge, the first in case order on a tie, and their slew rows are taken at the same sinks. The sink column records which sink was picked, and the report shows a change of sink beside the item. The vertices are kept beside the nominal point because a change in the parameter blocks leaves the nominal response and the model order as they were while it moves a vertex delay.

The nominal poles are computed by the stage bench from the full net and the shipped reduced model with the driver pin held and the sinks loaded, by the same solvers as the pole study. A time that the bench could not measure, or a pole solve that failed, leaves its item without a value, and such an item fails the check.

Header
------

The lines above the table record the command that wrote the file, the corner, the ngspice version, the analysis, the .options line, the models section, the shipped method of each stage, and the sha256 of every file the stage decks read, each with the stages that read it. A file of the kit is named by its path below the kit root, a reduced or full net model by its path below build (models/CORNER/STAGE/METHOD.sp), and the header and cell netlist that signoff gives a bench by bench/STAGE/ and the file name. These names are the same on every machine and in every run folder. A file that does not parse as written, a bound that differs from the rule above, a unit other than the one in the table, a repeated item and a missing header line are all errors.

Commands
--------

================================================================ ===================================================
command                                                          action
================================================================ ===================================================
``adpole baseline record --corner C``                            rewrites baselines/C.csv from build/results/C
``adpole baseline check --corner C``                             compares build/results/C with baselines/C.csv
``adpole baseline check --corner C --options 'gmin=1e-6'``       plays the stages again with the option set
``adpole baseline check --corner C --models PATH``               plays the stages again on a copy of the models
``adpole baseline check --corner C --at C2``                     plays the stages again at corner C2
================================================================ ===================================================

``--stages`` limits either command to some stages, ``--results`` and ``--baselines`` name other folders for the results and the table, and ``--reports`` another folder for the report. The option change is a list of NAME=VALUE settings or flags that replace or extend the settings of the fixed .options line, and it reaches the deck, the bench log and the cache key through playback.OPTIONS. PATH for ``--models`` is a copy of libs.tech/combined/sky130.lib.spice laid out as in the kit, so that its relative includes resolve inside the copy. A replay goes to build/watch/C (``--out`` for another folder) with one run folder per stage and never writes build/results. It reads the same header and cell netlist as the run it is compared with, except that ``--models`` replaces the header and ``--at`` uses the corner's own.

The check writes build/reports/drift_C.md and drift_C.csv. The report names every header difference above its table, such as ``reltol 1e-4 → 1e-2`` or ``libs.tech/combined/continuous/parameters_fet_tt.spice sha256 1079c5af023f → 1d729ca0e4f5 (buf1)``, and then lists every item with its baseline value, its new value, the delta and the bound, marking each item past its bound. The command exits with status 1 when an item is past its bound, unmeasured, or present on one side only, and when the baseline file or a results file is missing or unreadable or a replay fails. In those cases the report says why the check could not run.

Effect of option and model changes
----------------------------------

With the analysis fixed at ``.tran 1p TSTOP 0 2p`` the time step is bounded, so the tolerance and integration settings move the delays by far less than their bounds. Settings that change the circuit move them by more. The table gives the largest change over the 216 time items of buf1 at tt. It was measured against a baseline recorded from ``adpole bench buf1 --corner tt --no-cache --out DIR`` and ``adpole baseline record --corner tt --stages buf1 --results DIR/results --baselines BASE``, each change run as ``adpole baseline check --corner tt --stages buf1 --results DIR/results --baselines BASE --options CHANGE`` (or ``--models``).

========================================== ================== ============= =========== ============= ============
change                                     largest delay      share of its  largest     share of its  items past
                                           change (ps)        bound         slew change bound         their bound
                                                                            (ps)
========================================== ================== ============= =========== ============= ============
reltol=1e-2                                0.0031             0.0023        0.0002      0.0001        0
reltol=1e-1                                0.090              0.068         0.0010      0.0004        0
method=trap                                0.012              0.0056        0.0041      0.0018        0
method=trap reltol=1e-2                    0.012              0.0058        0.0048      0.0022        0
abstol=1e-6                                0.0039             0.0030        0.015       0.0066        0
temp=100                                   0                  0             0           0             0
gmin=1e-8                                  0.039              0.018         0.024       0.011         0
gmin=1e-7                                  0.39               0.18          0.24        0.11          0
gmin=1e-6                                  3.87               1.79          2.44        1.10          162
gmin=1e-5                                  35.9               16.6          26.3        11.8          216
rshunt=1e6                                 137                103           unmeasured  n/a           216
sw_vth0 of pfet_01v8_hvt 0 → 0.002 V       4.12               1.89          5.37        0.9996        54
sw_vth0 of pfet_01v8_hvt 0 → 0.01 V        19.8               9.06          25.8        4.79          162
========================================== ================== ============= =========== ============= ============

The deck sets the temperature with its own .temp line, and ``temp=100`` moved nothing. With ``rshunt=1e6`` the sinks never reach 1.44 V, the upper slew threshold at tt, so no edge has a slew. The 108 slew items are unmeasured and flagged, and the 108 delay items are past their bounds. The model edits change the pull-up transistor's threshold shift in libs.tech/combined/continuous/parameters_fet_tt.spice, and they move the rise delays, whose charge comes from KAPWR through that device. gmin adds a conductance across the device junctions and moves both edges.

The tests of the watch run buf1 at tt. Two bench runs without the cache must give a delta of exactly zero on all 225 items. ``gmin=1e-6`` must flag, by name, the mean nominal rise delay of the full net and the earliest vertex2 rise delay of the shipped net, while ``gmin=1e-7`` must flag nothing although it moves the mean nominal rise delay. The 2 mV threshold edit in a copy of the model files must flag the rise delays and name the edited file as the only header difference. A missing or garbled baseline, a missing or garbled results file and a replay that cannot run must fail. The five bench runs of these tests take about 32 s of CPU each without the cache.
