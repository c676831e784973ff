Time budget
===========

``make test`` must finish within 60 minutes on two cores. The table sets each step's estimate beside its time in one run of .ci/run on a clean clone with an empty HOME, pinned to two cores (``taskset -c 0,1 bash .ci/run``, each output line stamped with the time it was printed), at commit 78066ae. That run took 2379 s in all and ended with status 0. Each step's time runs from the line that make printed for it to the line of the next step.

.. list-table::
   :header-rows: 1

   * - step
     - estimate (min)
     - measured (s)
   * - set-up of .venv and pytest (946 passed, 5 expected failures)
     - 5
     - 29 and 489
   * - lpflow Liberty of tt, ss and ff, signoff/lpflow.toml and its report
     - 5
     - 438, 24 and 5
   * - signoff/stages.toml: the spec rows of five sky130 stages at three corners over 27 samples
     - 10
     - 633 of its 824
   * - signoff/stages.toml: its four faults
     - 7
     - 190 of its 824
   * - kit:sta, shipped-method and baseline checks of the sky130 stages, Yosys mapping
     - (in the first row)
     - 6
   * - sg13g2 Liberty of typ, slow and fast, signoff/sg13g2.toml, its report and mapping
     - 5
     - 124, 14, 4 and 2
   * - signoff/sg13g2_stages.toml: the spec rows of four sg13g2 stages at three corners over 25 samples
     - 11 (for five stages)
     - 337 of its 410
   * - signoff/sg13g2_stages.toml: the low-VDD fault
     - (in the row above)
     - 73 of its 410
   * - kit:sta, shipped-method and baseline checks of the sg13g2 stages
     - (in the first row)
     - 5

The sg13g2 line was not trusted before one of its paired transients had been timed with the PSP models. With ``python -m adpole time DECK``, which loads a bench's stage.sp and times its transient alone on one thread (taskset -c 7), the paired deck of sgbuf16 at typ (the full net, the document, moment and PRIMA models and the first-order copy behind sg13g2_buf_16, with the OSDI modules psp103 and psp103_nqs loaded) took 3.59 and 3.83 s in two runs, against 5.06 and 5.53 s for the paired deck of buf16 at tt. The decks were the ones that ``signoff run signoff/sg13g2_stages.toml`` and ``signoff run signoff/stages.toml`` wrote, and the runs were made while the CI run above held cores 0 and 1. So the sg13g2 stages cost less a sample than the sky130 ones, as the estimate assumed.

sginv8, the fifth sg13g2 stage, is left out of signoff/sg13g2_stages.toml (signoff/pending, miss:stage:sginv8), so its three benches are not in the measured time, and their time on two cores was not measured. The 21 minutes left under the limit are the room for them.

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
