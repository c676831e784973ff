.. written by python -m adpole.report from build/results; do not edit by hand

Stage figures
=============

The tables hold the figures of every stage and corner as the stage benches printed them in the runs named below, on this machine (ngspice-45, one thread a run). Each error ratio is the worst over the 26 unseen samples of the six parameters (the sixteen factorial points, t_rcmin, t_rcmax and eight random points), every sink and both edges, as a share of max(5%, 2 ps), so a ratio of 1 is the bound. The gated figures (delay, net delay, slew) are those of each stage's shipped model in baselines/shipped.csv. A figure that a bench did not print is shown as not printed.

Runs:

- ``adpole run --stages buf1 buf4 buf16 inv2 inv8 --corners tt ss ff --speed``

Error ratios of the reduced models
----------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - document delay
     - document net delay
     - document slew
     - moment delay
     - moment net delay
     - moment slew
   * - buf1
     - tt
     - 0.0252
     - 0.0732
     - 0.0292
     - 0.0254
     - 0.00116
     - 0.0297
   * - buf1
     - ss
     - 0.025
     - 0.0729
     - 0.0293
     - 0.0253
     - 0.00115
     - 0.0299
   * - buf1
     - ff
     - 0.026
     - 0.0738
     - 0.0291
     - 0.0262
     - 0.00116
     - 0.0296
   * - buf4
     - tt
     - 0.0263
     - 0.234
     - 0.0323
     - 0.0239
     - 0.0129
     - 0.0331
   * - buf4
     - ss
     - 0.0254
     - 0.232
     - 0.0323
     - 0.0235
     - 0.0129
     - 0.033
   * - buf4
     - ff
     - 0.0278
     - 0.235
     - 0.0324
     - 0.0253
     - 0.0129
     - 0.0332
   * - buf16
     - tt
     - 0.0248
     - 0.473
     - 0.0556
     - 0.0229
     - 0.0335
     - 0.0326
   * - buf16
     - ss
     - 0.0222
     - 0.467
     - 0.0312
     - 0.0222
     - 0.0332
     - 0.0325
   * - buf16
     - ff
     - 0.0283
     - 0.474
     - 0.104
     - 0.0244
     - 0.0347
     - 0.0326
   * - inv2
     - tt
     - 0.0318
     - 0.309
     - 0.0337
     - 0.0295
     - 0.0116
     - 0.0345
   * - inv2
     - ss
     - 0.0319
     - 0.307
     - 0.0339
     - 0.0307
     - 0.0115
     - 0.0346
   * - inv2
     - ff
     - 0.032
     - 0.31
     - 0.0337
     - 0.0287
     - 0.0115
     - 0.0346
   * - inv8
     - tt
     - 0.0529
     - 0.433
     - 0.0331
     - 0.0291
     - 0.0345
     - 0.0344
   * - inv8
     - ss
     - 0.0449
     - 0.43
     - 0.0334
     - 0.0302
     - 0.0345
     - 0.0344
   * - inv8
     - ff
     - 0.0593
     - 0.434
     - 0.0333
     - 0.0285
     - 0.0344
     - 0.0344

First-order copy of the document model (played at tt only)
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - first-order delay
     - first-order net delay
     - first-order slew
     - second-order net delay
   * - buf1
     - tt
     - 0.139
     - 0.0354
     - 0.162
     - 0.0732
   * - buf1
     - ss
     - not printed
     - not printed
     - not printed
     - 0.0729
   * - buf1
     - ff
     - not printed
     - not printed
     - not printed
     - 0.0738
   * - buf4
     - tt
     - 0.177
     - 1.41
     - 0.25
     - 0.234
   * - buf4
     - ss
     - not printed
     - not printed
     - not printed
     - 0.232
   * - buf4
     - ff
     - not printed
     - not printed
     - not printed
     - 0.235
   * - buf16
     - tt
     - 0.333
     - 3.73
     - 0.859
     - 0.473
   * - buf16
     - ss
     - not printed
     - not printed
     - not printed
     - 0.467
   * - buf16
     - ff
     - not printed
     - not printed
     - not printed
     - 0.474
   * - inv2
     - tt
     - 0.201
     - 1.02
     - 0.229
     - 0.309
   * - inv2
     - ss
     - not printed
     - not printed
     - not printed
     - 0.307
   * - inv2
     - ff
     - not printed
     - not printed
     - not printed
     - 0.31
   * - inv8
     - tt
     - 0.459
     - 4.21
     - 0.707
     - 0.433
   * - inv8
     - ss
     - not printed
     - not printed
     - not printed
     - 0.43
   * - inv8
     - ff
     - not printed
     - not printed
     - not printed
     - 0.434

Where the worst errors occurred (sample, sink node and edge)
------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - document net delay at
     - moment net delay at
     - first-order net delay at
     - document delay at
     - document slew at
   * - buf1
     - tt
     - factorial1 n25/fall
     - factorial1 n21/rise
     - factorial2 n21/fall
     - factorial7 n15/rise
     - factorial7 n21/rise
   * - buf1
     - ss
     - factorial1 n25/fall
     - factorial1 n21/rise
     - not printed
     - factorial7 n15/rise
     - factorial7 n21/rise
   * - buf1
     - ff
     - factorial1 n25/fall
     - factorial1 n21/rise
     - not printed
     - factorial7 n15/rise
     - factorial7 n21/rise
   * - buf4
     - tt
     - factorial1 n12/rise
     - factorial1 n38/fall
     - factorial1 n15/rise
     - factorial1 n15/rise
     - factorial7 n12/rise
   * - buf4
     - ss
     - factorial1 n12/rise
     - factorial1 n38/rise
     - not printed
     - factorial1 n15/rise
     - factorial7 n12/rise
   * - buf4
     - ff
     - factorial1 n12/rise
     - factorial1 n38/rise
     - not printed
     - factorial1 n15/rise
     - factorial7 n12/rise
   * - buf16
     - tt
     - factorial1 n80/rise
     - factorial1 n45/fall
     - factorial1 n24/rise
     - factorial16 n72/rise
     - factorial1 n27/fall
   * - buf16
     - ss
     - factorial1 n80/rise
     - factorial1 n120/fall
     - not printed
     - factorial7 n97/rise
     - factorial7 n102/rise
   * - buf16
     - ff
     - factorial1 n80/rise
     - factorial1 n123/fall
     - not printed
     - factorial16 n72/rise
     - factorial1 n27/fall
   * - inv2
     - tt
     - factorial1 n21/fall
     - factorial1 n11/fall
     - factorial1 n15/fall
     - factorial7 n15/rise
     - factorial7 n21/rise
   * - inv2
     - ss
     - factorial1 n21/fall
     - factorial1 n11/fall
     - not printed
     - factorial7 n15/rise
     - factorial7 n11/rise
   * - inv2
     - ff
     - factorial1 n21/fall
     - factorial1 n11/fall
     - not printed
     - factorial7 n15/rise
     - factorial7 n15/rise
   * - inv8
     - tt
     - factorial1 n93/fall
     - factorial1 n41/fall
     - factorial1 n29/fall
     - factorial1 n29/rise
     - factorial7 n75/rise
   * - inv8
     - ss
     - factorial1 n93/fall
     - factorial1 n41/rise
     - not printed
     - factorial1 n29/rise
     - factorial7 n29/rise
   * - inv8
     - ff
     - factorial1 n93/fall
     - factorial1 n75/fall
     - not printed
     - factorial1 n29/rise
     - factorial16 n25/rise

Baselines
---------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - PRIMA delay
     - PRIMA net delay
     - PRIMA slew
     - Elmore net delay
   * - buf1
     - tt
     - 0.0258
     - 0.0752
     - 0.0292
     - 0.000495
   * - buf1
     - ss
     - 0.0256
     - 0.0742
     - 0.0293
     - 0.000362
   * - buf1
     - ff
     - 0.0266
     - 0.0761
     - 0.0291
     - 0.000733
   * - buf4
     - tt
     - 0.0233
     - 0.404
     - 0.0322
     - 0.0523
   * - buf4
     - ss
     - 0.0229
     - 0.401
     - 0.0322
     - 0.034
   * - buf4
     - ff
     - 0.0279
     - 0.407
     - 0.0323
     - 0.0591
   * - buf16
     - tt
     - 0.0666
     - 1.24
     - 0.138
     - 0.837
   * - buf16
     - ss
     - 0.0457
     - 1.23
     - 0.0773
     - 0.546
   * - buf16
     - ff
     - 0.0844
     - 1.24
     - 0.214
     - 0.921
   * - inv2
     - tt
     - 0.0278
     - 0.29
     - 0.0336
     - 0.0338
   * - inv2
     - ss
     - 0.0295
     - 0.289
     - 0.0338
     - 0.0221
   * - inv2
     - ff
     - 0.0267
     - 0.291
     - 0.0336
     - 0.0382
   * - inv8
     - tt
     - 0.0901
     - 1.18
     - 0.0891
     - 0.826
   * - inv8
     - ss
     - 0.0636
     - 1.17
     - 0.0621
     - 0.545
   * - inv8
     - ff
     - 0.106
     - 1.17
     - 0.116
     - 0.903

Dominant-pole errors of the shipped model
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - pole tail %
     - pole vertex %
   * - buf1
     - tt
     - 8.08
     - 11.6
   * - buf1
     - ss
     - 8.09
     - 11.6
   * - buf1
     - ff
     - 8.08
     - 11.6
   * - buf4
     - tt
     - 1.64
     - 2.59
   * - buf4
     - ss
     - 1.64
     - 2.58
   * - buf4
     - ff
     - 1.64
     - 2.59
   * - buf16
     - tt
     - 0.126
     - 0.164
   * - buf16
     - ss
     - 0.126
     - 0.164
   * - buf16
     - ff
     - 0.125
     - 0.163
   * - inv2
     - tt
     - 4.5
     - 7.53
   * - inv2
     - ss
     - 4.49
     - 7.53
   * - inv2
     - ff
     - 4.5
     - 7.53
   * - inv8
     - tt
     - 1.18
     - 1.72
   * - inv8
     - ss
     - 1.18
     - 1.72
   * - inv8
     - ff
     - 1.18
     - 1.72

SPEF and OpenSTA
----------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - STA path % (project)
     - STA path % arnoldi
     - STA path % (kit)
     - kit cell %
     - SPEF readback %
   * - buf1
     - tt
     - 0.022
     - 0.267
     - 9.36
     - 7.95
     - 1.68e-10
   * - buf1
     - ss
     - 0.37
     - 0.416
     - 31
     - 27.2
     - 1.68e-10
   * - buf1
     - ff
     - 0.0209
     - 0.33
     - 16.2
     - 19.8
     - 1.68e-10
   * - buf4
     - tt
     - 0.156
     - 2.05
     - 15.1
     - 12.6
     - 3.22e-10
   * - buf4
     - ss
     - 0.162
     - 1.34
     - 31.9
     - 29.1
     - 3.22e-10
   * - buf4
     - ff
     - 0.249
     - 2.49
     - 4.64
     - 3.45
     - 3.22e-10
   * - buf16
     - tt
     - 2
     - 10.6
     - 30.2
     - 27.8
     - 1.68e-10
   * - buf16
     - ss
     - 1.26
     - 7.19
     - 46
     - 43.4
     - 1.68e-10
   * - buf16
     - ff
     - 2.95
     - 12.8
     - 22.8
     - 20.6
     - 1.68e-10
   * - inv2
     - tt
     - 0.173
     - 1.7
     - 9.09
     - 7.71
     - 3.77e-10
   * - inv2
     - ss
     - 0.245
     - 1.07
     - 19.8
     - 18.3
     - 3.77e-10
   * - inv2
     - ff
     - 0.135
     - 2.32
     - 14.6
     - 15.6
     - 3.77e-10
   * - inv8
     - tt
     - 2.34
     - 11.7
     - 16.3
     - 14.7
     - 2.13e-10
   * - inv8
     - ss
     - 0.848
     - 7.4
     - 27
     - 25.1
     - 2.13e-10
   * - inv8
     - ff
     - 3.47
     - 15.6
     - 18
     - 16.6
     - 2.13e-10

Sink load and self-checks
-------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - sink fF
     - kit's sink fF
     - rails mV
     - KAPWR share
     - SVD identity
     - span
     - sensitivity
     - second order
     - non-passive vertices
     - first-order copy, non-passive vertices
   * - buf1
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 5.53e-15
     - 5e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf1
     - ss
     - 1.59
     - 2.05
     - 0
     - 1
     - 5.53e-15
     - 3.75e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf1
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 5.53e-15
     - 4.71e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf4
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 7.18e-15
     - 1.09e-15
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf4
     - ss
     - 1.59
     - 2.05
     - 0
     - 1
     - 7.18e-15
     - 9.62e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf4
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 7.18e-15
     - 9.59e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf16
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 2.01e-14
     - 7.75e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
   * - buf16
     - ss
     - 1.59
     - 2.05
     - 0
     - 1
     - 2.01e-14
     - 7.85e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
   * - buf16
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 2.01e-14
     - 7.62e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
   * - inv2
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 2.55e-15
     - 4.94e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - inv2
     - ss
     - 1.59
     - 2.05
     - 0
     - 1
     - 2.55e-15
     - 5.06e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - inv2
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 2.55e-15
     - 5.32e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - inv8
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 1.43e-14
     - 8.41e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
   * - inv8
     - ss
     - 1.59
     - 2.05
     - 0
     - 1
     - 1.43e-14
     - 8.42e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
   * - inv8
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 1.43e-14
     - 9.35e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0

Worst sink delays at the thickness samples and at every figure of the RC-corner LEFs
------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - t_rcmin net ps
     - min LEF net ps
     - t_rcmax net ps
     - max LEF net ps
     - t_rcmin stage ps
     - min LEF stage ps
     - t_rcmax stage ps
     - max LEF stage ps
   * - buf1
     - tt
     - 0.946
     - 0.538
     - 1.1
     - 1.73
     - 429
     - 416
     - 406
     - 416
   * - buf1
     - ss
     - 0.94
     - 0.534
     - 1.1
     - 1.72
     - 606
     - 587
     - 573
     - 588
   * - buf1
     - ff
     - 0.951
     - 0.541
     - 1.11
     - 1.74
     - 346
     - 336
     - 327
     - 336
   * - buf4
     - tt
     - 8.16
     - 6.15
     - 10.3
     - 13.3
     - 439
     - 426
     - 417
     - 428
   * - buf4
     - ss
     - 8.13
     - 6.13
     - 10.2
     - 13.2
     - 616
     - 598
     - 586
     - 600
   * - buf4
     - ff
     - 8.18
     - 6.17
     - 10.3
     - 13.3
     - 375
     - 363
     - 355
     - 365
   * - buf16
     - tt
     - 37.7
     - 29.9
     - 48.6
     - 60.6
     - 398
     - 386
     - 382
     - 394
   * - buf16
     - ss
     - 37.4
     - 29.6
     - 48.1
     - 59.7
     - 557
     - 540
     - 533
     - 547
   * - buf16
     - ff
     - 37.9
     - 30
     - 48.9
     - 60.9
     - 339
     - 328
     - 325
     - 336
   * - inv2
     - tt
     - 6.94
     - 5.42
     - 8.81
     - 11.1
     - 401
     - 387
     - 377
     - 389
   * - inv2
     - ss
     - 6.92
     - 5.4
     - 8.78
     - 11
     - 642
     - 619
     - 601
     - 620
   * - inv2
     - ff
     - 6.95
     - 5.43
     - 8.82
     - 11.1
     - 354
     - 342
     - 333
     - 343
   * - inv8
     - tt
     - 40.2
     - 33.5
     - 52.7
     - 62.6
     - 374
     - 360
     - 354
     - 367
   * - inv8
     - ss
     - 39.9
     - 33.3
     - 52.1
     - 61.9
     - 593
     - 571
     - 558
     - 577
   * - inv8
     - ff
     - 40.3
     - 33.6
     - 52.9
     - 62.9
     - 335
     - 322
     - 319
     - 331

Capacitance change of the thickness model against the OpenRCX rules
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - met2 t_rcmin %
     - met2 min rules %
     - met2 t_rcmax %
     - met2 max rules %
     - met3 t_rcmin %
     - met3 min rules %
     - met3 t_rcmax %
     - met3 max rules %
     - met4 t_rcmin %
     - met4 min rules %
     - met4 t_rcmax %
     - met4 max rules %
   * - buf1
     - tt
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf1
     - ss
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf1
     - ff
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf4
     - tt
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf4
     - ss
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf4
     - ff
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf16
     - tt
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf16
     - ss
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - buf16
     - ff
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv2
     - tt
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv2
     - ss
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv2
     - ff
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv8
     - tt
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv8
     - ss
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13
   * - inv8
     - ff
     - 3.83
     - -5.44
     - -3.14
     - 3.85
     - 4.62
     - -5.54
     - -3.65
     - 4.25
     - 4.67
     - -3.7
     - -3.69
     - 6.13

Thickness points of the RC-corner tech LEFs
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - t_rcmin met2
     - t_rcmin met3
     - t_rcmin met4
     - t_rcmax met2
     - t_rcmax met3
     - t_rcmax met4
   * - buf1
     - tt
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf1
     - ss
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf1
     - ff
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf4
     - tt
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf4
     - ss
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf4
     - ff
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf16
     - tt
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf16
     - ss
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - buf16
     - ff
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv2
     - tt
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv2
     - ss
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv2
     - ff
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv8
     - tt
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv8
     - ss
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161
   * - inv8
     - ff
     - 0.19
     - 0.237
     - 0.237
     - -0.138
     - -0.161
     - -0.161

Orders and time
---------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - full nodes
     - document order
     - moment order
     - PRIMA order
     - full s
     - document s
     - moment s
   * - buf1
     - tt
     - 60
     - 9
     - 29
     - 9
     - 0.243
     - 0.271
     - 0.986
   * - buf1
     - ss
     - 60
     - 9
     - 29
     - 9
     - 0.276
     - 0.251
     - 0.994
   * - buf1
     - ff
     - 60
     - 9
     - 29
     - 9
     - 0.205
     - 0.269
     - 0.647
   * - buf4
     - tt
     - 219
     - 17
     - 29
     - 17
     - 0.785
     - 0.66
     - 1.11
   * - buf4
     - ss
     - 219
     - 17
     - 29
     - 17
     - 1.18
     - 0.545
     - 1.12
   * - buf4
     - ff
     - 219
     - 17
     - 29
     - 17
     - 0.635
     - 0.432
     - 0.97
   * - buf16
     - tt
     - 741
     - 31
     - 29
     - 31
     - 3.73
     - 3.73
     - 2.91
   * - buf16
     - ss
     - 741
     - 31
     - 29
     - 31
     - 2.77
     - 4.45
     - 3.44
   * - buf16
     - ff
     - 741
     - 31
     - 29
     - 31
     - 2.47
     - 2.58
     - 2.7
   * - inv2
     - tt
     - 173
     - 14
     - 29
     - 14
     - 0.609
     - 0.341
     - 0.803
   * - inv2
     - ss
     - 173
     - 14
     - 29
     - 14
     - 0.371
     - 0.238
     - 0.672
   * - inv2
     - ff
     - 173
     - 14
     - 29
     - 14
     - 0.401
     - 0.224
     - 0.711
   * - inv8
     - tt
     - 620
     - 31
     - 29
     - 31
     - 1.86
     - 1.63
     - 1.38
   * - inv8
     - ss
     - 620
     - 31
     - 29
     - 31
     - 2.07
     - 1.3
     - 1.25
   * - inv8
     - ff
     - 620
     - 31
     - 29
     - 31
     - 1.52
     - 1.92
     - 1.19

Taylor table
------------

Errors of the first-order and second-order Taylor models against the exact elements of one segment of each layer of tests/cases/ct_buf16.net, in percent of the exact value, at w and t of ±0.3 and at the corners of each layer's (w, t) square. Resistance is written as R0 (1 − p) and R0 (1 − p + p²) along an axis and as its own first- and second-order Taylor forms at a corner. The table reads /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef (sha256 5de46c6f7c2c…).

.. list-table::
   :header-rows: 1

   * - layer
     - w
     - t
     - conductance first
     - conductance second
     - capacitance first
     - capacitance second
     - edge term first
     - edge term second
     - resistance first
     - resistance second
   * - met2
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - met2
     - -0.3
     - +0.0
     - -0.000
     - -0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - met2
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.607
     - -0.105
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - met2
     - +0.0
     - -0.3
     - -0.000
     - -0.000
     - +0.997
     - +0.184
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - met2
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.602
     - -0.104
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - met2
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +0.988
     - +0.182
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - met2
     - -0.3
     - +0.3
     - +9.890
     - +0.000
     - +0.612
     - -0.106
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - met2
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +1.007
     - +0.186
     - +1.031
     - +0.190
     - -21.600
     - -8.370
   * - met3
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - met3
     - -0.3
     - +0.0
     - -0.000
     - -0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - met3
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.599
     - -0.104
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - met3
     - +0.0
     - -0.3
     - -0.000
     - -0.000
     - +0.983
     - +0.181
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - met3
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.592
     - -0.102
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - met3
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +0.970
     - +0.179
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - met3
     - -0.3
     - +0.3
     - +9.890
     - -0.000
     - +0.607
     - -0.105
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - met3
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +0.997
     - +0.184
     - +1.031
     - +0.190
     - -21.600
     - -8.370
   * - met4
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - met4
     - -0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - met4
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.605
     - -0.105
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - met4
     - +0.0
     - -0.3
     - +0.000
     - +0.000
     - +0.994
     - +0.183
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - met4
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.600
     - -0.104
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - met4
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +0.984
     - +0.181
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - met4
     - -0.3
     - +0.3
     - +9.890
     - +0.000
     - +0.611
     - -0.106
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - met4
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +1.005
     - +0.185
     - +1.031
     - +0.190
     - -21.600
     - -8.370


Stage figures of the sg13g2 kit
===============================

The tables hold the figures of the sg13g2 stages, with the drivers and sinks of the IHP SG13G2 kit (sg13g2_buf_1 sinks, PSP models through OSDI), in the runs named below. The kit has one tech LEF, so a stage plays back 25 samples and its error ratios are the worst over the 24 unseen ones (the sixteen factorial points and eight random points), every sink and both edges, as a share of max(5%, 2 ps). The deck feeds VDD from the rail of the corner's operating_conditions and ties VSS to 0 V, so no KAPWR share is printed. The last column of the self-checks is the half period over the all-minus Elmore delay of the slowest sink, which must be at least 7.

Runs:

- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf1/fast``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf1/slow``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf1/typ``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf16/fast``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf16/slow``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf16/typ``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf4/fast``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf4/slow``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sgbuf4/typ``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sginv2/fast``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sginv2/slow``
- ``signoff run, bench folder /work/main/build/signoff/sg13g2_stages/spec/stage_sginv2/typ``

Error ratios of the reduced models
----------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - document delay
     - document net delay
     - document slew
     - moment delay
     - moment net delay
     - moment slew
   * - sgbuf1
     - typ
     - 0.0168
     - 0.211
     - 0.0246
     - 0.0151
     - 0.00372
     - 0.0255
   * - sgbuf1
     - slow
     - 0.0172
     - 0.205
     - 0.025
     - 0.0162
     - 0.00372
     - 0.0255
   * - sgbuf1
     - fast
     - 0.0202
     - 0.218
     - 0.0401
     - 0.0138
     - 0.00371
     - 0.0245
   * - sgbuf4
     - typ
     - 0.0544
     - 0.488
     - 0.0577
     - 0.0171
     - 0.0326
     - 0.0309
   * - sgbuf4
     - slow
     - 0.0367
     - 0.481
     - 0.0329
     - 0.018
     - 0.0319
     - 0.0306
   * - sgbuf4
     - fast
     - 0.0893
     - 0.473
     - 0.111
     - 0.0159
     - 0.0335
     - 0.0306
   * - sgbuf16
     - typ
     - 0.309
     - 0.478
     - 0.383
     - 0.0227
     - 0.0318
     - 0.0313
   * - sgbuf16
     - slow
     - 0.236
     - 0.551
     - 0.334
     - 0.0218
     - 0.0329
     - 0.0313
   * - sgbuf16
     - fast
     - 0.359
     - 0.5
     - 0.401
     - 0.0237
     - 0.0314
     - 0.0311
   * - sginv2
     - typ
     - 0.028
     - 0.313
     - 0.0318
     - 0.0253
     - 0.033
     - 0.0333
   * - sginv2
     - slow
     - 0.0291
     - 0.307
     - 0.0325
     - 0.0272
     - 0.0334
     - 0.0334
   * - sginv2
     - fast
     - 0.03
     - 0.322
     - 0.0383
     - 0.0233
     - 0.033
     - 0.0325

First-order copy of the document model (played at typ only)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - first-order delay
     - first-order net delay
     - first-order slew
     - second-order net delay
   * - sgbuf1
     - typ
     - 0.0839
     - 0.0836
     - 0.136
     - 0.211
   * - sgbuf1
     - slow
     - not printed
     - not printed
     - not printed
     - 0.205
   * - sgbuf1
     - fast
     - not printed
     - not printed
     - not printed
     - 0.218
   * - sgbuf4
     - typ
     - 0.428
     - 3.65
     - 0.923
     - 0.488
   * - sgbuf4
     - slow
     - not printed
     - not printed
     - not printed
     - 0.481
   * - sgbuf4
     - fast
     - not printed
     - not printed
     - not printed
     - 0.473
   * - sgbuf16
     - typ
     - 1.82
     - 2.81
     - 2.76
     - 0.478
   * - sgbuf16
     - slow
     - not printed
     - not printed
     - not printed
     - 0.551
   * - sgbuf16
     - fast
     - not printed
     - not printed
     - not printed
     - 0.5
   * - sginv2
     - typ
     - 0.331
     - 3.53
     - 0.559
     - 0.313
   * - sginv2
     - slow
     - not printed
     - not printed
     - not printed
     - 0.307
   * - sginv2
     - fast
     - not printed
     - not printed
     - not printed
     - 0.322

Where the worst errors occurred (sample, sink node and edge)
------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - document net delay at
     - moment net delay at
     - first-order net delay at
     - document delay at
     - document slew at
   * - sgbuf1
     - typ
     - factorial1 n15/rise
     - factorial1 n15/rise
     - factorial5 n11/fall
     - factorial7 n21/rise
     - factorial16 n15/rise
   * - sgbuf1
     - slow
     - factorial1 n15/rise
     - factorial1 n15/rise
     - not printed
     - factorial7 n21/rise
     - factorial7 n21/rise
   * - sgbuf1
     - fast
     - factorial1 n15/rise
     - factorial1 n15/rise
     - not printed
     - factorial6 n15/rise
     - factorial6 n21/rise
   * - sgbuf4
     - typ
     - factorial1 n20/rise
     - factorial1 n30/fall
     - factorial1 n23/rise
     - factorial1 n20/fall
     - factorial1 n23/fall
   * - sgbuf4
     - slow
     - factorial1 n20/rise
     - factorial1 n12/rise
     - not printed
     - factorial1 n23/fall
     - factorial16 n20/rise
   * - sgbuf4
     - fast
     - factorial1 n20/rise
     - factorial1 n30/fall
     - not printed
     - factorial1 n20/fall
     - factorial1 n23/fall
   * - sgbuf16
     - typ
     - factorial1 n45/fall
     - factorial7 n34/rise
     - factorial1 n153/fall
     - factorial1 n45/fall
     - factorial1 n19/fall
   * - sgbuf16
     - slow
     - factorial16 n37/rise
     - factorial7 n34/rise
     - not printed
     - factorial1 n45/fall
     - factorial1 n34/fall
   * - sgbuf16
     - fast
     - factorial1 n45/fall
     - factorial1 n143/fall
     - not printed
     - factorial1 n45/fall
     - factorial1 n19/fall
   * - sginv2
     - typ
     - factorial1 n11/fall
     - factorial1 n11/fall
     - factorial1 n25/fall
     - factorial7 n25/fall
     - factorial7 n21/fall
   * - sginv2
     - slow
     - factorial1 n11/fall
     - factorial1 n11/rise
     - not printed
     - factorial7 n25/fall
     - factorial7 n21/rise
   * - sginv2
     - fast
     - factorial1 n11/fall
     - factorial1 n11/rise
     - not printed
     - factorial16 n11/fall
     - factorial16 n11/rise

Baselines
---------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - PRIMA delay
     - PRIMA net delay
     - PRIMA slew
     - Elmore net delay
   * - sgbuf1
     - typ
     - 0.0266
     - 0.26
     - 0.0242
     - 0.0207
   * - sgbuf1
     - slow
     - 0.018
     - 0.243
     - 0.0249
     - 0.012
   * - sgbuf1
     - fast
     - 0.042
     - 0.279
     - 0.0263
     - 0.0355
   * - sgbuf4
     - typ
     - 0.0671
     - 0.642
     - 0.102
     - 1.33
   * - sgbuf4
     - slow
     - 0.0447
     - 0.629
     - 0.0547
     - 0.786
   * - sgbuf4
     - fast
     - 0.102
     - 0.648
     - 0.169
     - 1.86
   * - sgbuf16
     - typ
     - 0.464
     - 0.741
     - 0.678
     - 5.04
   * - sgbuf16
     - slow
     - 0.333
     - 0.804
     - 0.574
     - 2.87
   * - sgbuf16
     - fast
     - 0.549
     - 0.784
     - 0.715
     - 5.92
   * - sginv2
     - typ
     - 0.0336
     - 0.51
     - 0.0322
     - 0.702
   * - sginv2
     - slow
     - 0.0267
     - 0.502
     - 0.0321
     - 0.413
   * - sginv2
     - fast
     - 0.045
     - 0.522
     - 0.0573
     - 1.17

Dominant-pole errors of the shipped model
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - pole tail %
     - pole vertex %
   * - sgbuf1
     - typ
     - 5.62
     - 7.56
   * - sgbuf1
     - slow
     - 5.63
     - 7.56
   * - sgbuf1
     - fast
     - 5.61
     - 7.56
   * - sgbuf4
     - typ
     - 1.25
     - 1.7
   * - sgbuf4
     - slow
     - 1.24
     - 1.69
   * - sgbuf4
     - fast
     - 1.25
     - 1.71
   * - sgbuf16
     - typ
     - 1.66
     - 2.32
   * - sgbuf16
     - slow
     - 1.66
     - 2.32
   * - sgbuf16
     - fast
     - 1.66
     - 2.33
   * - sginv2
     - typ
     - 1.02
     - 1.41
   * - sginv2
     - slow
     - 1.02
     - 1.4
   * - sginv2
     - fast
     - 1.02
     - 1.41

SPEF and OpenSTA
----------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - STA path % (project)
     - STA path % arnoldi
     - STA path % (kit)
     - kit cell %
     - SPEF readback %
   * - sgbuf1
     - typ
     - 0.392
     - 0.794
     - 1.32
     - 3.08
     - 1.69e-10
   * - sgbuf1
     - slow
     - 0.183
     - 0.529
     - 2.1
     - 4.11
     - 1.69e-10
   * - sgbuf1
     - fast
     - 0.476
     - 0.876
     - 1.12
     - 2.42
     - 1.69e-10
   * - sgbuf4
     - typ
     - 2.76
     - 0.935
     - 8.66
     - 9.98
     - 3.54e-10
   * - sgbuf4
     - slow
     - 1.54
     - 0.908
     - 9.93
     - 10.8
     - 3.54e-10
   * - sgbuf4
     - fast
     - 4.09
     - 1.96
     - 7.06
     - 8.92
     - 3.54e-10
   * - sgbuf16
     - typ
     - 4.95
     - 8.28
     - 6.57
     - 12.5
     - 2.2e-10
   * - sgbuf16
     - slow
     - 4.81
     - 9.64
     - 7.55
     - 12.7
     - 2.2e-10
   * - sgbuf16
     - fast
     - 3.36
     - 6.42
     - 4.69
     - 11.8
     - 2.2e-10
   * - sginv2
     - typ
     - 1.4
     - 8.89
     - 10.5
     - 11.4
     - 3.97e-10
   * - sginv2
     - slow
     - 0.512
     - 6.21
     - 7.17
     - 7.96
     - 3.97e-10
   * - sginv2
     - fast
     - 1.63
     - 1.48
     - 11.6
     - 12.5
     - 3.97e-10

Sink load and self-checks
-------------------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - sink fF
     - kit's sink fF
     - rails mV
     - SVD identity
     - span
     - sensitivity
     - second order
     - non-passive vertices
     - first-order copy, non-passive vertices
     - half period / Elmore
   * - sgbuf1
     - typ
     - 2.8
     - 2.26
     - 2.22e-13
     - 1.09e-14
     - 2.9e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 519
   * - sgbuf1
     - slow
     - 2.65
     - 2.12
     - 0
     - 1.09e-14
     - 3.5e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 528
   * - sgbuf1
     - fast
     - 2.95
     - 2.45
     - 0
     - 1.09e-14
     - 2.98e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 510
   * - sgbuf4
     - typ
     - 2.8
     - 2.26
     - 2.22e-13
     - 3.85e-14
     - 3.95e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 57.2
   * - sgbuf4
     - slow
     - 2.65
     - 2.12
     - 0
     - 3.85e-14
     - 4.2e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 57.7
   * - sgbuf4
     - fast
     - 2.95
     - 2.45
     - 0
     - 3.85e-14
     - 4.1e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 56.7
   * - sgbuf16
     - typ
     - 2.8
     - 2.26
     - 2.22e-13
     - 9.25e-14
     - 1.23e-15
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 11.5
   * - sgbuf16
     - slow
     - 2.65
     - 2.12
     - 0
     - 9.25e-14
     - 1.13e-15
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 11.6
   * - sgbuf16
     - fast
     - 2.95
     - 2.45
     - 0
     - 9.25e-14
     - 1.27e-15
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0
     - 11.4
   * - sginv2
     - typ
     - 2.8
     - 2.26
     - 2.22e-13
     - 1.19e-14
     - 5.72e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
     - 72.4
   * - sginv2
     - slow
     - 2.65
     - 2.12
     - 0
     - 1.19e-14
     - 5.46e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
     - 72.8
   * - sginv2
     - fast
     - 2.95
     - 2.45
     - 0
     - 1.19e-14
     - 4.14e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
     - 71.9

Orders and time
---------------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - full nodes
     - document order
     - moment order
     - PRIMA order
     - full s
     - document s
     - moment s
   * - sgbuf1
     - typ
     - 53
     - 9
     - 29
     - 9
     - not printed
     - not printed
     - not printed
   * - sgbuf1
     - slow
     - 53
     - 9
     - 29
     - 9
     - not printed
     - not printed
     - not printed
   * - sgbuf1
     - fast
     - 53
     - 9
     - 29
     - 9
     - not printed
     - not printed
     - not printed
   * - sgbuf4
     - typ
     - 197
     - 27
     - 29
     - 27
     - not printed
     - not printed
     - not printed
   * - sgbuf4
     - slow
     - 197
     - 27
     - 29
     - 27
     - not printed
     - not printed
     - not printed
   * - sgbuf4
     - fast
     - 197
     - 27
     - 29
     - 27
     - not printed
     - not printed
     - not printed
   * - sgbuf16
     - typ
     - 662
     - 29
     - 29
     - 29
     - not printed
     - not printed
     - not printed
   * - sgbuf16
     - slow
     - 662
     - 29
     - 29
     - 29
     - not printed
     - not printed
     - not printed
   * - sgbuf16
     - fast
     - 662
     - 29
     - 29
     - 29
     - not printed
     - not printed
     - not printed
   * - sginv2
     - typ
     - 151
     - 24
     - 28
     - 24
     - not printed
     - not printed
     - not printed
   * - sginv2
     - slow
     - 151
     - 24
     - 28
     - 24
     - not printed
     - not printed
     - not printed
   * - sginv2
     - fast
     - 151
     - 24
     - 28
     - 24
     - not printed
     - not printed
     - not printed

Taylor table of the sg13g2 kit
------------------------------

Errors of the first-order and second-order Taylor models against the exact elements of one segment of each layer of tests/cases/sg_buf16.net, in percent of the exact value, at w and t of ±0.3 and at the corners of each layer's (w, t) square. Resistance is written as R0 (1 − p) and R0 (1 − p + p²) along an axis and as its own first- and second-order Taylor forms at a corner. The table reads /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef (sha256 a12fecdead57…).

.. list-table::
   :header-rows: 1

   * - layer
     - w
     - t
     - conductance first
     - conductance second
     - capacitance first
     - capacitance second
     - edge term first
     - edge term second
     - resistance first
     - resistance second
   * - Metal2
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - Metal2
     - -0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - Metal2
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.602
     - -0.104
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - Metal2
     - +0.0
     - -0.3
     - +0.000
     - +0.000
     - +0.988
     - +0.182
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - Metal2
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.595
     - -0.103
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - Metal2
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +0.976
     - +0.180
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - Metal2
     - -0.3
     - +0.3
     - +9.890
     - +0.000
     - +0.609
     - -0.105
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - Metal2
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +1.001
     - +0.184
     - +1.031
     - +0.190
     - -21.600
     - -8.370
   * - Metal3
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - Metal3
     - -0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - Metal3
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.610
     - -0.106
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - Metal3
     - +0.0
     - -0.3
     - +0.000
     - +0.000
     - +1.002
     - +0.185
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - Metal3
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.605
     - -0.105
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - Metal3
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +0.994
     - +0.183
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - Metal3
     - -0.3
     - +0.3
     - +9.890
     - +0.000
     - +0.614
     - -0.106
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - Metal3
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +1.011
     - +0.186
     - +1.031
     - +0.190
     - -21.600
     - -8.370
   * - Metal4
     - +0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - +2.700
   * - Metal4
     - -0.3
     - +0.0
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - +0.000
     - -9.000
     - -2.700
   * - Metal4
     - +0.0
     - +0.3
     - +0.000
     - +0.000
     - +0.614
     - -0.106
     - +0.625
     - -0.108
     - -9.000
     - +2.700
   * - Metal4
     - +0.0
     - -0.3
     - +0.000
     - +0.000
     - +1.010
     - +0.186
     - +1.031
     - +0.190
     - -9.000
     - -2.700
   * - Metal4
     - +0.3
     - +0.3
     - -5.325
     - +0.000
     - +0.610
     - -0.106
     - +0.625
     - -0.108
     - -32.400
     - +13.230
   * - Metal4
     - +0.3
     - -0.3
     - +9.890
     - +0.000
     - +1.003
     - +0.185
     - +1.031
     - +0.190
     - -9.000
     - -0.810
   * - Metal4
     - -0.3
     - +0.3
     - +9.890
     - +0.000
     - +0.617
     - -0.107
     - +0.625
     - -0.108
     - -9.000
     - -0.810
   * - Metal4
     - -0.3
     - -0.3
     - -18.367
     - +0.000
     - +1.016
     - +0.187
     - +1.031
     - +0.190
     - -21.600
     - -8.370

