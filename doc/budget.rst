Time budget
===========

``make test`` must finish within 60 minutes on two cores. The table sets each step's estimate beside its time in one run of .ci/run on a clean clone with an empty HOME, pinned to two cores (``taskset -c 0,1 bash .ci/run``, each output line stamped with the time it was printed), at commit 18fedb8. That run took 7955 s in all and ended with status 0, with SIGNOFF PASS for all four configurations, so it missed the 60 minutes. Each step's time runs from the line that make printed for it to the line of the next step. A pytest run with ``--durations`` on two other cores shared the machine for the first 50 minutes of the run.

.. list-table::
   :header-rows: 1

   * - step
     - estimate (min)
     - measured (s)
   * - set-up of .venv and pytest (1198 passed, 7 expected failures)
     - 5
     - 66 and 1356
   * - lpflow Liberty of tt, ss and ff, signoff/lpflow.toml and its report
     - 5
     - 1122, 41 and 14
   * - signoff/stages.toml: the spec rows of five sky130 stages at three corners over 27 samples
     - 10
     - 2313 of its 3117
   * - signoff/stages.toml: its four faults
     - 7
     - 804 of its 3117
   * - kit:sta, shipped-method and baseline checks of the sky130 stages, Yosys mapping
     - (in the first row)
     - 99
   * - sg13g2 Liberty of typ, slow and fast, signoff/sg13g2.toml, its report and mapping
     - 5
     - 520, 33, 13 and 3
   * - signoff/sg13g2_stages.toml: the spec rows of four sg13g2 stages at three corners over 25 samples
     - 11 (for five stages)
     - 1338 of its 1465
   * - signoff/sg13g2_stages.toml: the low-VDD fault
     - (in the row above)
     - 126 of its 1465
   * - kit:sta, shipped-method and baseline checks of the sg13g2 stages
     - (in the first row)
     - 106

The Liberty and signoff steps took 2.2 to 4 times their time in the run at commit 6d21b98 (Output current vectors, below), and pytest, which holds 180 more tests, 2.7 times. The steps that the kit's compatibility mode does not reach slowed as much: the sg13g2 Liberty took 520 s against 162 s, and ``adpole select --kit ihp-sg13g2 --check --stages sgbuf1``, a numerical run on the sg13g2 Liberty, 94.0 s against the 28.3 s of the Order rule section below. The mode itself costs nothing measurable: lpflow_clkbufkapwr_4 at tt, characterised without the cache on one idle core each, took 34.3 s in the kit's mode and 37.6 s without it for the same 117 transients. Whether the two-core limit holds on a machine as fast as the one of the earlier runs is not measured in this change, and the miss stands in signoff/pending as miss:budget:ci_two_cores.

The sg13g2 line was not trusted before one of its paired transients had been timed with the PSP models. With ``python -m adpole time DECK``, which loads a bench's stage.sp and times its transient alone on one thread (taskset -c 7), the paired deck of sgbuf16 at typ (the full net, the document, moment and PRIMA models and the first-order copy behind sg13g2_buf_16, with the OSDI modules psp103 and psp103_nqs loaded) took 3.59 and 3.83 s in two runs, against 5.06 and 5.53 s for the paired deck of buf16 at tt. The decks were the ones that ``signoff run signoff/sg13g2_stages.toml`` and ``signoff run signoff/stages.toml`` wrote, and the runs were made while the CI run above held cores 0 and 1. So the sg13g2 stages cost less a sample than the sky130 ones, as the estimate assumed.

sginv8, the fifth sg13g2 stage, is left out of signoff/sg13g2_stages.toml (signoff/pending, miss:stage:sginv8), so its three benches are not in the measured time, and their time on two cores was not measured. The 21 minutes left under the limit are the room for them.

make run
--------

``make run`` writes the project's lpflow Liberty at tt and plays the five sky130 stages at tt, ``JOBS`` benches at a time (2 by default). Each bench is one process with one ngspice thread and its own run folder, and the characterisation gives each cell its own process in the same way. The times below were taken from an empty build/ with .venv kept, on a copy of the tree at the commit named, and each is the whole command from start to exit. The characterisation's share runs to the time its Liberty was written, and the benches' share to the time of the last results file.

.. list-table::
   :header-rows: 1

   * - command
     - commit
     - characterisation (s)
     - stage benches (s)
     - whole (s)
   * - ``taskset -c 0 make run JOBS=1``
     - 768d1a3
     - 234
     - 580
     - 816
   * - ``taskset -c 0,1 make run``
     - 2e2894b
     - 126
     - 338
     - 466

In the two-core run the benches took 57 s (buf1), 90 s (buf4), 84 s (inv2), 163 s (inv8) and 262 s (buf16), so buf16 alone sets most of the benches' share. Neither run had the machine to itself. Other work trees ran their own tests, benches and signoff runs on all eight cores, and on cores 0 and 1 at times, so both times can vary between runs. An earlier two-core run at commit 67b9d74, made while a ``make test`` of another tree was using cores 0 and 1, took 1119 s.

Order rule
----------

The order rule of doc/pole_study.rst is run by ``adpole select`` when the reduction or a net changes, and not by CI. Run again on every stage under ``taskset -c 2,3`` with ``--jobs 2``, it took 180 s for the five sky130 stages and 162 s for the five sg13g2 stages, and buf16, where all 42 sets are tried, took 148 s of the first. The time of each stage is given beside its chosen orders in doc/pole_study.rst. Most of a stage's time where few sets are tried is the full net's linear transient at the 64 training points and three corners, which steps 6000 times a point. A set then costs 0.3 to 1.2 s a corner for its reduction and the one array pass over the training points.

``make test`` re-runs the rule on one stage a kit, ``adpole select --check --stages buf1`` and ``adpole select --kit ihp-sg13g2 --check --stages sgbuf1``, which took 29.8 s and 28.3 s on the same two cores. Both stages pass at the first set.

The stage benches play the document model and PRIMA at the committed orders, which are higher than the former 17 on inv8 (31), sgbuf4 (27), sgbuf16 (29) and sginv2 (24) and lower on buf1, sgbuf1 (9) and inv2 (14). In this change ``signoff run signoff/stages.toml`` took 914 s on cores 2 and 3 (666 s of spec rows and 248 s of faults, against 633 and 190 s in the run above), and ``signoff run signoff/sg13g2_stages.toml`` took 600 s (529 and 70 s, against 337 and 73 s), while ``python -m adpole.poles --sweep`` shared the two cores for 133 s of it.

A clean clone of this change at commit 67f71be, run as ``taskset -c 2,3 bash .ci/run`` with the cache empty, took 2405 s and ended with status 0 (987 tests passed and 5 expected failures, SIGNOFF PASS for all four configurations). Its signoff runs report the lock check as not applicable, because the clone did not sit beside the shared lock folder. The same configurations passed the lock check in the work tree.

Every shipped corner
--------------------

``make corners`` stays out of ``make test``. It was run once on a clean build folder with ``taskset -c 4,5 make corners``, while other work held the remaining cores, and took 2230 s in all, with every output line stamped with the time it was printed.

.. list-table::
   :header-rows: 1

   * - step
     - measured on 2 cores (s)
   * - lpflow Liberty, ten cells at 16 corners
     - 1815
   * - sg13g2 Liberty, ten cells at 6 corners
     - 248
   * - signoff/lpflow_corners.toml
     - 108
   * - signoff/sg13g2_corners.toml
     - 29
   * - histograms per arc of both kits and the Yosys mappings of all 22 corners
     - 30

With the output current vectors and the kit's compatibility mode in place, ``taskset -c 2-7 make corners`` took 2458 s on six cores, while two more runs held the other two cores, so the table above no longer describes its steps. On eight cores the time of ``make corners`` has not been measured yet.

The pytest suite on the same two cores took 416 s (982 passed, 5 expected failures).

Output current vectors
----------------------

The CCS vectors add no transient, since they are taken from the characterisation runs, but the sampling of each vector and the checks of the written text take Python time, and the Liberty files grow about eighteen times. The times below are those of ``python -m adpole.characterise --corners tt ss ff --jobs 2 --no-cache`` and ``python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2 --no-cache`` on two cores (taskset -c 6,7), run one after another on the same pair of cores, before at commit b5afc9d and after at the change that writes the vectors.

.. list-table::
   :header-rows: 1

   * - characterisation, three corners
     - before (s)
     - after (s)
   * - lpflow, tt, ss and ff
     - 407
     - 452
   * - sg13g2, typ, slow and fast
     - 123
     - 175

.. list-table::
   :header-rows: 1

   * - library
     - before (bytes)
     - after (bytes)
   * - adpole_lpflow_tt.lib
     - 163909
     - 2929001
   * - adpole_lpflow_ss.lib
     - 187576
     - 3514664
   * - adpole_lpflow_ff.lib
     - 183729
     - 3405966
   * - adpole_sg13g2_typ.lib
     - 138926
     - 2460231
   * - adpole_sg13g2_slow.lib
     - 133512
     - 2335405
   * - adpole_sg13g2_fast.lib
     - 134015
     - 2344777

The stage benches time the project's Liberty once for each of the three calculators and the kit's once for each of two, so each reads its Liberty five times instead of two. A run of .ci/run on a clean clone of this change with an empty HOME, pinned to cores 6 and 7 (``taskset -c 6,7 bash .ci/run``) at commit 6d21b98, took 2347 s and ended with status 0 and SIGNOFF PASS for all four configurations, against 2379 s for the run of the table above.

.. list-table::
   :header-rows: 1

   * - step
     - measured (s)
   * - set-up of .venv and pytest (1018 passed, 7 expected failures)
     - 27 and 503
   * - lpflow Liberty of tt, ss and ff and signoff/lpflow.toml
     - 420 and 19
   * - signoff/stages.toml, spec rows and faults
     - 779
   * - sg13g2 Liberty of typ, slow and fast and signoff/sg13g2.toml
     - 162 and 14
   * - signoff/sg13g2_stages.toml, spec rows and fault
     - 402

tests/test_ccs_timing.py, which characterises one cell a kit and one cell in a patched copy, is part of the pytest row.
