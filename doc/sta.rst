Static timing of the stage nets
===============================

The full net of every stage is timed by OpenSTA on the SPEF of each width sample and compared, path by path, with the ngspice playback of the same sample. The comparison is gated on the project's own Liberty, which describes the kit's plain cell netlist that ngspice simulates. The kit's lpflow Liberty is timed on the same SPEF and reported beside it, because its tables match neither the plain nor the RC-extracted netlist (Cell delay against the kit's tables, Results).

Design
------

The SPEF of a sample holds the one net ``clk`` of the stage's full net at that sample's widths, in IEEE 1481 form with ``*T_UNIT 1 NS``, ``*C_UNIT 1 PF`` and ``*R_UNIT 1 OHM``. Its ``*D_NET`` line gives the total wire capacitance, ``*CONN`` names the driver's output pin and every sink pin, and ``*CAP`` and ``*RES`` give each 10 µm segment as a π section and each via as a resistor. Each group of lines is preceded by a comment that names the wire or via of the case file and its line, and the case's nodes keep their numbers (``clk:11`` is node ``n11``). The sink pin capacitance is not in the SPEF. The files are written under build/spef/CORNER/STAGE/SAMPLE.spef.

The stage's Verilog has one input port ``in``, the driver instance ``root`` and one instance of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 for every sink pin of the case, named as in the case. OpenSTA therefore takes the sink load from the Liberty it reads.

sta/stage.tcl reads one Liberty and the Verilog once, sets the input transition of 0.1224740 ns on ``in``, and then reads each sample's SPEF in turn. For every sample it reports the arrival of both edges at every sink pin with ``dmp_ceff_elmore`` and with ``arnoldi``. A log line with Warning or Error, a non-zero exit, a time-out and a report line that does not parse each fail the run, and a path that either side lacks fails the comparison with its name.

The timed path runs from ``in`` through the driver to one sink. Its error is ``|t_OpenSTA − t_ngspice| / t_ngspice``, where t_ngspice is the stage delay of the full net in playback for the same sample, sink and input edge. At an inverting stage the rising input is compared with the falling arrival at the sink.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - sta_path_error_pct
     - worst path error on the project's Liberty with dmp_ceff_elmore, over the sinks, the seventeen samples and both edges, which signs off at 10% at most
   * - sta_path_error_arnoldi_pct
     - the same with arnoldi, printed beside it
   * - kit_sta_path_error_pct
     - worst path error on the kit's Liberty with dmp_ceff_elmore
   * - kit_sta_path_error_arnoldi_pct
     - the same with arnoldi
   * - kit_cell_error_pct
     - the kit's cell_rise or cell_fall, read by OpenSTA into the stage's lumped load (wire and sink capacitance at nominal widths), against a plain-cell ngspice run into that capacitor at the same input transition, worse of the two edges
   * - spef_readback_error_pct
     - largest relative difference, over the samples, between a SPEF read back by the project's reader and the netlist, in total capacitance, in the sum of the ``*CAP`` lines and in the resistance from the driver pin to each sink, which must stay within 0.1%

The stage bench log names the sample, path and edge of every worst case with both times, and the sha256 of each Liberty it read.

A stage and corner whose kit paths miss 10% is listed in signoff/pending as ``kit:sta:STAGE/CORNER`` with both kit figures quoted. After ``signoff run signoff/stages.toml``, ``python -m adpole.kitsta build/signoff/stages/report.json signoff/pending`` fails on a listed row that is not a measured miss, on a measured miss that is not listed, and on a quote that does not round to the figure at the quote's own decimals. report.json keeps one value a row over all corners, so each stage and corner has stretch rows of its own for the two kit figures, limited to that corner.

Sink load
---------

Playback loads each sink with the average pin capacitance (``capacitance``) of the sink cell's A pin in the corner's kit Liberty, 2.097 fF at tt. OpenSTA loads it with the A pin of the Liberty it reads, using rise_capacitance on a rising and fall_capacitance on a falling edge. On the kit's Liberty these are 2.185 fF and 2.010 fF at tt, and moving both to the average changes a sink arrival by at most 3.3 ps, or 0.77%. The project's Liberty has the pin capacitance of the plain netlist, 1.59 to 1.68 fF over the corners, so OpenSTA sees a lighter load than ngspice. Moving that pin to the kit's average changes a sink arrival by up to 24 ps, or 4.5%, on buf1 and by 1.2 to 2.0% on the other stages. It accounts for most of the gated error, which falls from 1.2 to 4.3% to 0.02 to 2.6% with the playback's sink load.

The table below was made by::

    PYTHONPATH=. taskset -c 0-3,7 .venv/bin/python -m adpole.sta sinkload -j 5

Each Liberty is timed as written and with the sink pin's capacitance, rise_capacitance and fall_capacitance all at the playback's value, on the SPEF of every sample. The change is the largest over samples, sinks and edges with dmp_ceff_elmore, and the errors are sta_path_error_pct of each case.

===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
stage corner kit change (ps) kit change (%) kit error as written (%) kit error at the average (%) project change (ps) project change (%) project error as written (%) project error at the kit's average (%)
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
buf1  tt     2.78            0.70           7.62                     8.25                         16.97               4.11               3.91                         0.04
buf1  ss     3.32            0.51           26.56                    27.09                        24.06               4.14               4.30                         0.34
buf1  ff     2.17            0.77           19.39                    20.01                        14.91               4.47               4.27                         0.02
buf4  tt     1.69            0.34           12.95                    12.62                        6.84                1.61               1.49                         0.16
buf4  ss     1.64            0.21           29.67                    29.40                        9.46                1.59               1.48                         0.17
buf4  ff     1.13            0.32           4.67                     4.97                         6.67                1.81               1.79                         0.12
buf16 tt     1.73            0.34           27.94                    27.51                        6.96                1.80               3.02                         1.66
buf16 ss     1.97            0.25           43.85                    43.50                        9.66                1.79               2.10                         0.56
buf16 ff     1.39            0.37           19.97                    20.32                        6.81                2.03               3.66                         2.24
inv2  tt     0.97            0.23           7.53                     7.77                         4.78                1.24               1.17                         0.20
inv2  ss     1.30            0.18           18.12                    18.33                        7.96                1.29               1.22                         0.15
inv2  ff     0.73            0.25           17.14                    17.32                        4.48                1.28               1.26                         0.13
inv8  tt     1.06            0.25           14.69                    14.98                        4.81                1.33               2.43                         1.13
inv8  ss     1.34            0.19           25.70                    25.46                        8.06                1.41               1.62                         0.28
inv8  ff     0.82            0.27           16.39                    16.70                        4.59                1.39               3.93                         2.62
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================

Results
-------

The figures below were computed from the playback results of ``adpole run --corners tt ss ff`` (build/runs/STAGE-CORNER/results.csv) and the Liberty written by ``python -m adpole.characterise --corners tt ss ff --jobs 2``, with sha256 4f0566da… (tt), 86ffce30… (ss) and 1ff44f91… (ff), by::

    PYTHONPATH=. taskset -c 0-3,7 .venv/bin/python -m adpole.sta table -j 5

which runs ``python -m adpole.sta figures STAGE --corner C`` for every stage and corner, calls the same function as the stage bench and logs to build/sta/STAGE-CORNER/sta.log. It took about a minute on five cores with OpenSTA 3.1.0.

===== ====== ======================== ================ ==================== ============ ============================ =============
stage corner project, dmp_ceff_elmore project, arnoldi kit, dmp_ceff_elmore kit, arnoldi kit table at the lumped load SPEF readback
===== ====== ======================== ================ ==================== ============ ============================ =============
buf1  tt     3.91                     3.95             7.62                 7.64         8.23                         2.1e-10
buf1  ss     4.30                     4.34             26.56                26.49        27.07                        2.1e-10
buf1  ff     4.27                     4.32             19.39                19.42        20.01                        2.1e-10
buf4  tt     1.49                     1.90             12.95                12.63        12.50                        3.1e-10
buf4  ss     1.48                     1.81             29.67                29.45        29.39                        3.1e-10
buf4  ff     1.79                     2.28             4.67                 4.97         5.05                         3.1e-10
buf16 tt     3.02                     6.67             27.94                27.20        27.86                        2.5e-10
buf16 ss     2.10                     3.86             43.85                43.11        43.79                        2.5e-10
buf16 ff     3.66                     8.56             19.97                20.07        20.26                        2.5e-10
inv2  tt     1.17                     1.49             7.53                 8.67         7.70                         4.1e-10
inv2  ss     1.22                     1.48             18.12                18.81        18.32                        4.1e-10
inv2  ff     1.26                     1.69             17.14                17.39        17.51                        4.1e-10
inv8  tt     2.43                     7.27             14.69                12.09        14.72                        2.2e-10
inv8  ss     1.62                     3.98             25.70                24.72        25.55                        2.2e-10
inv8  ff     3.93                     10.21            16.39                14.83        16.64                        2.2e-10
===== ====== ======================== ================ ==================== ============ ============================ =============

Every path on the project's Liberty is within 10% with dmp_ceff_elmore, at most 4.30% (buf1 at ss). With arnoldi, inv8 at ff reaches 10.21%. That calculator is 7% slower than ngspice on inv8 at ff already at the nominal widths, where dmp_ceff_elmore is 2.8% faster, and it gates nothing. On the kit's Liberty, twelve of the fifteen stages and corners miss 10%, and kit_cell_error_pct lies within 0.7 points of kit_sta_path_error_pct everywhere, so the kit's misses are those of its cell tables at the stage's load.

The worst of each figure occurred at:

===== ====== ============================== ========================================================================
stage corner figure                         worst at
===== ====== ============================== ========================================================================
buf1  tt     sta_path_error_pct             vertex1 in to sink2/A, rise input: OpenSTA 413.02 ps, ngspice 429.81 ps
buf1  tt     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 412.84 ps, ngspice 429.81 ps
buf1  tt     kit_sta_path_error_pct         vertex8 in to sink0/A, rise input: OpenSTA 402.67 ps, ngspice 435.88 ps
buf1  tt     kit_sta_path_error_arnoldi_pct vertex8 in to sink0/A, rise input: OpenSTA 402.57 ps, ngspice 435.88 ps
buf1  tt     kit_cell_error_pct             40.000 fF, rise input: table 396.91 ps, ngspice 432.49 ps
buf1  ss     sta_path_error_pct             vertex1 in to sink2/A, rise input: OpenSTA 581.24 ps, ngspice 607.36 ps
buf1  ss     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 581.02 ps, ngspice 607.36 ps
buf1  ss     kit_sta_path_error_pct         vertex1 in to sink0/A, fall input: OpenSTA 480.27 ps, ngspice 379.49 ps
buf1  ss     kit_sta_path_error_arnoldi_pct vertex1 in to sink0/A, fall input: OpenSTA 480.01 ps, ngspice 379.49 ps
buf1  ss     kit_cell_error_pct             39.832 fF, fall input: table 484.54 ps, ngspice 381.32 ps
buf1  ff     sta_path_error_pct             vertex1 in to sink2/A, rise input: OpenSTA 333.32 ps, ngspice 348.18 ps
buf1  ff     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 333.15 ps, ngspice 348.18 ps
buf1  ff     kit_sta_path_error_pct         vertex8 in to sink0/A, rise input: OpenSTA 284.70 ps, ngspice 353.20 ps
buf1  ff     kit_sta_path_error_arnoldi_pct vertex8 in to sink0/A, rise input: OpenSTA 284.59 ps, ngspice 353.20 ps
buf1  ff     kit_cell_error_pct             40.244 fF, rise input: table 280.22 ps, ngspice 350.31 ps
buf4  tt     sta_path_error_pct             vertex1 in to sink7/A, rise input: OpenSTA 424.60 ps, ngspice 431.03 ps
buf4  tt     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 422.72 ps, ngspice 430.89 ps
buf4  tt     kit_sta_path_error_pct         vertex2 in to sink0/A, rise input: OpenSTA 487.31 ps, ngspice 431.44 ps
buf4  tt     kit_sta_path_error_arnoldi_pct vertex2 in to sink0/A, rise input: OpenSTA 485.94 ps, ngspice 431.44 ps
buf4  tt     kit_cell_error_pct             170.000 fF, rise input: table 484.42 ps, ngspice 430.59 ps
buf4  ss     sta_path_error_pct             vertex2 in to sink2/A, rise input: OpenSTA 595.63 ps, ngspice 604.59 ps
buf4  ss     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 592.42 ps, ngspice 603.32 ps
buf4  ss     kit_sta_path_error_pct         vertex1 in to sink0/A, rise input: OpenSTA 782.17 ps, ngspice 603.20 ps
buf4  ss     kit_sta_path_error_arnoldi_pct vertex2 in to sink0/A, rise input: OpenSTA 782.53 ps, ngspice 604.49 ps
buf4  ss     kit_cell_error_pct             169.664 fF, rise input: table 782.16 ps, ngspice 604.47 ps
buf4  ff     sta_path_error_pct             vertex1 in to sink7/A, rise input: OpenSTA 369.24 ps, ngspice 375.97 ps
buf4  ff     sta_path_error_arnoldi_pct     vertex1 in to sink2/A, rise input: OpenSTA 367.28 ps, ngspice 375.84 ps
buf4  ff     kit_sta_path_error_pct         random3 in to sink0/A, rise input: OpenSTA 361.39 ps, ngspice 379.09 ps
buf4  ff     kit_sta_path_error_arnoldi_pct vertex7 in to sink0/A, rise input: OpenSTA 360.99 ps, ngspice 379.85 ps
buf4  ff     kit_cell_error_pct             170.488 fF, rise input: table 356.04 ps, ngspice 374.97 ps
buf16 tt     sta_path_error_pct             vertex1 in to sink3/A, fall input: OpenSTA 342.75 ps, ngspice 353.41 ps
buf16 tt     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 375.86 ps, ngspice 352.37 ps
buf16 tt     kit_sta_path_error_pct         vertex8 in to sink18/A, rise input: OpenSTA 506.33 ps, ngspice 395.76 ps
buf16 tt     kit_sta_path_error_arnoldi_pct vertex8 in to sink18/A, rise input: OpenSTA 503.42 ps, ngspice 395.76 ps
buf16 tt     kit_cell_error_pct             580.000 fF, rise input: table 491.64 ps, ngspice 384.53 ps
buf16 ss     sta_path_error_pct             vertex1 in to sink3/A, fall input: OpenSTA 513.49 ps, ngspice 524.48 ps
buf16 ss     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 543.97 ps, ngspice 523.74 ps
buf16 ss     kit_sta_path_error_pct         vertex8 in to sink18/A, rise input: OpenSTA 794.79 ps, ngspice 552.50 ps
buf16 ss     kit_sta_path_error_arnoldi_pct vertex8 in to sink18/A, rise input: OpenSTA 790.67 ps, ngspice 552.50 ps
buf16 ss     kit_cell_error_pct             578.656 fF, rise input: table 777.88 ps, ngspice 540.97 ps
buf16 ff     sta_path_error_pct             vertex1 in to sink3/A, rise input: OpenSTA 334.44 ps, ngspice 347.13 ps
buf16 ff     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 298.33 ps, ngspice 274.81 ps
buf16 ff     kit_sta_path_error_pct         vertex8 in to sink18/A, fall input: OpenSTA 326.70 ps, ngspice 272.31 ps
buf16 ff     kit_sta_path_error_arnoldi_pct vertex5 in to sink18/A, fall input: OpenSTA 329.92 ps, ngspice 274.76 ps
buf16 ff     kit_cell_error_pct             581.952 fF, fall input: table 317.46 ps, ngspice 263.97 ps
inv2  tt     sta_path_error_pct             vertex1 in to sink0/A, rise input: OpenSTA 385.43 ps, ngspice 389.98 ps
inv2  tt     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, fall input: OpenSTA 379.06 ps, ngspice 384.78 ps
inv2  tt     kit_sta_path_error_pct         vertex7 in to sink1/A, rise input: OpenSTA 422.79 ps, ngspice 393.20 ps
inv2  tt     kit_sta_path_error_arnoldi_pct vertex1 in to sink1/A, rise input: OpenSTA 423.57 ps, ngspice 389.78 ps
inv2  tt     kit_cell_error_pct             130.000 fF, rise input: table 420.34 ps, ngspice 390.29 ps
inv2  ss     sta_path_error_pct             vertex2 in to sink0/A, rise input: OpenSTA 618.93 ps, ngspice 626.54 ps
inv2  ss     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, fall input: OpenSTA 503.45 ps, ngspice 511.03 ps
inv2  ss     kit_sta_path_error_pct         vertex5 in to sink1/A, rise input: OpenSTA 738.06 ps, ngspice 624.83 ps
inv2  ss     kit_sta_path_error_arnoldi_pct vertex5 in to sink1/A, rise input: OpenSTA 742.38 ps, ngspice 624.83 ps
inv2  ss     kit_cell_error_pct             129.832 fF, rise input: table 739.71 ps, ngspice 625.18 ps
inv2  ff     sta_path_error_pct             vertex1 in to sink0/A, rise input: OpenSTA 273.59 ps, ngspice 277.08 ps
inv2  ff     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, fall input: OpenSTA 346.52 ps, ngspice 352.48 ps
inv2  ff     kit_sta_path_error_pct         vertex8 in to sink1/A, fall input: OpenSTA 295.51 ps, ngspice 356.63 ps
inv2  ff     kit_sta_path_error_arnoldi_pct vertex8 in to sink1/A, fall input: OpenSTA 294.62 ps, ngspice 356.63 ps
inv2  ff     kit_cell_error_pct             130.244 fF, fall input: table 289.84 ps, ngspice 351.36 ps
inv8  tt     sta_path_error_pct             vertex1 in to sink10/A, rise input: OpenSTA 359.22 ps, ngspice 368.15 ps
inv8  tt     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 393.41 ps, ngspice 366.75 ps
inv8  tt     kit_sta_path_error_pct         vertex8 in to sink3/A, rise input: OpenSTA 421.39 ps, ngspice 367.41 ps
inv8  tt     kit_sta_path_error_arnoldi_pct vertex8 in to sink3/A, rise input: OpenSTA 411.81 ps, ngspice 367.41 ps
inv8  tt     kit_cell_error_pct             470.000 fF, rise input: table 410.89 ps, ngspice 358.17 ps
inv8  ss     sta_path_error_pct             vertex1 in to sink10/A, fall input: OpenSTA 474.54 ps, ngspice 482.37 ps
inv8  ss     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 602.67 ps, ngspice 579.59 ps
inv8  ss     kit_sta_path_error_pct         vertex8 in to sink3/A, fall input: OpenSTA 605.87 ps, ngspice 482.00 ps
inv8  ss     kit_sta_path_error_arnoldi_pct vertex8 in to sink3/A, fall input: OpenSTA 601.16 ps, ngspice 482.00 ps
inv8  ss     kit_cell_error_pct             469.328 fF, fall input: table 589.61 ps, ngspice 469.63 ps
inv8  ff     sta_path_error_pct             vertex1 in to sink9/A, rise input: OpenSTA 255.64 ps, ngspice 266.08 ps
inv8  ff     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 291.33 ps, ngspice 264.34 ps
inv8  ff     kit_sta_path_error_pct         vertex8 in to sink3/A, rise input: OpenSTA 306.13 ps, ngspice 263.01 ps
inv8  ff     kit_sta_path_error_arnoldi_pct vertex5 in to sink3/A, rise input: OpenSTA 303.55 ps, ngspice 264.34 ps
inv8  ff     kit_cell_error_pct             470.976 fF, rise input: table 296.41 ps, ngspice 254.12 ps
===== ====== ============================== ========================================================================

The SPEF readback is within 4.1e-10% on every stage and corner, at the rounding of the written values.

Fault
-----

tests/faults/spef_met3_units.patch writes the capacitance of every met3 segment in fF under ``*C_UNIT 1 PF``. OpenSTA prints no warning on such a file. On buf1 at tt the faulty SPEF gives 90.8 ns at the sinks against 0.43 ns in ngspice, and sta_path_error_pct of 20919%, which fails the row buf1_sta. The readback figure rises to 3.1e4% at the same time.

Mapping with Yosys
------------------

tests/cases/clock_tree.v is a clock tree of three inverter levels into eight sinks. ``python -m adpole.synth`` maps it with the written Liberty of every corner. The inverters go through techmap onto sky130_fd_sc_hd__lpflow_clkinvkapwr_2 and clkbufmap buffers every net that reaches a sink or an inverter input with sky130_fd_sc_hd__lpflow_clkbufkapwr_4, because ABC refuses a library of fewer than three cell classes. A Yosys line with a warning, an error or an unknown area fails the run, and ``stat -liberty`` must give each cell the area of the Liberty file. At every corner the design maps to 8 lpflow_clkbufkapwr_4, 7 lpflow_clkinvkapwr_2 and the 8 sinks, 125.12 µm² in all.
