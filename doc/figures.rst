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
     - 0.000283
     - 0.00328
     - 0.000172
     - 4.75e-07
     - 3.05e-06
     - 4.8e-08
   * - buf1
     - ss
     - 0.000197
     - 0.00327
     - 0.000121
     - 3.31e-07
     - 3.05e-06
     - 1.9e-08
   * - buf1
     - ff
     - 0.000387
     - 0.0033
     - 0.000241
     - 6.41e-07
     - 3.06e-06
     - 9.73e-08
   * - buf4
     - tt
     - 0.00504
     - 0.0819
     - 0.00246
     - 2.3e-06
     - 2.14e-05
     - 9.03e-07
   * - buf4
     - ss
     - 0.00332
     - 0.0812
     - 0.00162
     - 1.52e-06
     - 2.14e-05
     - 2.9e-07
   * - buf4
     - ff
     - 0.00677
     - 0.0825
     - 0.00358
     - 3.01e-06
     - 2.14e-05
     - 2.06e-06
   * - buf16
     - tt
     - 0.0231
     - 0.322
     - 0.0303
     - 1.93e-05
     - 0.000173
     - 0.000117
   * - buf16
     - ss
     - 0.0157
     - 0.32
     - 0.0162
     - 1.16e-05
     - 0.000149
     - 3.63e-05
   * - buf16
     - ff
     - 0.0313
     - 0.324
     - 0.0478
     - 2.83e-05
     - 0.00018
     - 0.000259
   * - inv2
     - tt
     - 0.00894
     - 0.0944
     - 0.00165
     - 1.9e-06
     - 1.82e-05
     - 2.72e-07
   * - inv2
     - ss
     - 0.00663
     - 0.0933
     - 0.00115
     - 1.35e-06
     - 1.72e-05
     - 1.09e-07
   * - inv2
     - ff
     - 0.0124
     - 0.0953
     - 0.00169
     - 2.69e-06
     - 1.87e-05
     - 6.08e-07
   * - inv8
     - tt
     - 0.0576
     - 0.449
     - 0.016
     - 1.55e-05
     - 0.00013
     - 1.34e-05
   * - inv8
     - ss
     - 0.0433
     - 0.449
     - 0.0111
     - 1.18e-05
     - 0.000131
     - 5.79e-06
   * - inv8
     - ff
     - 0.0776
     - 0.449
     - 0.0207
     - 2.15e-05
     - 0.000129
     - 2.76e-05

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
     - 0.000424
     - 0.00608
     - 0.000298
     - 0.000472
   * - buf1
     - ss
     - 0.000289
     - 0.00603
     - 0.000207
     - 0.000296
   * - buf1
     - ff
     - 0.000611
     - 0.00612
     - 0.000426
     - 0.000901
   * - buf4
     - tt
     - 0.00715
     - 0.115
     - 0.00329
     - 0.0301
   * - buf4
     - ss
     - 0.00467
     - 0.113
     - 0.00217
     - 0.0198
   * - buf4
     - ff
     - 0.00967
     - 0.116
     - 0.00476
     - 0.0341
   * - buf16
     - tt
     - 0.0247
     - 0.469
     - 0.04
     - 0.602
   * - buf16
     - ss
     - 0.017
     - 0.466
     - 0.0218
     - 0.396
   * - buf16
     - ff
     - 0.0324
     - 0.47
     - 0.0628
     - 0.646
   * - inv2
     - tt
     - 0.00334
     - 0.0614
     - 0.00202
     - 0.0194
   * - inv2
     - ss
     - 0.00244
     - 0.0611
     - 0.00142
     - 0.0128
   * - inv2
     - ff
     - 0.00428
     - 0.0614
     - 0.00209
     - 0.0213
   * - inv8
     - tt
     - 0.0498
     - 0.628
     - 0.0284
     - 0.588
   * - inv8
     - ss
     - 0.0368
     - 0.626
     - 0.0197
     - 0.391
   * - inv8
     - ff
     - 0.0644
     - 0.629
     - 0.0355
     - 0.627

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
     - 1.02
     - 1.45
   * - buf1
     - ss
     - 1.02
     - 1.45
   * - buf1
     - ff
     - 1.02
     - 1.45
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
     - 2.32
     - 4.31
   * - buf16
     - ss
     - 2.32
     - 4.31
   * - buf16
     - ff
     - 2.32
     - 4.31
   * - inv2
     - tt
     - 1.45
     - 2.46
   * - inv2
     - ss
     - 1.45
     - 2.45
   * - inv2
     - ff
     - 1.45
     - 2.46
   * - inv8
     - tt
     - 1.58
     - 3.05
   * - inv8
     - ss
     - 1.58
     - 3.04
   * - inv8
     - ff
     - 1.58
     - 3.05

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
     - 0.0407
     - 0.212
     - 9.02
     - 7.95
     - 2.1e-10
   * - buf1
     - ss
     - 0.353
     - 0.39
     - 30.6
     - 27.2
     - 2.1e-10
   * - buf1
     - ff
     - 0.02
     - 0.265
     - 15.8
     - 19.8
     - 2.1e-10
   * - buf4
     - tt
     - 0.157
     - 1.59
     - 14.8
     - 12.6
     - 3.12e-10
   * - buf4
     - ss
     - 0.169
     - 1.02
     - 31.7
     - 29.5
     - 3.12e-10
   * - buf4
     - ff
     - 0.123
     - 1.9
     - 4.11
     - 4.92
     - 3.12e-10
   * - buf16
     - tt
     - 1.64
     - 8.17
     - 30.2
     - 27.8
     - 2.39e-10
   * - buf16
     - ss
     - 0.552
     - 5.49
     - 46.4
     - 43.8
     - 2.39e-10
   * - buf16
     - ff
     - 2.25
     - 10
     - 21.6
     - 20.1
     - 2.39e-10
   * - inv2
     - tt
     - 0.198
     - 1.27
     - 8.85
     - 7.71
     - 4.08e-10
   * - inv2
     - ss
     - 0.146
     - 0.804
     - 19.6
     - 18.3
     - 4.08e-10
   * - inv2
     - ff
     - 0.127
     - 1.73
     - 16.1
     - 17.4
     - 4.08e-10
   * - inv8
     - tt
     - 1.11
     - 8.71
     - 16.2
     - 14.7
     - 2.18e-10
   * - inv8
     - ss
     - 0.282
     - 5.45
     - 27.4
     - 25.5
     - 2.18e-10
   * - inv8
     - ff
     - 2.6
     - 11.7
     - 18
     - 16.6
     - 2.18e-10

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
     - 3.12e-15
     - 8.68e-16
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
     - 3.12e-15
     - 8.76e-16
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
     - 3.12e-15
     - 8.65e-16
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
     - 3.26e-15
     - 9.53e-16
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
     - 3.26e-15
     - 9.85e-16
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
     - 3.26e-15
     - 9.68e-16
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
     - 1.79e-14
     - 1.23e-15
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
     - 1.79e-14
     - 1.21e-15
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - buf16
     - ff
     - 1.68
     - 2.16
     - 0
     - 1
     - 1.79e-14
     - 8.87e-16
     - 2.31e-07
     - 9.93e-09
     - 0
     - 0
   * - inv2
     - tt
     - 1.64
     - 2.1
     - 0
     - 1
     - 5.82e-15
     - 5.98e-16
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
     - 5.82e-15
     - 5.95e-16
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
     - 5.82e-15
     - 5.75e-16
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
     - 1.36e-14
     - 8.09e-16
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
     - 1.36e-14
     - 8.13e-16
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
     - 1.36e-14
     - 8.1e-16
     - 2.31e-07
     - 9.92e-09
     - 0
     - 0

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
     - 17
     - 29
     - 17
     - 0.108
     - 0.235
     - 0.775
   * - buf1
     - ss
     - 60
     - 17
     - 29
     - 17
     - 0.12
     - 0.168
     - 0.376
   * - buf1
     - ff
     - 60
     - 17
     - 29
     - 17
     - 0.104
     - 0.38
     - 0.353
   * - buf4
     - tt
     - 219
     - 17
     - 29
     - 17
     - 0.444
     - 0.554
     - 1.08
   * - buf4
     - ss
     - 219
     - 17
     - 29
     - 17
     - 0.402
     - 0.285
     - 1.19
   * - buf4
     - ff
     - 219
     - 17
     - 29
     - 17
     - 0.492
     - 0.259
     - 0.494
   * - buf16
     - tt
     - 741
     - 17
     - 29
     - 17
     - 2.27
     - 1.2
     - 1.43
   * - buf16
     - ss
     - 741
     - 17
     - 29
     - 17
     - 1.55
     - 1.55
     - 2.59
   * - buf16
     - ff
     - 741
     - 17
     - 29
     - 17
     - 1.25
     - 0.847
     - 1.44
   * - inv2
     - tt
     - 173
     - 17
     - 29
     - 17
     - 0.318
     - 0.352
     - 0.62
   * - inv2
     - ss
     - 173
     - 17
     - 29
     - 17
     - 0.408
     - 0.188
     - 0.444
   * - inv2
     - ff
     - 173
     - 17
     - 29
     - 17
     - 0.223
     - 0.17
     - 0.363
   * - inv8
     - tt
     - 620
     - 17
     - 29
     - 17
     - 1.33
     - 0.461
     - 0.748
   * - inv8
     - ss
     - 620
     - 17
     - 29
     - 17
     - 0.949
     - 0.475
     - 0.847
   * - inv8
     - ff
     - 620
     - 17
     - 29
     - 17
     - 0.927
     - 0.484
     - 0.786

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

