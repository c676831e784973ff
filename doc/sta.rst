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

Every sink is loaded with the A-pin capacitance of the sink cell that the project measures at each corner, with the characteriser's own run (the stage input's 0.1224740 ns transition into the smallest load of the kit's grid), and playback takes the mean of the rise and fall figures. The project's Liberty carries the same rise and fall figures, 1.6405 and 1.6401 fF at tt, so OpenSTA loads a sink with a figure within 0.03% of playback's. The kit's Liberty loads it with its own pin capacitance, 2.185 fF on a rising and 2.010 fF on a falling edge at tt, against a playback mean of 1.6403 fF (1.5942 fF at ss and 1.6755 fF at ff).

The table below was made by::

    PYTHONPATH=. .venv/bin/python -m adpole.sta sinkload -j 5

Each Liberty is timed as written and with the sink pin's capacitance, rise_capacitance and fall_capacitance all at the playback's value, on the SPEF of every sample. The change is the largest over samples, sinks and edges with dmp_ceff_elmore, and the errors are sta_path_error_pct of each case. On the project's Liberty no arrival moves by more than 0.01 ps. On the kit's Liberty the pin capacitance moves an arrival by up to 27 ps (4.8%, buf1), which is part of the kit's disagreement beside its cell tables.

===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
stage corner kit change (ps) kit change (%) kit error as written (%) kit error at the average (%) project change (ps) project change (%) project error as written (%) project error at the kit's average (%)
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
buf1  tt     17.18           4.32           9.02                     7.98                         0.01                0.00               0.04                         0.04
buf1  ss     26.85           4.13           30.64                    27.21                        0.01                0.00               0.35                         0.35
buf1  ff     13.42           4.78           15.84                    19.81                        0.00                0.00               0.02                         0.02
buf4  tt     8.96            1.82           14.76                    12.71                        0.00                0.00               0.16                         0.16
buf4  ss     13.28           1.70           31.73                    29.49                        0.01                0.00               0.17                         0.17
buf4  ff     7.01            1.95           4.11                     4.84                         0.00                0.00               0.12                         0.12
buf16 tt     10.68           2.11           30.22                    27.51                        0.00                0.00               1.64                         1.64
buf16 ss     15.93           2.02           46.38                    43.48                        0.01                0.00               0.55                         0.55
buf16 ff     8.72            2.29           21.56                    20.14                        0.00                0.00               2.25                         2.24
inv2  tt     5.22            1.39           8.85                     7.78                         0.00                0.00               0.20                         0.20
inv2  ss     8.04            1.09           19.64                    18.34                        0.00                0.00               0.15                         0.15
inv2  ff     4.18            1.43           16.10                    17.27                        0.00                0.00               0.13                         0.13
inv8  tt     6.21            1.53           16.21                    14.98                        0.00                0.00               1.11                         1.11
inv8  ss     9.38            1.55           27.38                    25.43                        0.01                0.00               0.28                         0.28
inv8  ff     5.01            1.57           17.97                    16.67                        0.00                0.00               2.60                         2.60
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================

Results
-------

The figures below were computed from the playback results of ``adpole run --corners tt ss ff`` (build/runs/STAGE-CORNER/results.csv) and the Liberty written by ``python -m adpole.characterise --corners tt ss ff --jobs 2``, with sha256 1d8cc5f3… (tt), 4450d111… (ss) and bcd7dad0… (ff), by::

    PYTHONPATH=. .venv/bin/python -m adpole.sta table -j 5

which runs ``python -m adpole.sta figures STAGE --corner C`` for every stage and corner, calls the same function as the stage bench and logs to build/sta/STAGE-CORNER/sta.log. It took about a minute on five cores with OpenSTA 3.1.0.

===== ====== ======================== ================ ==================== ============ ============================ =============
stage corner project, dmp_ceff_elmore project, arnoldi kit, dmp_ceff_elmore kit, arnoldi kit table at the lumped load SPEF readback
===== ====== ======================== ================ ==================== ============ ============================ =============
buf1  tt     0.04                     0.21             9.02                 9.23         7.95                         2.1e-10
buf1  ss     0.35                     0.39             30.64                30.57        27.18                        2.1e-10
buf1  ff     0.02                     0.27             15.84                15.88        19.80                        2.1e-10
buf4  tt     0.16                     1.59             14.76                14.44        12.59                        3.1e-10
buf4  ss     0.17                     1.02             31.73                31.50        29.49                        3.1e-10
buf4  ff     0.12                     1.90             4.11                 3.28         4.92                         3.1e-10
buf16 tt     1.64                     8.17             30.22                29.47        27.85                        2.5e-10
buf16 ss     0.55                     5.49             46.38                45.62        43.76                        2.5e-10
buf16 ff     2.25                     10.02            21.56                21.70        20.06                        2.5e-10
inv2  tt     0.20                     1.27             8.85                 10.01        7.71                         4.1e-10
inv2  ss     0.15                     0.80             19.64                20.35        18.33                        4.1e-10
inv2  ff     0.13                     1.73             16.10                16.35        17.45                        4.1e-10
inv8  tt     1.11                     8.71             16.21                13.57        14.72                        2.2e-10
inv8  ss     0.28                     5.45             27.38                26.39        25.52                        2.2e-10
inv8  ff     2.60                     11.72            17.97                16.41        16.60                        2.2e-10
===== ====== ======================== ================ ==================== ============ ============================ =============

Every path on the project's Liberty is within 10% with dmp_ceff_elmore, at most 2.60% (inv8 at ff), and ten of the fifteen stages and corners are within 0.4%. Before the sinks were loaded with the project's own measurement the same figures were 1.17 to 4.30%. With arnoldi, inv8 at ff reaches 11.72% and buf16 at ff 10.02%. That calculator gates nothing. On the kit's Liberty, twelve of the fifteen stages and corners miss 10%, and kit_cell_error_pct lies close to kit_sta_path_error_pct everywhere, so the kit's misses are mostly those of its cell tables at the stage's load. The rest is the kit's own pin capacitance on the sinks (Sink load).

The worst of each figure occurred at:

===== ====== ============================== ========================================================================
stage corner figure                         worst at
===== ====== ============================== ========================================================================
buf1  tt     sta_path_error_pct             vertex5 in to sink0/A, rise input: OpenSTA 414.52 ps, ngspice 414.35 ps
buf1  tt     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, fall input: OpenSTA 255.95 ps, ngspice 255.40 ps
buf1  tt     kit_sta_path_error_pct         vertex1 in to sink0/A, fall input: OpenSTA 278.43 ps, ngspice 255.40 ps
buf1  tt     kit_sta_path_error_arnoldi_pct vertex1 in to sink0/A, fall input: OpenSTA 278.99 ps, ngspice 255.40 ps
buf1  tt     kit_cell_error_pct             38.173 fF, rise input: table 382.53 ps, ngspice 415.56 ps
buf1  ss     sta_path_error_pct             vertex1 in to sink0/A, rise input: OpenSTA 581.20 ps, ngspice 583.26 ps
buf1  ss     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, rise input: OpenSTA 580.98 ps, ngspice 583.26 ps
buf1  ss     kit_sta_path_error_pct         vertex1 in to sink0/A, fall input: OpenSTA 480.27 ps, ngspice 367.62 ps
buf1  ss     kit_sta_path_error_arnoldi_pct vertex1 in to sink0/A, fall input: OpenSTA 480.01 ps, ngspice 367.62 ps
buf1  ss     kit_cell_error_pct             37.989 fF, fall input: table 469.91 ps, ngspice 369.48 ps
buf1  ff     sta_path_error_pct             vertex1 in to sink2/A, fall input: OpenSTA 189.78 ps, ngspice 189.82 ps
buf1  ff     sta_path_error_arnoldi_pct     vertex1 in to sink0/A, fall input: OpenSTA 190.28 ps, ngspice 189.78 ps
buf1  ff     kit_sta_path_error_pct         vertex8 in to sink0/A, rise input: OpenSTA 284.70 ps, ngspice 338.30 ps
buf1  ff     kit_sta_path_error_arnoldi_pct vertex8 in to sink0/A, rise input: OpenSTA 284.59 ps, ngspice 338.30 ps
buf1  ff     kit_cell_error_pct             38.314 fF, rise input: table 269.01 ps, ngspice 335.43 ps
buf4  tt     sta_path_error_pct             random3 in to sink0/A, rise input: OpenSTA 428.49 ps, ngspice 427.82 ps
buf4  tt     sta_path_error_arnoldi_pct     vertex5 in to sink0/A, fall input: OpenSTA 377.71 ps, ngspice 371.80 ps
buf4  tt     kit_sta_path_error_pct         vertex2 in to sink0/A, rise input: OpenSTA 487.31 ps, ngspice 424.64 ps
buf4  tt     kit_sta_path_error_arnoldi_pct vertex2 in to sink0/A, rise input: OpenSTA 485.94 ps, ngspice 424.64 ps
buf4  tt     kit_cell_error_pct             166.347 fF, rise input: table 477.22 ps, ngspice 423.86 ps
buf4  ss     sta_path_error_pct             vertex5 in to sink0/A, rise input: OpenSTA 595.95 ps, ngspice 594.95 ps
buf4  ss     sta_path_error_arnoldi_pct     vertex5 in to sink0/A, fall input: OpenSTA 566.75 ps, ngspice 561.03 ps
buf4  ss     kit_sta_path_error_pct         vertex1 in to sink0/A, rise input: OpenSTA 782.17 ps, ngspice 593.76 ps
buf4  ss     kit_sta_path_error_arnoldi_pct vertex2 in to sink0/A, rise input: OpenSTA 782.53 ps, ngspice 595.06 ps
buf4  ss     kit_cell_error_pct             165.978 fF, rise input: table 770.61 ps, ngspice 595.11 ps
buf4  ff     sta_path_error_pct             vertex1 in to sink6/A, fall input: OpenSTA 283.88 ps, ngspice 284.22 ps
buf4  ff     sta_path_error_arnoldi_pct     vertex5 in to sink0/A, fall input: OpenSTA 289.75 ps, ngspice 284.35 ps
buf4  ff     kit_sta_path_error_pct         vertex7 in to sink0/A, fall input: OpenSTA 297.70 ps, ngspice 285.96 ps
buf4  ff     kit_sta_path_error_arnoldi_pct vertex7 in to sink0/A, rise input: OpenSTA 360.99 ps, ngspice 373.21 ps
buf4  ff     kit_cell_error_pct             166.628 fF, rise input: table 350.27 ps, ngspice 368.40 ps
buf16 tt     sta_path_error_pct             vertex5 in to sink3/A, fall input: OpenSTA 343.16 ps, ngspice 348.88 ps
buf16 tt     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 375.86 ps, ngspice 347.47 ps
buf16 tt     kit_sta_path_error_pct         vertex4 in to sink18/A, rise input: OpenSTA 505.52 ps, ngspice 388.20 ps
buf16 tt     kit_sta_path_error_arnoldi_pct vertex4 in to sink18/A, rise input: OpenSTA 502.62 ps, ngspice 388.20 ps
buf16 tt     kit_cell_error_pct             565.387 fF, rise input: table 483.01 ps, ngspice 377.79 ps
buf16 ss     sta_path_error_pct             vertex5 in to sink3/A, fall input: OpenSTA 514.20 ps, ngspice 517.05 ps
buf16 ss     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 543.97 ps, ngspice 515.65 ps
buf16 ss     kit_sta_path_error_pct         vertex4 in to sink18/A, rise input: OpenSTA 793.51 ps, ngspice 542.08 ps
buf16 ss     kit_sta_path_error_arnoldi_pct vertex4 in to sink18/A, rise input: OpenSTA 789.40 ps, ngspice 542.08 ps
buf16 ss     kit_cell_error_pct             563.912 fF, rise input: table 764.25 ps, ngspice 531.61 ps
buf16 ff     sta_path_error_pct             random2 in to sink3/A, fall input: OpenSTA 264.97 ps, ngspice 271.05 ps
buf16 ff     sta_path_error_arnoldi_pct     vertex5 in to sink13/A, fall input: OpenSTA 298.32 ps, ngspice 271.15 ps
buf16 ff     kit_sta_path_error_pct         vertex8 in to sink18/A, fall input: OpenSTA 326.70 ps, ngspice 268.76 ps
buf16 ff     kit_sta_path_error_arnoldi_pct vertex5 in to sink18/A, fall input: OpenSTA 329.92 ps, ngspice 271.10 ps
buf16 ff     kit_cell_error_pct             566.512 fF, fall input: table 312.83 ps, ngspice 260.56 ps
inv2  tt     sta_path_error_pct             vertex7 in to sink1/A, fall input: OpenSTA 383.97 ps, ngspice 383.21 ps
inv2  tt     sta_path_error_arnoldi_pct     vertex1 in to sink1/A, rise input: OpenSTA 389.92 ps, ngspice 385.02 ps
inv2  tt     kit_sta_path_error_pct         vertex1 in to sink1/A, rise input: OpenSTA 419.09 ps, ngspice 385.02 ps
inv2  tt     kit_sta_path_error_arnoldi_pct vertex1 in to sink1/A, rise input: OpenSTA 423.57 ps, ngspice 385.02 ps
inv2  tt     kit_cell_error_pct             128.174 fF, rise input: table 415.32 ps, ngspice 385.59 ps
inv2  ss     sta_path_error_pct             vertex5 in to sink1/A, fall input: OpenSTA 507.02 ps, ngspice 506.29 ps
inv2  ss     sta_path_error_arnoldi_pct     vertex1 in to sink1/A, rise input: OpenSTA 619.54 ps, ngspice 614.60 ps
inv2  ss     kit_sta_path_error_pct         vertex1 in to sink1/A, rise input: OpenSTA 735.32 ps, ngspice 614.60 ps
inv2  ss     kit_sta_path_error_arnoldi_pct vertex1 in to sink1/A, rise input: OpenSTA 739.66 ps, ngspice 614.60 ps
inv2  ss     kit_cell_error_pct             127.989 fF, rise input: table 730.47 ps, ngspice 617.31 ps
inv2  ff     sta_path_error_pct             nominal in to sink1/A, fall input: OpenSTA 350.23 ps, ngspice 349.78 ps
inv2  ff     sta_path_error_arnoldi_pct     vertex1 in to sink1/A, rise input: OpenSTA 278.11 ps, ngspice 273.39 ps
inv2  ff     kit_sta_path_error_pct         vertex8 in to sink1/A, fall input: OpenSTA 295.51 ps, ngspice 352.20 ps
inv2  ff     kit_sta_path_error_arnoldi_pct vertex8 in to sink1/A, fall input: OpenSTA 294.62 ps, ngspice 352.20 ps
inv2  ff     kit_cell_error_pct             128.314 fF, fall input: table 286.44 ps, ngspice 346.99 ps
inv8  tt     sta_path_error_pct             vertex1 in to sink10/A, rise input: OpenSTA 359.22 ps, ngspice 363.25 ps
inv8  tt     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 393.41 ps, ngspice 361.91 ps
inv8  tt     kit_sta_path_error_pct         vertex4 in to sink3/A, rise input: OpenSTA 420.13 ps, ngspice 361.53 ps
inv8  tt     kit_sta_path_error_arnoldi_pct vertex4 in to sink3/A, rise input: OpenSTA 410.60 ps, ngspice 361.53 ps
inv8  tt     kit_cell_error_pct             462.693 fF, rise input: table 405.51 ps, ngspice 353.48 ps
inv8  ss     sta_path_error_pct             vertex1 in to sink10/A, fall input: OpenSTA 474.54 ps, ngspice 475.88 ps
inv8  ss     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 602.69 ps, ngspice 571.55 ps
inv8  ss     kit_sta_path_error_pct         vertex8 in to sink3/A, fall input: OpenSTA 605.87 ps, ngspice 475.65 ps
inv8  ss     kit_sta_path_error_arnoldi_pct vertex8 in to sink3/A, fall input: OpenSTA 601.16 ps, ngspice 475.65 ps
inv8  ss     kit_cell_error_pct             461.956 fF, fall input: table 581.65 ps, ngspice 463.40 ps
inv8  ff     sta_path_error_pct             vertex5 in to sink10/A, rise input: OpenSTA 256.31 ps, ngspice 263.15 ps
inv8  ff     sta_path_error_arnoldi_pct     vertex5 in to sink3/A, rise input: OpenSTA 291.33 ps, ngspice 260.77 ps
inv8  ff     kit_sta_path_error_pct         vertex8 in to sink3/A, rise input: OpenSTA 306.13 ps, ngspice 259.50 ps
inv8  ff     kit_sta_path_error_arnoldi_pct vertex1 in to sink3/A, rise input: OpenSTA 302.72 ps, ngspice 260.04 ps
inv8  ff     kit_cell_error_pct             463.256 fF, rise input: table 292.35 ps, ngspice 250.72 ps
===== ====== ============================== ========================================================================

The SPEF readback is within 4.1e-10% on every stage and corner, at the rounding of the written values.

Fault
-----

tests/faults/spef_met3_units.patch writes the capacitance of every met3 segment in fF under ``*C_UNIT 1 PF``. OpenSTA prints no warning on such a file. On buf1 at tt the faulty SPEF gives 90.8 ns at the sinks against 0.43 ns in ngspice, and sta_path_error_pct of 20919%, which fails the row buf1_sta. The readback figure rises to 3.1e4% at the same time.

Mapping with Yosys
------------------

tests/cases/clock_tree.v is a clock tree of three inverter levels into eight sinks. ``python -m adpole.synth`` maps it with the written Liberty of every corner. The inverters go through techmap onto sky130_fd_sc_hd__lpflow_clkinvkapwr_2 and clkbufmap buffers every net that reaches a sink or an inverter input with sky130_fd_sc_hd__lpflow_clkbufkapwr_4, because ABC refuses a library of fewer than three cell classes. A Yosys line with a warning, an error or an unknown area fails the run, and ``stat -liberty`` must give each cell the area of the Liberty file. At every corner the design maps to 8 lpflow_clkbufkapwr_4, 7 lpflow_clkinvkapwr_2 and the 8 sinks, 125.12 µm² in all.
