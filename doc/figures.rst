.. written by python -m adpole.report from build/results; do not edit by hand

Stage figures
=============

The tables hold the figures of every stage and corner as the stage benches printed them in the runs named below, on this machine (ngspice-45, one thread a run). Each error ratio is the worst over the sixteen unseen width samples, every sink and both edges, as a share of max(5%, 2 ps), so a ratio of 1 is the bound. A figure that a bench did not print is shown as not printed.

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
     - 0.000302
     - 0.00347
     - 0.000181
     - 4.59e-07
     - 3.03e-06
     - 5.5e-08
   * - buf1
     - ss
     - 0.000206
     - 0.00344
     - 0.000125
     - 3.18e-07
     - 3.03e-06
     - 2.15e-08
   * - buf1
     - ff
     - 0.000426
     - 0.00352
     - 0.000252
     - 6.2e-07
     - 3.04e-06
     - 1.1e-07
   * - buf4
     - tt
     - 0.00546
     - 0.0882
     - 0.00252
     - 2.21e-06
     - 2.09e-05
     - 9.48e-07
   * - buf4
     - ss
     - 0.0036
     - 0.0875
     - 0.00166
     - 1.46e-06
     - 2.08e-05
     - 3.05e-07
   * - buf4
     - ff
     - 0.00736
     - 0.0891
     - 0.00368
     - 2.89e-06
     - 2.08e-05
     - 2.17e-06
   * - buf16
     - tt
     - 0.0253
     - 0.334
     - 0.0304
     - 1.93e-05
     - 0.000171
     - 0.000118
   * - buf16
     - ss
     - 0.0171
     - 0.331
     - 0.0162
     - 1.15e-05
     - 0.000147
     - 3.68e-05
   * - buf16
     - ff
     - 0.0342
     - 0.335
     - 0.0486
     - 2.86e-05
     - 0.000179
     - 0.000262
   * - inv2
     - tt
     - 0.00991
     - 0.105
     - 0.00168
     - 2.02e-06
     - 1.96e-05
     - 5.75e-07
   * - inv2
     - ss
     - 0.00737
     - 0.104
     - 0.00117
     - 1.51e-06
     - 1.95e-05
     - 2.38e-07
   * - inv2
     - ff
     - 0.0138
     - 0.107
     - 0.00173
     - 2.78e-06
     - 1.96e-05
     - 1.34e-06
   * - inv8
     - tt
     - 0.0589
     - 0.455
     - 0.0161
     - 1.51e-05
     - 0.000126
     - 1.4e-05
   * - inv8
     - ss
     - 0.0442
     - 0.456
     - 0.0112
     - 1.15e-05
     - 0.000128
     - 6.06e-06
   * - inv8
     - ff
     - 0.0792
     - 0.455
     - 0.0209
     - 2.09e-05
     - 0.000125
     - 2.88e-05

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
     - 0.000435
     - 0.00659
     - 0.000319
     - 0.000472
   * - buf1
     - ss
     - 0.000296
     - 0.00654
     - 0.000218
     - 0.00031
   * - buf1
     - ff
     - 0.000631
     - 0.00666
     - 0.000434
     - 0.00082
   * - buf4
     - tt
     - 0.00829
     - 0.13
     - 0.00347
     - 0.0312
   * - buf4
     - ss
     - 0.00544
     - 0.129
     - 0.00228
     - 0.0205
   * - buf4
     - ff
     - 0.0112
     - 0.132
     - 0.00505
     - 0.0356
   * - buf16
     - tt
     - 0.0228
     - 0.47
     - 0.0405
     - 0.604
   * - buf16
     - ss
     - 0.0155
     - 0.467
     - 0.0221
     - 0.398
   * - buf16
     - ff
     - 0.0299
     - 0.471
     - 0.0638
     - 0.649
   * - inv2
     - tt
     - 0.00333
     - 0.0625
     - 0.00208
     - 0.0198
   * - inv2
     - ss
     - 0.00243
     - 0.0623
     - 0.00145
     - 0.0131
   * - inv2
     - ff
     - 0.00426
     - 0.0628
     - 0.00212
     - 0.0218
   * - inv8
     - tt
     - 0.0485
     - 0.622
     - 0.0295
     - 0.59
   * - inv8
     - ss
     - 0.036
     - 0.622
     - 0.0205
     - 0.392
   * - inv8
     - ff
     - 0.0616
     - 0.619
     - 0.0371
     - 0.629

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
     - 0.41
     - 0.465
   * - buf1
     - ss
     - 0.409
     - 0.465
   * - buf1
     - ff
     - 0.41
     - 0.466
   * - buf4
     - tt
     - 0.651
     - 0.771
   * - buf4
     - ss
     - 0.65
     - 0.77
   * - buf4
     - ff
     - 0.652
     - 0.773
   * - buf16
     - tt
     - 1
     - 1.12
   * - buf16
     - ss
     - 1
     - 1.12
   * - buf16
     - ff
     - 1
     - 1.12
   * - inv2
     - tt
     - 0.577
     - 0.71
   * - inv2
     - ss
     - 0.577
     - 0.709
   * - inv2
     - ff
     - 0.577
     - 0.711
   * - inv8
     - tt
     - 0.711
     - 0.812
   * - inv8
     - ss
     - 0.711
     - 0.811
   * - inv8
     - ff
     - 0.712
     - 0.813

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
     - 3.91
     - 3.95
     - 7.62
     - 8.23
     - 2.09e-10
   * - buf1
     - ss
     - 4.3
     - 4.34
     - 26.6
     - 27.1
     - 2.09e-10
   * - buf1
     - ff
     - 4.27
     - 4.32
     - 19.4
     - 20
     - 2.09e-10
   * - buf4
     - tt
     - 1.49
     - 1.9
     - 12.9
     - 12.5
     - 3.12e-10
   * - buf4
     - ss
     - 1.48
     - 1.81
     - 29.7
     - 29.4
     - 3.12e-10
   * - buf4
     - ff
     - 1.79
     - 2.28
     - 4.67
     - 5.05
     - 3.12e-10
   * - buf16
     - tt
     - 3.02
     - 6.67
     - 27.9
     - 27.9
     - 2.54e-10
   * - buf16
     - ss
     - 2.1
     - 3.86
     - 43.9
     - 43.8
     - 2.54e-10
   * - buf16
     - ff
     - 3.66
     - 8.56
     - 20
     - 20.3
     - 2.54e-10
   * - inv2
     - tt
     - 1.17
     - 1.49
     - 7.53
     - 7.7
     - 4.08e-10
   * - inv2
     - ss
     - 1.22
     - 1.48
     - 18.1
     - 18.3
     - 4.08e-10
   * - inv2
     - ff
     - 1.26
     - 1.69
     - 17.1
     - 17.5
     - 4.08e-10
   * - inv8
     - tt
     - 2.43
     - 7.27
     - 14.7
     - 14.7
     - 2.17e-10
   * - inv8
     - ss
     - 1.62
     - 3.98
     - 25.7
     - 25.5
     - 2.17e-10
   * - inv8
     - ff
     - 3.93
     - 10.2
     - 16.4
     - 16.6
     - 2.17e-10

Self-checks
-----------

.. list-table::
   :header-rows: 1

   * - stage
     - corner
     - rails mV
     - KAPWR share
     - SVD identity
     - span
     - sensitivity
     - non-passive vertices
   * - buf1
     - tt
     - 0
     - 1
     - 3.4e-15
     - 7.88e-16
     - 2.77e-12
     - 0
   * - buf1
     - ss
     - 0
     - 1
     - 3.4e-15
     - 7.64e-16
     - 3.01e-12
     - 0
   * - buf1
     - ff
     - 0
     - 1
     - 3.4e-15
     - 7.92e-16
     - 2.77e-12
     - 0
   * - buf4
     - tt
     - 0
     - 1
     - 1.28e-14
     - 1.05e-15
     - 2.98e-12
     - 0
   * - buf4
     - ss
     - 0
     - 1
     - 1.28e-14
     - 9.02e-16
     - 2.85e-12
     - 0
   * - buf4
     - ff
     - 0
     - 1
     - 1.28e-14
     - 8.95e-16
     - 2.98e-12
     - 0
   * - buf16
     - tt
     - 0
     - 1
     - 5.13e-14
     - 1.55e-15
     - 2.6e-12
     - 0
   * - buf16
     - ss
     - 0
     - 1
     - 5.13e-14
     - 1.22e-15
     - 2.57e-12
     - 0
   * - buf16
     - ff
     - 0
     - 1
     - 5.13e-14
     - 1.45e-15
     - 2.6e-12
     - 0
   * - inv2
     - tt
     - 0
     - 1
     - 6.99e-15
     - 5.55e-16
     - 1.37e-12
     - 0
   * - inv2
     - ss
     - 0
     - 1
     - 6.99e-15
     - 5.58e-16
     - 1.37e-12
     - 0
   * - inv2
     - ff
     - 0
     - 1
     - 6.99e-15
     - 5.23e-16
     - 1.37e-12
     - 0
   * - inv8
     - tt
     - 0
     - 1
     - 4.66e-14
     - 1.04e-15
     - 1.45e-12
     - 0
   * - inv8
     - ss
     - 0
     - 1
     - 4.66e-14
     - 1.07e-15
     - 1.59e-12
     - 0
   * - inv8
     - ff
     - 0
     - 1
     - 4.66e-14
     - 1.06e-15
     - 1.45e-12
     - 0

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
     - 17
     - 29
     - 17
     - 0.105
     - 0.165
     - 0.352
   * - buf1
     - ss
     - 60
     - 17
     - 29
     - 17
     - 0.109
     - 0.17
     - 0.387
   * - buf1
     - ff
     - 60
     - 17
     - 29
     - 17
     - 0.104
     - 0.154
     - 0.357
   * - buf4
     - tt
     - 219
     - 17
     - 29
     - 17
     - 0.33
     - 0.29
     - 0.489
   * - buf4
     - ss
     - 219
     - 17
     - 29
     - 17
     - 0.617
     - 0.285
     - 0.522
   * - buf4
     - ff
     - 219
     - 17
     - 29
     - 17
     - 0.338
     - 0.273
     - 0.509
   * - buf16
     - tt
     - 741
     - 17
     - 29
     - 17
     - 1.28
     - 0.986
     - 1.25
   * - buf16
     - ss
     - 741
     - 17
     - 29
     - 17
     - 1.33
     - 0.91
     - 1.31
   * - buf16
     - ff
     - 741
     - 17
     - 29
     - 17
     - 1.31
     - 0.896
     - 1.34
   * - inv2
     - tt
     - 173
     - 17
     - 29
     - 17
     - 0.22
     - 0.172
     - 0.377
   * - inv2
     - ss
     - 173
     - 17
     - 29
     - 17
     - 0.248
     - 0.193
     - 0.402
   * - inv2
     - ff
     - 173
     - 17
     - 29
     - 17
     - 0.221
     - 0.279
     - 0.376
   * - inv8
     - tt
     - 620
     - 17
     - 29
     - 17
     - 0.884
     - 0.462
     - 0.766
   * - inv8
     - ss
     - 620
     - 17
     - 29
     - 17
     - 0.987
     - 0.504
     - 0.799
   * - inv8
     - ff
     - 620
     - 17
     - 29
     - 17
     - 0.911
     - 0.444
     - 0.741

