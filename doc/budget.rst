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

On eight cores the time of ``make corners`` has not been measured yet.

The pytest suite on the same two cores took 416 s (982 passed, 5 expected failures).
