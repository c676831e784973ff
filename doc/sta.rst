Static timing of the stage nets
===============================

The full net of every stage is timed by OpenSTA on the SPEF of each sample and compared, path by path, with the ngspice playback of the same sample. The comparison is gated on the project's own Liberty, which describes the kit's plain cell netlist that ngspice simulates. The kit's lpflow Liberty is timed on the same SPEF and reported beside it, because its tables match neither the plain nor the RC-extracted netlist (Cell delay against the kit's tables, Results).

Design
------

The SPEF of a sample holds the one net ``clk`` of the stage's full net at that sample's widths and thicknesses, with the exact element values, in IEEE 1481 form with ``*T_UNIT 1 NS``, ``*C_UNIT 1 PF`` and ``*R_UNIT 1 OHM``. Its ``*D_NET`` line gives the total wire capacitance, ``*CONN`` names the driver's output pin and every sink pin, and ``*CAP`` and ``*RES`` give each 10 µm segment as a π section and each via as a resistor. Each group of lines is preceded by a comment that names the wire or via of the case file and its line, and the case's nodes keep their numbers (``clk:11`` is node ``n11``). The sink pin capacitance is not in the SPEF. The files are written under build/spef/CORNER/STAGE/SAMPLE.spef.

The stage's Verilog has one input port ``in``, the driver instance ``root`` and one instance of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 for every sink pin of the case, named as in the case. OpenSTA therefore takes the sink load from the Liberty it reads.

sta/stage.tcl reads one Liberty and the Verilog once, sets the input transition of 0.1224740 ns on ``in``, and then reads each sample's SPEF in turn. For every sample it reports the arrival of both edges at every sink pin, under an ``adpole timing SAMPLE CALCULATOR`` line. The bench runs it once for each calculator, ``dmp_ceff_elmore``, ``arnoldi`` and, on the project's Liberty, ``ccs_ceff``, so that a failure of one calculator leaves out its own figure only. The kit's Liberty has no output current vectors and is timed with the first two. A log line with Warning or Error, a non-zero exit, a time-out and a report line that does not parse each fail the run, and a path that either side lacks fails the comparison with its name.

ccs_ceff times an arc with the output current vectors of the project's Liberty (Liberty of the lpflow clock cells, Output current vectors) only where the input slew, the near capacitance of the driver's π model and the total load lie inside the vectors' axes, and hands any other arc to dmp_ceff_elmore without a message. sta/stage.tcl therefore sets ``sta::set_debug ccs_dcalc 1`` while ccs_ceff finds the timing, and OpenSTA then prints one ``ccs_dcalc: CELL ^`` or ``v`` line for every arc it times with the vectors. The bench counts those lines of the driver for each sample and output edge, and counts as fallen back every edge without one and every sample whose ccs_ceff arrivals equal dmp_ceff_elmore's to every digit. It prints the count as ccs_fallback_arcs, and leaves sta_path_error_ccs_ceff_pct out where the count is not 0.

The timed path runs from ``in`` through the driver to one sink. Its error is ``|t_OpenSTA − t_ngspice| / t_ngspice``, where t_ngspice is the stage delay of the full net in playback for the same sample, sink and input edge. At an inverting stage the rising input is compared with the falling arrival at the sink.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - sta_path_error_pct
     - worst path error on the project's Liberty with dmp_ceff_elmore, over the sinks, the samples (27 for a sky130 stage, 25 for an sg13g2 stage) and both edges, which signs off at 10% at most
   * - sta_path_error_arnoldi_pct
     - the same with arnoldi, printed beside it
   * - sta_path_error_ccs_ceff_pct
     - the same with ccs_ceff on the output current vectors, printed beside it
   * - ccs_fallback_arcs
     - output edges of the driver, over the samples, that ccs_ceff handed to dmp_ceff_elmore, held at 0 by the self-check rows STAGE_ccs_fallback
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

Every sink is loaded with the A-pin capacitance of the sink cell that the project measures at each corner, with the characteriser's own run (the stage input's 0.1224740 ns transition into the smallest load of the kit's grid), and playback takes the mean of the rise and fall figures. The project's Liberty carries the same rise and fall figures, 1.6406 and 1.6402 fF at tt, so OpenSTA loads a sink with a figure within 0.03% of playback's. The kit's Liberty loads it with its own pin capacitance, 2.185 fF on a rising and 2.010 fF on a falling edge at tt, against a playback mean of 1.6404 fF (1.5942 fF at ss and 1.6755 fF at ff).

The table below was made by::

    PYTHONPATH=. .venv/bin/python -m adpole.sta sinkload -j 5

Each Liberty is timed as written and with the sink pin's capacitance, rise_capacitance and fall_capacitance all at the playback's value, on the SPEF of every sample. The change is the largest over samples, sinks and edges with dmp_ceff_elmore, and the errors are sta_path_error_pct of each case. On the project's Liberty no arrival moves by more than 0.01 ps. On the kit's Liberty the pin capacitance moves an arrival by up to 27 ps (4.8%, buf1), which is part of the kit's disagreement beside its cell tables.

===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
stage corner kit change (ps) kit change (%) kit error as written (%) kit error at the average (%) project change (ps) project change (%) project error as written (%) project error at the kit's average (%)
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================
buf1  tt     17.19           4.53           9.36                     8.26                         0.01                0.00               0.02                         0.02
buf1  ss     26.86           4.33           30.96                    27.38                        0.01                0.00               0.37                         0.37
buf1  ff     13.43           5.02           16.20                    20.00                        0.00                0.00               0.02                         0.02
buf4  tt     8.79            1.89           15.09                    12.92                        0.00                0.00               0.16                         0.16
buf4  ss     13.33           1.78           31.87                    29.53                        0.01                0.00               0.16                         0.16
buf4  ff     7.05            2.05           4.64                     3.62                         0.00                0.00               0.25                         0.25
buf16 tt     10.72           2.21           30.25                    27.63                        0.00                0.00               2.00                         2.00
buf16 ss     16.72           2.20           46.03                    43.23                        0.01                0.00               1.26                         1.26
buf16 ff     9.51            2.49           22.81                    21.38                        0.00                0.00               2.95                         2.95
inv2  tt     5.27            1.48           9.09                     7.95                         0.00                0.00               0.17                         0.17
inv2  ss     8.07            1.17           19.80                    18.40                        0.00                0.00               0.25                         0.24
inv2  ff     4.23            1.52           14.57                    15.71                        0.00                0.00               0.14                         0.13
inv8  tt     6.23            1.56           16.27                    14.98                        0.00                0.00               2.34                         2.34
inv8  ss     9.44            1.65           27.03                    25.17                        0.01                0.00               0.85                         0.85
inv8  ff     5.00            1.55           18.03                    16.79                        0.00                0.00               3.47                         3.47
===== ====== =============== ============== ======================== ============================ =================== ================== ============================ ======================================

Results
-------

The figures below were computed from the playback results of ``adpole run --stages buf1 buf4 buf16 inv2 inv8 --corners tt ss ff --speed`` (build/runs/STAGE-CORNER/results.csv) and the Liberty written by ``python -m adpole.characterise --corners tt ss ff --jobs 5``, with sha256 c7122f00… (tt), b5fe83bc… (ss) and 8891b51b… (ff), by::

    PYTHONPATH=. .venv/bin/python -m adpole.sta table -j 5

which runs ``python -m adpole.sta figures STAGE --corner C`` for every stage and corner, calls the same function as the stage bench and logs to build/sta/STAGE-CORNER/sta.log. It took 83 s on five cores with OpenSTA 3.1.0.

===== ====== ======================== ================ ================= ==================== ============ ============================ =============
stage corner project, dmp_ceff_elmore project, arnoldi project, ccs_ceff kit, dmp_ceff_elmore kit, arnoldi kit table at the lumped load SPEF readback
===== ====== ======================== ================ ================= ==================== ============ ============================ =============
buf1  tt     0.02                     0.27             0.10              9.36                 9.62         7.95                         1.7e-10
buf1  ss     0.37                     0.42             0.32              30.96                30.88        27.18                        1.7e-10
buf1  ff     0.02                     0.33             0.10              16.20                16.23        19.80                        1.7e-10
buf4  tt     0.16                     2.05             0.24              15.09                14.71        12.59                        3.2e-10
buf4  ss     0.16                     1.34             0.07              31.87                31.48        29.15                        3.2e-10
buf4  ff     0.25                     2.49             0.37              4.64                 6.89         3.45                         3.2e-10
buf16 tt     2.00                     10.62            1.69              30.25                29.55        27.85                        1.7e-10
buf16 ss     1.26                     7.19             0.76              46.03                45.36        43.39                        1.7e-10
buf16 ff     2.95                     12.80            2.25              22.81                22.72        20.63                        1.7e-10
inv2  tt     0.17                     1.70             0.11              9.09                 10.57        7.71                         3.8e-10
inv2  ss     0.25                     1.07             0.05              19.80                20.74        18.33                        3.8e-10
inv2  ff     0.14                     2.32             0.16              14.57                14.74        15.62                        3.8e-10
inv8  tt     2.34                     11.74            0.44              16.27                13.81        14.72                        2.1e-10
inv8  ss     0.85                     7.40             0.24              27.03                26.19        25.12                        2.1e-10
inv8  ff     3.47                     15.62            1.95              18.03                17.56        16.60                        2.1e-10
===== ====== ======================== ================ ================= ==================== ============ ============================ =============

Every path on the project's Liberty is within 10% with dmp_ceff_elmore over the 27 samples of the six parameters, at most 3.47% (inv8 at ff), and nine of the fifteen stages and corners are within 0.4%. Before the sinks were loaded with the project's own measurement the same figures were 1.17 to 4.30% over the width samples. With arnoldi, inv8 at ff reaches 15.6% and buf16 at ff 12.8%. That calculator gates nothing. On the kit's Liberty, twelve of the fifteen stages and corners miss 10% with the sinks loaded as lumped pin capacitors, as in playback. With real lpflow_clkbufkapwr_1 cells on the sinks, buf1 and inv2 at tt miss 10% on the kit's Liberty too. kit_cell_error_pct lies close to kit_sta_path_error_pct everywhere, so the kit's misses are mostly those of its cell tables at the stage's load. The rest is the kit's own pin capacitance on the sinks (Sink load).

The worst of each figure occurred at:

===== ====== ============================== ============================================================================
stage corner figure                         worst at
===== ====== ============================== ============================================================================
buf1  tt     sta_path_error_pct             factorial1 in to sink0/A, rise input: OpenSTA 391.46 ps, ngspice 391.37 ps
buf1  tt     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, fall input: OpenSTA 246.50 ps, ngspice 245.85 ps
buf1  tt     sta_path_error_ccs_ceff_pct    factorial1 in to sink2/A, rise input: OpenSTA 391.83 ps, ngspice 391.43 ps
buf1  tt     kit_sta_path_error_pct         factorial1 in to sink1/A, fall input: OpenSTA 268.87 ps, ngspice 245.86 ps
buf1  tt     kit_sta_path_error_arnoldi_pct factorial1 in to sink0/A, fall input: OpenSTA 269.51 ps, ngspice 245.85 ps
buf1  tt     kit_cell_error_pct             38.173 fF, rise input: table 382.53 ps, ngspice 415.56 ps
buf1  ss     sta_path_error_pct             factorial1 in to sink1/A, rise input: OpenSTA 551.03 ps, ngspice 553.07 ps
buf1  ss     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, rise input: OpenSTA 550.75 ps, ngspice 553.06 ps
buf1  ss     sta_path_error_ccs_ceff_pct    factorial1 in to sink0/A, rise input: OpenSTA 551.27 ps, ngspice 553.06 ps
buf1  ss     kit_sta_path_error_pct         factorial1 in to sink0/A, fall input: OpenSTA 461.96 ps, ngspice 352.74 ps
buf1  ss     kit_sta_path_error_arnoldi_pct factorial1 in to sink0/A, fall input: OpenSTA 461.66 ps, ngspice 352.74 ps
buf1  ss     kit_cell_error_pct             37.989 fF, fall input: table 469.91 ps, ngspice 369.48 ps
buf1  ff     sta_path_error_pct             factorial14 in to sink2/A, fall input: OpenSTA 187.81 ps, ngspice 187.85 ps
buf1  ff     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, fall input: OpenSTA 183.78 ps, ngspice 183.17 ps
buf1  ff     sta_path_error_ccs_ceff_pct    factorial16 in to sink2/A, rise input: OpenSTA 352.73 ps, ngspice 352.39 ps
buf1  ff     kit_sta_path_error_pct         factorial16 in to sink0/A, rise input: OpenSTA 295.29 ps, ngspice 352.38 ps
buf1  ff     kit_sta_path_error_arnoldi_pct factorial16 in to sink0/A, rise input: OpenSTA 295.20 ps, ngspice 352.38 ps
buf1  ff     kit_cell_error_pct             38.314 fF, rise input: table 269.01 ps, ngspice 335.43 ps
buf4  tt     sta_path_error_pct             factorial15 in to sink0/A, rise input: OpenSTA 430.24 ps, ngspice 429.56 ps
buf4  tt     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, fall input: OpenSTA 364.90 ps, ngspice 357.56 ps
buf4  tt     sta_path_error_ccs_ceff_pct    factorial1 in to sink0/A, fall input: OpenSTA 356.71 ps, ngspice 357.56 ps
buf4  tt     kit_sta_path_error_pct         factorial1 in to sink0/A, rise input: OpenSTA 465.24 ps, ngspice 404.23 ps
buf4  tt     kit_sta_path_error_arnoldi_pct factorial7 in to sink0/A, rise input: OpenSTA 468.26 ps, ngspice 408.21 ps
buf4  tt     kit_cell_error_pct             166.347 fF, rise input: table 477.22 ps, ngspice 423.86 ps
buf4  ss     sta_path_error_pct             random1 in to sink0/A, rise input: OpenSTA 597.77 ps, ngspice 596.81 ps
buf4  ss     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, fall input: OpenSTA 544.59 ps, ngspice 537.37 ps
buf4  ss     sta_path_error_ccs_ceff_pct    factorial16 in to sink6/A, rise input: OpenSTA 625.95 ps, ngspice 625.52 ps
buf4  ss     kit_sta_path_error_pct         factorial1 in to sink0/A, rise input: OpenSTA 748.53 ps, ngspice 567.61 ps
buf4  ss     kit_sta_path_error_arnoldi_pct factorial7 in to sink0/A, rise input: OpenSTA 754.50 ps, ngspice 573.85 ps
buf4  ss     kit_cell_error_pct             165.978 fF, rise input: table 770.61 ps, ngspice 596.70 ps
buf4  ff     sta_path_error_pct             factorial1 in to sink6/A, fall input: OpenSTA 273.31 ps, ngspice 273.99 ps
buf4  ff     sta_path_error_arnoldi_pct     factorial1 in to sink0/A, fall input: OpenSTA 280.48 ps, ngspice 273.66 ps
buf4  ff     sta_path_error_ccs_ceff_pct    factorial1 in to sink0/A, fall input: OpenSTA 272.63 ps, ngspice 273.66 ps
buf4  ff     kit_sta_path_error_pct         factorial16 in to sink0/A, fall input: OpenSTA 305.87 ps, ngspice 292.31 ps
buf4  ff     kit_sta_path_error_arnoldi_pct factorial6 in to sink0/A, fall input: OpenSTA 307.87 ps, ngspice 288.01 ps
buf4  ff     kit_cell_error_pct             166.628 fF, fall input: table 291.11 ps, ngspice 281.40 ps
buf16 tt     sta_path_error_pct             factorial1 in to sink3/A, fall input: OpenSTA 333.38 ps, ngspice 340.18 ps
buf16 tt     sta_path_error_arnoldi_pct     factorial1 in to sink13/A, fall input: OpenSTA 374.19 ps, ngspice 338.28 ps
buf16 tt     sta_path_error_ccs_ceff_pct    factorial1 in to sink3/A, fall input: OpenSTA 334.44 ps, ngspice 340.18 ps
buf16 tt     kit_sta_path_error_pct         factorial8 in to sink18/A, rise input: OpenSTA 499.56 ps, ngspice 383.54 ps
buf16 tt     kit_sta_path_error_arnoldi_pct factorial16 in to sink18/A, rise input: OpenSTA 519.81 ps, ngspice 401.24 ps
buf16 tt     kit_cell_error_pct             565.387 fF, rise input: table 483.01 ps, ngspice 377.79 ps
buf16 ss     sta_path_error_pct             factorial1 in to sink3/A, fall input: OpenSTA 494.17 ps, ngspice 500.45 ps
buf16 ss     sta_path_error_arnoldi_pct     factorial1 in to sink13/A, fall input: OpenSTA 534.41 ps, ngspice 498.56 ps
buf16 ss     sta_path_error_ccs_ceff_pct    factorial9 in to sink13/A, fall input: OpenSTA 514.61 ps, ngspice 518.55 ps
buf16 ss     kit_sta_path_error_pct         factorial16 in to sink18/A, rise input: OpenSTA 820.79 ps, ngspice 562.08 ps
buf16 ss     kit_sta_path_error_arnoldi_pct factorial16 in to sink18/A, rise input: OpenSTA 817.05 ps, ngspice 562.08 ps
buf16 ss     kit_cell_error_pct             563.912 fF, rise input: table 764.25 ps, ngspice 532.97 ps
buf16 ff     sta_path_error_pct             factorial1 in to sink3/A, rise input: OpenSTA 313.57 ps, ngspice 323.11 ps
buf16 ff     sta_path_error_arnoldi_pct     factorial1 in to sink13/A, fall input: OpenSTA 299.17 ps, ngspice 265.22 ps
buf16 ff     sta_path_error_ccs_ceff_pct    factorial1 in to sink3/A, fall input: OpenSTA 261.15 ps, ngspice 267.15 ps
buf16 ff     kit_sta_path_error_pct         factorial16 in to sink18/A, fall input: OpenSTA 335.30 ps, ngspice 273.02 ps
buf16 ff     kit_sta_path_error_arnoldi_pct factorial9 in to sink13/A, fall input: OpenSTA 333.75 ps, ngspice 271.97 ps
buf16 ff     kit_cell_error_pct             566.512 fF, fall input: table 312.83 ps, ngspice 259.33 ps
inv2  tt     sta_path_error_pct             t_rcmax in to sink1/A, fall input: OpenSTA 372.72 ps, ngspice 372.07 ps
inv2  tt     sta_path_error_arnoldi_pct     factorial1 in to sink1/A, rise input: OpenSTA 369.06 ps, ngspice 362.88 ps
inv2  tt     sta_path_error_ccs_ceff_pct    factorial14 in to sink1/A, fall input: OpenSTA 372.31 ps, ngspice 372.71 ps
inv2  tt     kit_sta_path_error_pct         factorial1 in to sink1/A, rise input: OpenSTA 395.88 ps, ngspice 362.88 ps
inv2  tt     kit_sta_path_error_arnoldi_pct factorial1 in to sink1/A, rise input: OpenSTA 401.22 ps, ngspice 362.88 ps
inv2  tt     kit_cell_error_pct             128.174 fF, rise input: table 415.32 ps, ngspice 385.59 ps
inv2  ss     sta_path_error_pct             factorial6 in to sink1/A, fall input: OpenSTA 511.74 ps, ngspice 510.49 ps
inv2  ss     sta_path_error_arnoldi_pct     factorial1 in to sink1/A, rise input: OpenSTA 583.43 ps, ngspice 577.28 ps
inv2  ss     sta_path_error_ccs_ceff_pct    factorial1 in to sink1/A, fall input: OpenSTA 476.58 ps, ngspice 476.81 ps
inv2  ss     kit_sta_path_error_pct         factorial1 in to sink1/A, rise input: OpenSTA 691.57 ps, ngspice 577.28 ps
inv2  ss     kit_sta_path_error_arnoldi_pct factorial1 in to sink1/A, rise input: OpenSTA 697.03 ps, ngspice 577.28 ps
inv2  ss     kit_cell_error_pct             127.989 fF, rise input: table 730.47 ps, ngspice 617.31 ps
inv2  ff     sta_path_error_pct             factorial15 in to sink1/A, fall input: OpenSTA 336.45 ps, ngspice 336.00 ps
inv2  ff     sta_path_error_arnoldi_pct     factorial1 in to sink1/A, rise input: OpenSTA 264.50 ps, ngspice 258.50 ps
inv2  ff     sta_path_error_ccs_ceff_pct    factorial14 in to sink1/A, fall input: OpenSTA 333.29 ps, ngspice 333.84 ps
inv2  ff     kit_sta_path_error_pct         factorial16 in to sink1/A, fall input: OpenSTA 307.36 ps, ngspice 359.77 ps
inv2  ff     kit_sta_path_error_arnoldi_pct factorial16 in to sink1/A, fall input: OpenSTA 306.73 ps, ngspice 359.77 ps
inv2  ff     kit_cell_error_pct             128.314 fF, fall input: table 286.44 ps, ngspice 339.48 ps
inv8  tt     sta_path_error_pct             factorial1 in to sink10/A, fall input: OpenSTA 342.09 ps, ngspice 350.29 ps
inv8  tt     sta_path_error_arnoldi_pct     factorial1 in to sink3/A, rise input: OpenSTA 383.82 ps, ngspice 343.48 ps
inv8  tt     sta_path_error_ccs_ceff_pct    factorial1 in to sink12/A, fall input: OpenSTA 347.25 ps, ngspice 348.78 ps
inv8  tt     kit_sta_path_error_pct         factorial7 in to sink3/A, rise input: OpenSTA 398.45 ps, ngspice 342.68 ps
inv8  tt     kit_sta_path_error_arnoldi_pct factorial16 in to sink3/A, rise input: OpenSTA 430.07 ps, ngspice 377.89 ps
inv8  tt     kit_cell_error_pct             462.694 fF, rise input: table 405.51 ps, ngspice 353.48 ps
inv8  ss     sta_path_error_pct             factorial1 in to sink10/A, fall input: OpenSTA 451.55 ps, ngspice 455.41 ps
inv8  ss     sta_path_error_arnoldi_pct     factorial1 in to sink3/A, rise input: OpenSTA 578.62 ps, ngspice 538.75 ps
inv8  ss     sta_path_error_ccs_ceff_pct    factorial14 in to sink3/A, fall input: OpenSTA 465.41 ps, ngspice 466.52 ps
inv8  ss     kit_sta_path_error_pct         factorial16 in to sink3/A, fall input: OpenSTA 631.60 ps, ngspice 497.21 ps
inv8  ss     kit_sta_path_error_arnoldi_pct factorial16 in to sink3/A, fall input: OpenSTA 627.41 ps, ngspice 497.21 ps
inv8  ss     kit_cell_error_pct             461.956 fF, fall input: table 581.65 ps, ngspice 464.86 ps
inv8  ff     sta_path_error_pct             factorial1 in to sink10/A, fall input: OpenSTA 306.20 ps, ngspice 317.20 ps
inv8  ff     sta_path_error_arnoldi_pct     factorial1 in to sink3/A, rise input: OpenSTA 288.52 ps, ngspice 249.54 ps
inv8  ff     sta_path_error_ccs_ceff_pct    factorial1 in to sink10/A, rise input: OpenSTA 247.88 ps, ngspice 252.82 ps
inv8  ff     kit_sta_path_error_pct         factorial16 in to sink3/A, rise input: OpenSTA 318.22 ps, ngspice 269.61 ps
inv8  ff     kit_sta_path_error_arnoldi_pct factorial1 in to sink3/A, rise input: OpenSTA 293.37 ps, ngspice 249.54 ps
inv8  ff     kit_cell_error_pct             463.256 fF, rise input: table 292.35 ps, ngspice 250.73 ps
===== ====== ============================== ============================================================================

The SPEF readback is within 4.1e-10% on every stage and corner, at the rounding of the written values.

The sg13g2 stages
-----------------

The sg13g2 stages are timed in the same way over their 25 samples, with sg13g2_buf_1 as the sink cell, on the project's sg13g2 Liberty (build/lib/CORNER/adpole_sg13g2_CORNER.lib, written by ``python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 4``, sha256 c70d2744… at typ, 690e0eb3… at slow and 02f65e7c… at fast) and on the kit's sg13g2_stdcell Liberty of the corner. The figures below are those that the stage benches printed in ``signoff run signoff/sg13g2_stages.toml``.

======= ====== ======================== ================ ==================== ============ ============================ =============
stage   corner project, dmp_ceff_elmore project, arnoldi kit, dmp_ceff_elmore kit, arnoldi kit table at the lumped load SPEF readback
======= ====== ======================== ================ ==================== ============ ============================ =============
sgbuf1  typ    0.39                     0.79             1.32                 1.02         3.08                         1.7e-10
sgbuf1  slow   0.18                     0.53             2.10                 1.90         4.11                         1.7e-10
sgbuf1  fast   0.47                     0.87             1.12                 0.80         2.42                         1.7e-10
sgbuf4  typ    2.76                     0.94             8.66                 8.94         9.98                         3.5e-10
sgbuf4  slow   1.54                     0.91             9.93                 9.62         10.77                        3.5e-10
sgbuf4  fast   4.10                     1.96             7.06                 8.09         8.92                         3.5e-10
sgbuf16 typ    4.95                     8.28             6.57                 26.82        12.48                        2.2e-10
sgbuf16 slow   4.81                     9.64             7.55                 29.48        12.65                        2.2e-10
sgbuf16 fast   3.36                     6.42             4.69                 11.84        11.85                        2.2e-10
sginv2  typ    1.40                     8.89             10.48                18.97        11.39                        4.0e-10
sginv2  slow   0.51                     6.21             7.17                 13.12        7.96                         4.0e-10
sginv2  fast   1.63                     1.48             11.64                21.70        12.55                        4.0e-10
sginv8  typ    51.00                    27.65            8.50                 35.56        12.89                        1.9e-10
sginv8  slow   6.20                     28.04            5.20                 34.18        9.39                         1.9e-10
sginv8  fast   45.40                    9.96             8.24                 33.58        13.75                        1.9e-10
======= ====== ======================== ================ ==================== ============ ============================ =============

Every path of sgbuf1, sgbuf4, sgbuf16 and sginv2 on the project's Liberty is within 10% with dmp_ceff_elmore. sginv8 is not, at typ (51.00%) and at fast (45.40%), and the misses are OpenSTA's. At typ on sample factorial6, and at fast on factorial5, factorial15 and random3, the falling output of sg13g2_inv_8 sees a π model of about 0.01 pF near the driver, 0.28 to 0.43 kΩ and 0.47 to 0.48 pF beyond it, and dmp_ceff_elmore fails to solve its driver model (``DMP failed - eqn eval failed: ceff < 0`` at typ, and ``DMP failed - LU decomposition: no non-zero row element`` at fast, or ``eqn eval failed: dt < 0`` on factorial15). It then takes the whole net capacitance as the effective load, 0.480 pF against 0.127 pF at the nominal sample, the driver's delay doubles, and the path reads 402.55 ps against 266.58 ps in ngspice at typ. Without factorial6 the worst path at typ is 5.48%, and at slow, where every solve converges, it is 6.20%.

OpenSTA 3.1.0 prints such a failure only under a debug flag, and no warning, so the run above did not see it. sta/stage.tcl now sets ``sta::set_debug dcalc_error 1`` and names each sample and calculator before its timing, and adpole/sta.py fails the run on a line that says "failed" as on a Warning or Error line, with the sample and calculator in the message. tests/test_sta.py times factorial6 of sginv8 on tests/cases/adpole_sg13g2_typ_inv8.lib, a cut of the typ Liberty written by ``python tests/liberty_cuts.py``, and sees the run fail. The sginv8 rows of the tables above are those of the run before the check, and so show the fallback.

sginv8 is therefore left out of signoff/sg13g2_stages.toml, the sg13g2 baselines and the reports, and stands in signoff/pending as miss:stage:sginv8 with these figures. ``adpole bench sginv8`` still runs it and now stops at the failed solve, and an expected failure in tests/test_sg13g2_stages.py times its 25 typ samples. The failure is not the grid's: the same tables cut to the kit's seven loads of index_2 still fail at fast on two samples. A probe of report_dcalc under the debug flag, over the SPEF files that the sign-off runs wrote for every sky130 stage at tt, ss and ff and for the other four sg13g2 stages at typ, slow and fast, on both Liberties, found no failed solve, and the runs of signoff/stages.toml and signoff/sg13g2_stages.toml in CI now carry the check.

The solve is a Newton iteration in the effective load, started at the whole and then at the near capacitance. It fails because of the falling transition against the delay near the effective load, not because of the driver resistance. OpenSTA takes the driver resistance from the delay table alone, as its slope at the whole net capacitance, so every case below that keeps the project's delay tables has the driver resistance of the tables as written (0.190 kΩ at typ and 0.127 kΩ at fast, printed with each failed solve). tests/solve_probe.py times the 25 samples with dmp_ceff_elmore on copies of the project's Liberty in which tables of sg13g2_inv_8 are taken from the kit's Liberty or the falling transition is scaled, and counts the samples, of 25, whose driver solve fails on each output edge. A table from the kit is taken whole with its own index points, and the copies are written under build/solve_probe only. The table below was made by::

    PYTHONPATH=. .venv/bin/python -m adpole.characterise --kit ihp-sg13g2 --corners typ fast --jobs 2
    PYTHONPATH=. .venv/bin/python tests/solve_probe.py

The project's Liberty had sha256 dbc5ddf7… at typ and e7a33c81… at fast, and OpenSTA was 3.1.0.

============================= ========== ========== =========== ===========
tables of sg13g2_inv_8        typ, fall  typ, rise  fast, fall  fast, rise
============================= ========== ========== =========== ===========
as written                    1          0          3           0
project delay, kit transition 0          0          0           0
kit delay, project transition 10         0          8           6
fall_transition × 0.95        2          0          11          0
fall_transition × 1.05        0          0          0           0
============================= ========== ========== =========== ===========

The kit's transition tables under the project's delay tables solve every sample at both corners. The kit's delay tables, with their own driver resistance of 0.204 kΩ at typ, fail 10 samples at typ under the project's transition tables. A falling transition 5% shorter than the project's fails 2 samples at typ and 11 at fast, and one 5% longer fails none, so the project's tables lie within a few percent of the point where the solve stops converging. At the stage's input transition and the nominal sample's effective load, the project's falling transition is 0.653 of its cell_fall at typ and 0.698 at fast, and the kit's is 0.759 and 0.753 of the same delay. That ratio at one load does not order the cases by itself. With the kit's delay under the project's transition it is 0.721 at fast, above the 0.698 of the tables as written, and yet more samples fail.

The effective load that the solve reaches on the falling output of the nominal sample is 0.127 pF at typ and 0.111 pF at fast, against 0.479 and 0.481 pF for the whole net. The sample factorial6 has a lower root of its own, 0.079 to 0.091 pF at typ in the cases where its solve converges and 0.072 pF at fast as written, so at typ its falling output is timed into five to six times the effective load that the other tables reach.

On the kit's Liberty sginv2 misses 10% at typ (10.48%) and at fast (11.64%), and these two are listed as kit:sta rows in signoff/pending. The other thirteen stages and corners are within 10%. With arnoldi the kit's paths of sgbuf16, sginv2 and sginv8 reach 11.84 to 35.56%, and that calculator gates nothing.

The worst of each figure occurred at:

======= ====== ============================== ============================================================================
stage   corner figure                         worst at
======= ====== ============================== ============================================================================
sgbuf1  typ    sta_path_error_pct             factorial7 in to sink1/A, fall input: OpenSTA 181.14 ps, ngspice 181.85 ps
sgbuf1  typ    sta_path_error_arnoldi_pct     factorial1 in to sink2/A, fall input: OpenSTA 179.95 ps, ngspice 181.39 ps
sgbuf1  typ    kit_sta_path_error_pct         random3 in to sink2/A, fall input: OpenSTA 187.73 ps, ngspice 185.28 ps
sgbuf1  typ    kit_sta_path_error_arnoldi_pct random4 in to sink2/A, rise input: OpenSTA 206.27 ps, ngspice 204.19 ps
sgbuf1  typ    kit_cell_error_pct             42.139 fF, fall input: table 191.25 ps, ngspice 185.53 ps
sgbuf1  slow   sta_path_error_pct             factorial3 in to sink0/A, fall input: OpenSTA 278.27 ps, ngspice 278.78 ps
sgbuf1  slow   sta_path_error_arnoldi_pct     factorial1 in to sink2/A, fall input: OpenSTA 266.35 ps, ngspice 267.77 ps
sgbuf1  slow   kit_sta_path_error_pct         factorial7 in to sink2/A, rise input: OpenSTA 292.56 ps, ngspice 286.53 ps
sgbuf1  slow   kit_sta_path_error_arnoldi_pct factorial7 in to sink2/A, rise input: OpenSTA 291.96 ps, ngspice 286.53 ps
sgbuf1  slow   kit_cell_error_pct             41.564 fF, rise input: table 307.20 ps, ngspice 295.08 ps
sgbuf1  fast   sta_path_error_pct             factorial7 in to sink1/A, fall input: OpenSTA 128.22 ps, ngspice 128.82 ps
sgbuf1  fast   sta_path_error_arnoldi_pct     factorial1 in to sink2/A, fall input: OpenSTA 127.49 ps, ngspice 128.62 ps
sgbuf1  fast   kit_sta_path_error_pct         factorial10 in to sink2/A, fall input: OpenSTA 136.16 ps, ngspice 134.65 ps
sgbuf1  fast   kit_sta_path_error_arnoldi_pct factorial16 in to sink2/A, fall input: OpenSTA 135.93 ps, ngspice 134.86 ps
sgbuf1  fast   kit_cell_error_pct             42.757 fF, rise input: table 143.42 ps, ngspice 140.04 ps
sgbuf4  typ    sta_path_error_pct             factorial1 in to sink1/A, rise input: OpenSTA 237.16 ps, ngspice 243.90 ps
sgbuf4  typ    sta_path_error_arnoldi_pct     factorial1 in to sink3/A, fall input: OpenSTA 212.93 ps, ngspice 210.95 ps
sgbuf4  typ    kit_sta_path_error_pct         factorial8 in to sink5/A, rise input: OpenSTA 261.40 ps, ngspice 240.58 ps
sgbuf4  typ    kit_sta_path_error_arnoldi_pct factorial1 in to sink5/A, rise input: OpenSTA 263.01 ps, ngspice 241.42 ps
sgbuf4  typ    kit_cell_error_pct             174.278 fF, rise input: table 256.51 ps, ngspice 233.24 ps
sgbuf4  slow   sta_path_error_pct             factorial1 in to sink1/A, fall input: OpenSTA 296.19 ps, ngspice 300.82 ps
sgbuf4  slow   sta_path_error_arnoldi_pct     factorial16 in to sink5/A, fall input: OpenSTA 309.68 ps, ngspice 312.51 ps
sgbuf4  slow   kit_sta_path_error_pct         factorial7 in to sink5/A, rise input: OpenSTA 368.32 ps, ngspice 335.03 ps
sgbuf4  slow   kit_sta_path_error_arnoldi_pct factorial1 in to sink5/A, rise input: OpenSTA 371.27 ps, ngspice 338.68 ps
sgbuf4  slow   kit_cell_error_pct             173.127 fF, rise input: table 373.14 ps, ngspice 336.85 ps
sgbuf4  fast   sta_path_error_pct             factorial14 in to sink1/A, rise input: OpenSTA 174.76 ps, ngspice 182.23 ps
sgbuf4  fast   sta_path_error_arnoldi_pct     factorial1 in to sink3/A, fall input: OpenSTA 161.10 ps, ngspice 158.01 ps
sgbuf4  fast   kit_sta_path_error_pct         factorial16 in to sink5/A, rise input: OpenSTA 192.45 ps, ngspice 179.76 ps
sgbuf4  fast   kit_sta_path_error_arnoldi_pct factorial7 in to sink5/A, rise input: OpenSTA 187.64 ps, ngspice 173.61 ps
sgbuf4  fast   kit_cell_error_pct             175.513 fF, rise input: table 181.51 ps, ngspice 166.64 ps
sgbuf16 typ    sta_path_error_pct             factorial16 in to sink27/A, rise input: OpenSTA 235.26 ps, ngspice 247.51 ps
sgbuf16 typ    sta_path_error_arnoldi_pct     random6 in to sink14/A, fall input: OpenSTA 292.57 ps, ngspice 270.21 ps
sgbuf16 typ    kit_sta_path_error_pct         random3 in to sink14/A, fall input: OpenSTA 256.45 ps, ngspice 240.65 ps
sgbuf16 typ    kit_sta_path_error_arnoldi_pct factorial15 in to sink14/A, fall input: OpenSTA 312.85 ps, ngspice 246.68 ps
sgbuf16 typ    kit_cell_error_pct             597.113 fF, fall input: table 208.65 ps, ngspice 185.51 ps
sgbuf16 slow   sta_path_error_pct             random2 in to sink22/A, rise input: OpenSTA 319.95 ps, ngspice 336.12 ps
sgbuf16 slow   sta_path_error_arnoldi_pct     factorial9 in to sink14/A, fall input: OpenSTA 396.04 ps, ngspice 361.20 ps
sgbuf16 slow   kit_sta_path_error_pct         factorial1 in to sink14/A, fall input: OpenSTA 389.00 ps, ngspice 361.68 ps
sgbuf16 slow   kit_sta_path_error_arnoldi_pct factorial6 in to sink14/A, fall input: OpenSTA 462.79 ps, ngspice 357.43 ps
sgbuf16 slow   kit_cell_error_pct             592.509 fF, fall input: table 304.42 ps, ngspice 270.23 ps
sgbuf16 fast   sta_path_error_pct             factorial16 in to sink27/A, rise input: OpenSTA 190.73 ps, ngspice 197.36 ps
sgbuf16 fast   sta_path_error_arnoldi_pct     factorial5 in to sink15/A, fall input: OpenSTA 225.53 ps, ngspice 211.91 ps
sgbuf16 fast   kit_sta_path_error_pct         factorial8 in to sink14/A, fall input: OpenSTA 199.01 ps, ngspice 190.10 ps
sgbuf16 fast   kit_sta_path_error_arnoldi_pct factorial16 in to sink14/A, fall input: OpenSTA 209.71 ps, ngspice 187.51 ps
sgbuf16 fast   kit_cell_error_pct             602.053 fF, fall input: table 148.80 ps, ngspice 133.04 ps
sginv2  typ    sta_path_error_pct             factorial1 in to sink1/A, rise input: OpenSTA 205.90 ps, ngspice 208.83 ps
sginv2  typ    sta_path_error_arnoldi_pct     factorial1 in to sink2/A, rise input: OpenSTA 225.66 ps, ngspice 207.23 ps
sginv2  typ    kit_sta_path_error_pct         factorial7 in to sink2/A, rise input: OpenSTA 226.26 ps, ngspice 204.80 ps
sginv2  typ    kit_sta_path_error_arnoldi_pct factorial1 in to sink2/A, rise input: OpenSTA 246.54 ps, ngspice 207.23 ps
sginv2  typ    kit_cell_error_pct             132.139 fF, rise input: table 231.49 ps, ngspice 207.82 ps
sginv2  slow   sta_path_error_pct             factorial1 in to sink1/A, rise input: OpenSTA 301.77 ps, ngspice 303.33 ps
sginv2  slow   sta_path_error_arnoldi_pct     factorial1 in to sink2/A, rise input: OpenSTA 320.49 ps, ngspice 301.75 ps
sginv2  slow   kit_sta_path_error_pct         factorial7 in to sink2/A, rise input: OpenSTA 321.93 ps, ngspice 300.40 ps
sginv2  slow   kit_sta_path_error_arnoldi_pct factorial1 in to sink2/A, rise input: OpenSTA 341.34 ps, ngspice 301.75 ps
sginv2  slow   kit_cell_error_pct             131.564 fF, rise input: table 334.77 ps, ngspice 310.10 ps
sginv2  fast   sta_path_error_pct             factorial1 in to sink1/A, rise input: OpenSTA 158.02 ps, ngspice 160.64 ps
sginv2  fast   sta_path_error_arnoldi_pct     factorial1 in to sink0/A, rise input: OpenSTA 162.85 ps, ngspice 160.48 ps
sginv2  fast   kit_sta_path_error_pct         factorial8 in to sink2/A, rise input: OpenSTA 181.59 ps, ngspice 162.65 ps
sginv2  fast   kit_sta_path_error_arnoldi_pct factorial1 in to sink2/A, rise input: OpenSTA 193.50 ps, ngspice 159.00 ps
sginv2  fast   kit_cell_error_pct             132.757 fF, rise input: table 174.10 ps, ngspice 154.69 ps
sginv8  typ    sta_path_error_pct             factorial6 in to sink0/A, rise input: OpenSTA 402.55 ps, ngspice 266.58 ps
sginv8  typ    sta_path_error_arnoldi_pct     factorial6 in to sink0/A, rise input: OpenSTA 340.30 ps, ngspice 266.58 ps
sginv8  typ    kit_sta_path_error_pct         random4 in to sink0/A, rise input: OpenSTA 244.36 ps, ngspice 225.22 ps
sginv8  typ    kit_sta_path_error_arnoldi_pct factorial6 in to sink0/A, rise input: OpenSTA 361.39 ps, ngspice 266.58 ps
sginv8  typ    kit_cell_error_pct             478.556 fF, rise input: table 218.44 ps, ngspice 193.50 ps
sginv8  slow   sta_path_error_pct             factorial6 in to sink14/A, fall input: OpenSTA 368.52 ps, ngspice 392.87 ps
sginv8  slow   sta_path_error_arnoldi_pct     factorial1 in to sink0/A, rise input: OpenSTA 432.68 ps, ngspice 337.92 ps
sginv8  slow   kit_sta_path_error_pct         factorial7 in to sink0/A, rise input: OpenSTA 321.66 ps, ngspice 305.76 ps
sginv8  slow   kit_sta_path_error_arnoldi_pct factorial1 in to sink0/A, rise input: OpenSTA 453.43 ps, ngspice 337.92 ps
sginv8  slow   kit_cell_error_pct             476.254 fF, rise input: table 313.02 ps, ngspice 286.15 ps
sginv8  fast   sta_path_error_pct             factorial5 in to sink0/A, rise input: OpenSTA 287.11 ps, ngspice 197.46 ps
sginv8  fast   sta_path_error_arnoldi_pct     random6 in to sink0/A, rise input: OpenSTA 234.79 ps, ngspice 213.53 ps
sginv8  fast   kit_sta_path_error_pct         factorial16 in to sink0/A, rise input: OpenSTA 198.44 ps, ngspice 183.33 ps
sginv8  fast   kit_sta_path_error_arnoldi_pct factorial5 in to sink0/A, rise input: OpenSTA 263.78 ps, ngspice 197.46 ps
sginv8  fast   kit_cell_error_pct             481.026 fF, rise input: table 165.12 ps, ngspice 145.16 ps
======= ====== ============================== ============================================================================

After the run, ``python -m adpole.kitsta build/signoff/sg13g2_stages/report.json signoff/pending --kit ihp-sg13g2`` checks the kit:sta rows of the sg13g2 stages and leaves those of the sky130 stages to the sky130 report.

Calculators
-----------

Every stage is timed on the project's Liberty with dmp_ceff_elmore, arnoldi and ccs_ceff. The table gives each calculator's worst path error in percent over the samples, sinks and edges, as the stage benches printed it in ``signoff run signoff/stages.toml`` and ``signoff run signoff/sg13g2_stages.toml``, both of which ended with SIGNOFF PASS, and for sginv8 in ``adpole bench sginv8 --corner C`` at typ, slow and fast. The Liberty is the one written by ``python -m adpole.characterise`` with ``--no-cache`` at the three CI corners of each kit, with its output current vectors. ccs_ceff timed both arcs of every driver with the vectors at every sample, so ccs_fallback_arcs is 0 throughout.

======= ====== ================ ======= ======== ==================
stage   corner dmp_ceff_elmore  arnoldi ccs_ceff ccs_fallback_arcs
======= ====== ================ ======= ======== ==================
buf1    tt     0.02             0.27    0.10     0
buf1    ss     0.37             0.42    0.32     0
buf1    ff     0.02             0.33    0.10     0
buf4    tt     0.16             2.05    0.24     0
buf4    ss     0.16             1.34    0.07     0
buf4    ff     0.25             2.49    0.37     0
buf16   tt     2.00             10.62   1.69     0
buf16   ss     1.26             7.19    0.76     0
buf16   ff     2.95             12.80   2.25     0
inv2    tt     0.17             1.70    0.11     0
inv2    ss     0.25             1.07    0.05     0
inv2    ff     0.14             2.32    0.16     0
inv8    tt     2.34             11.74   0.44     0
inv8    ss     0.85             7.40    0.24     0
inv8    ff     3.47             15.62   1.95     0
sgbuf1  typ    0.39             0.79    0.56     0
sgbuf1  slow   0.18             0.53    0.26     0
sgbuf1  fast   0.48             0.88    0.82     0
sgbuf4  typ    2.76             0.94    1.97     0
sgbuf4  slow   1.54             0.91    0.91     0
sgbuf4  fast   4.09             1.96    3.81     0
sgbuf16 typ    4.95             8.28    9.59     0
sgbuf16 slow   4.81             9.64    7.63     0
sgbuf16 fast   3.36             6.42    10.47    0
sginv2  typ    1.40             8.89    0.76     0
sginv2  slow   0.51             6.21    0.23     0
sginv2  fast   1.63             1.48    1.54     0
sginv8  typ    not printed      27.65   7.88     0
sginv8  slow   6.20             28.06   4.87     0
sginv8  fast   not printed      9.96    10.65    0
======= ====== ================ ======= ======== ==================

The gated row STAGE_sta stays on dmp_ceff_elmore for every stage of both kits. ccs_ceff would take the gate only where its worst path was no larger than dmp_ceff_elmore's at every stage and corner, and it is larger at 11 of the 28 stages and corners where both were printed, among them every corner of sgbuf1 and sgbuf16. Its worst is 10.47% on sgbuf16 at fast, past the 10% bound, against 4.09% for dmp_ceff_elmore over the signed-off stages (sgbuf4 at fast). ccs_ceff reads low at the far sinks of the all-minus sample factorial1, whose wires are the narrowest and thinnest (sgbuf16 at fast: 255.98 ps against 285.92 ps in ngspice at sink22), because it carries the driver's waveform to each sink through a one-pole model of the wire. On the sky130 stages its worst path is 2.25% (buf16 at ff), against 3.47% for dmp_ceff_elmore (inv8 at ff). arnoldi reaches 15.62% (inv8 at ff) and is printed only.

On sginv8 the project's vectors give ccs_ceff with no fallback at 7.88% (typ), 4.87% (slow) and 10.65% (fast, factorial1, sink8), and arnoldi at 27.65%, 28.06% and 9.96%. dmp_ceff_elmore fails its driver solve at typ and fast and prints no figure there, and reads 6.20% at slow. Neither calculator times sginv8 within 10% at all three corners, so the stage stays out of sign-off.

prima is not a figure of the project. On the RC net of tests/test_ccs_timing.py it reads +2.36% (lpflow_clkbufkapwr_4 rise at tt) and −5.42% (sg13g2_inv_2 fall at typ) off ngspice, where ccs_ceff reads −0.38% to −1.70%. The test keeps prima to 2% of ngspice and both edges apart as an expected failure (miss:sta:prima), so that an OpenSTA that mends it shows there. The one arrival for both edges that prima gave at review, with vectors of sg13g2_inv_8 written outside the project, did not recur with the project's vectors.

Fault
-----

tests/faults/spef_met3_units.patch writes the capacitance of every met3 segment in fF under ``*C_UNIT 1 PF``. OpenSTA prints no warning on such a file. On buf1 at tt the faulty SPEF gives 90.8 ns at the sinks against 0.43 ns in ngspice, and sta_path_error_pct of 20919%, which fails the row buf1_sta. The readback figure rises to 3.1e4% at the same time.

Mapping with Yosys
------------------

tests/cases/clock_tree.v is a clock tree of three inverter levels into eight sinks. ``python -m adpole.synth`` maps it with the written Liberty of every corner. The inverters go through techmap onto sky130_fd_sc_hd__lpflow_clkinvkapwr_2 and clkbufmap buffers every net that reaches a sink or an inverter input with sky130_fd_sc_hd__lpflow_clkbufkapwr_4, because ABC refuses a library of fewer than three cell classes. A Yosys line with a warning, an error or an unknown area fails the run, and ``stat -liberty`` must give each cell the area of the Liberty file. At every corner the design maps to 8 lpflow_clkbufkapwr_4, 7 lpflow_clkinvkapwr_2 and the 8 sinks, 125.12 µm² in all.
