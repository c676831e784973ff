Stage figures
=============

The tables hold the figures of the built stages as printed by ``adpole run --stages buf1 buf16 --corners tt ss ff --speed`` on this machine (8 cores, ngspice-45, one thread a run). The paired transients were read from build/cache, where ``adpole select`` had put them in the same session. Each error ratio is the worst over the sixteen unseen width samples, every sink and both edges, as a share of max(5%, 2 ps). A ratio of 1 is the bound.

Error ratios
------------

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
     - 0.00026
     - 0.0035
     - 0.00018
     - 3.9e-7
     - 3.0e-6
     - 4.9e-8
   * - buf1
     - ss
     - 0.00018
     - 0.0034
     - 0.00012
     - 2.7e-7
     - 3.0e-6
     - 1.9e-8
   * - buf1
     - ff
     - 0.00036
     - 0.0035
     - 0.00027
     - 5.2e-7
     - 3.0e-6
     - 9.9e-8
   * - buf16
     - tt
     - 0.024
     - 0.34
     - 0.029
     - 2.1e-5
     - 0.00020
     - 6.6e-5
   * - buf16
     - ss
     - 0.015
     - 0.33
     - 0.016
     - 1.0e-5
     - 0.00014
     - 2.6e-5
   * - buf16
     - ff
     - 0.033
     - 0.34
     - 0.043
     - 4.0e-5
     - 0.00030
     - 0.00012

The document's method meets every gate at every corner on both stages, so baselines/shipped.csv ships it for both.

Self-checks
-----------

These do not depend on the corner beyond the sink capacitance, and were the same to two digits at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - stage
     - sensitivity_fd_error
     - svd_identity_residual
     - span_residual (both methods)
     - nonpassive_vertices (both methods)
     - rail_error_mv
   * - buf1
     - 2.8e-12 to 3.0e-12
     - 3.4e-15
     - 7.0e-16 to 7.9e-16
     - 0
     - 0
   * - buf16
     - 2.6e-12
     - 5.1e-14
     - 7.2e-16 to 1.6e-15
     - 0
     - 0

Orders and time
---------------

Each model was timed alone, in a fresh ngspice session, for one transient at the nominal widths behind its RC-extracted cell. The reduced nets are not faster than the full nets on these cases, because the cell dominates the transient and the reduced realisation is dense (one VCCS and one capacitor for each pair of states, and a B source of up to 28 terms for each sink).

.. list-table::
   :header-rows: 1

   * - stage
     - full net nodes
     - document order
     - moment order
     - full (s)
     - document (s)
     - moment (s)
   * - buf1
     - 60
     - 17
     - 29
     - 0.15
     - 0.20 to 0.22
     - 0.42 to 0.43
   * - buf16
     - 741
     - 17
     - 29
     - 1.76 to 1.89
     - 1.34 to 1.47
     - 1.86 to 1.96

A paired transient of all three copies, one ngspice thread, took 0.88 s a sample for buf1 and 5.36 s for buf16 at tt in ``adpole run --stages buf1 buf16 --corners tt --speed --no-cache``. The same run gave the tt error ratios above to the digits shown and model times within the ranges of the table.
