Pole study
==========

The pole study compares the dominant poles of every reduced model with those of the full net over the ±30% width box. The net is taken with the driver pin held by an ideal source and every sink loaded with the input capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 pin A from the corner's Liberty, as in playback. The poles are −1/μ for the largest μ of C x = μ G x over every node but the driver pin. The five of smallest magnitude are kept, the dominant pole first.

Method
------

The full net is solved by Lanczos (scipy.sparse.linalg.eigsh with G as the inner product) when it has more than 200 free nodes and by a dense symmetric solve otherwise. Every Lanczos pair must have a residual below 1e-8, so a solve that stops short is an error and not a pole. A reduced model is solved densely for all its poles, and a μ below 1e-12 of the largest is a pole at infinity and is dropped.

Each model is evaluated at the nominal point, the eight vertices and 1000 points drawn uniformly from the box with seed 20261207. At each point the poles of the full net are paired with those of the model by taking the closest remaining pair first, by relative error, and each model pole serves one full-net pole. A pole that the model lacks is therefore paired with a distant one and shows as a large error, instead of shifting the pairing of its neighbours. The error of a pole is |λ_model − λ_full| / |λ_full|.

=========== ===========================================================================
figure      definition
=========== ===========================================================================
tail        worst error of the dominant pole over the 1000 random points
vertex      worst error of the dominant pole over the eight vertices
median, p95 median and 95th percentile of the dominant pole's error over the random points
five        the same statistics of the worst of the five poles at each point
=========== ===========================================================================

The stage bench prints the tail and the vertex of the shipped model as pole_error_max_pct and pole_error_vertex_pct, in percent, and logs every statistic of every model. The spec rows STAGE_pole_tail (max 0.12) and STAGE_pole_vertex (max 0.3) are stretch rows that print and gate nothing, because the specification compares the tail with the reference document and does not pass on it. A failed eigen solve of the full net or of a model withholds that model's figures, and the log names the point and the cause.

The study is cached in build/cache/poles-KEY.json. The key holds the sink capacitance and sink nodes, the seed, the number of points, the box, the solver settings, the source of adpole/poles.py and every matrix of the net and of each model. One histogram a stage and corner is written to build/reports/poles/STAGE-CORNER.png, with the random points of each model on a logarithmic axis, the vertices as markers, and 0.12% and 0.3% marked.

Results
-------

The reference document reports, for its 333-node industrial clock tree RCNetB with three metal-width parameters, a largest dominant-pole error under 0.12% over 1000 random evaluations and under 0.3% at ±30% ("Low-Rank Approximation Based Multi-Parameter Moment Matching", section Key Results). The table gives the same figures of the three models in percent, with the document method at its chosen orders (order 17), the moment method at order 29 and PRIMA at order 17. Its last row holds the reference document's figures of its own method.

===== ====== ============= =============== =========== ============= ========== ============
stage corner document tail document vertex moment tail moment vertex PRIMA tail PRIMA vertex
===== ====== ============= =============== =========== ============= ========== ============
buf1  tt     0.410         0.465           5.1e-6      5.8e-6        0.696      0.860
buf1  ss     0.409         0.465           5.0e-6      5.8e-6        0.694      0.858
buf1  ff     0.410         0.466           5.1e-6      5.9e-6        0.698      0.864
buf4  tt     0.651         0.771           4.0e-6      4.8e-6        1.21       1.24
buf4  ss     0.650         0.770           4.0e-6      4.8e-6        1.21       1.24
buf4  ff     0.652         0.773           4.0e-6      4.8e-6        1.22       1.25
buf16 tt     1.00          1.12            2.5e-5      3.2e-5        1.85       2.14
buf16 ss     1.00          1.12            2.5e-5      3.2e-5        1.85       2.13
buf16 ff     1.00          1.12            2.5e-5      3.2e-5        1.85       2.14
inv2  tt     0.577         0.710           7.5e-6      7.7e-6        0.945      1.03
inv2  ss     0.577         0.709           7.4e-6      7.6e-6        0.944      1.03
inv2  ff     0.577         0.711           7.7e-6      8.0e-6        0.946      1.04
inv8  tt     0.711         0.812           9.4e-6      1.2e-5        1.74       2.06
inv8  ss     0.711         0.811           9.4e-6      1.2e-5        1.74       2.06
inv8  ff     0.712         0.812           9.4e-6      1.2e-5        1.75       2.08
RCNetB       below 0.12    below 0.3
===== ====== ============= =============== =========== ============= ========== ============

The document method misses the reference figures by a factor of 3.4 to 8.3 on the tail and 1.5 to 3.7 on the vertices. The moment method stays below 1e-4% everywhere, and PRIMA, which has no parameter blocks, is 1.6 to 2.5 times worse than the document method on the tail. The corners differ only in the sink capacitance, so the document and PRIMA figures stay within 1% of their values at tt, and the moment method's within 4%.

The errors at tt in more detail, in percent:

===== ======== ====== =============== ============ ========== ============ =============
stage model    median 95th percentile five, median five, tail five, vertex five, nominal
===== ======== ====== =============== ============ ========== ============ =============
buf1  document 0.0555 0.223           3.97         12.6       13.0         1.75
buf1  moment   3.1e-7 2.4e-6          227          241        242          228
buf1  PRIMA    0.195  0.473           0.934        8.68       9.03         5.7e-13
buf4  document 0.0812 0.370           44.4         78.7       82.0         43.2
buf4  moment   1.5e-7 1.7e-6          200          349        362          200
buf4  PRIMA    0.268  0.762           1.23         17.2       18.3         1.4e-9
buf16 document 0.107  0.536           21.7         28.7       29.9         21.0
buf16 moment   5.5e-7 7.8e-6          343          471        482          337
buf16 PRIMA    0.330  1.14            0.943        14.1       14.4         0.00027
inv2  document 0.0895 0.341           87.7         133        139          82.9
inv2  moment   3.9e-7 2.5e-6          129          175        179          128
inv2  PRIMA    0.211  0.589           0.874        14.9       15.6         1.1e-12
inv8  document 0.0857 0.391           22.4         40.1       43.5         22.1
inv8  moment   4.2e-7 4.1e-6          45.9         212        192          44.6
inv8  PRIMA    0.289  1.05            1.47         15.6       16.4         0.0581
===== ======== ====== =============== ============ ========== ============ =============

Every model places the dominant pole within 1e-7% at the nominal point. The worst of the five is another matter. On buf1 the full net has two poles close together (−8.08e12 and −8.28e12 1/s at nominal) and the moment model has one (−8.20e12 1/s), so the other full-net pole is paired with −2.65e13 1/s and shows as 227%. The moment model's worst of the five is above 44% on every stage even at nominal, so its basis resolves the dominant pole and not the next ones. PRIMA matches all five within 0.06% at nominal and loses them only as the widths move.

Document method orders
----------------------

The document method has three orders: q, the length of the Krylov block of the driver, r, the length of the block started from each left singular vector, and the number of singular triplets kept for each of the six sensitivity operators (M and N of met2, met3 and met4, in that order). The model order is 1 + q + r times the number of triplets, less any deflated vector. When more than one triplet is asked for and the last one falls in a cluster of equal singular values, the vectors are taken from that cluster along the projections of the driver's Krylov vectors, so the basis depends on the net alone. On these H-trees the top singular value of M_met2 repeats once for every met2 leg of like shape (17 times on buf16), and one triplet keeps one of those directions.

The orders were swept at tt over every set below, each up to the moment method's order of 29, on all five stages. Each stage entry is the tail and the vertex worst of the dominant pole in percent. The last column is an estimate of the worst net-delay error ratio over the five stages and the playback's unseen samples, with the driver replaced by a resistor behind a 100 ps ramp (120 Ω for buf16, scaled inversely with drive strength for the others). It only indicates where the delay gates might move, and the gated figures come from playback.

== = =========== ===== =============== ============= ============= ============= ============= =========
q  r triplets    order buf1            buf4          buf16         inv2          inv8          net delay
== = =========== ===== =============== ============= ============= ============= ============= =========
4  1 2           17    2.58 / 2.67     3.28 / 3.41   4.06 / 4.38   2.72 / 3.14   3.78 / 4.38   1.2
4  2 1           17    0.410 / 0.465   0.651 / 0.771 1.00 / 1.12   0.577 / 0.710 0.711 / 0.812 0.39
6  2 1           19    0.390 / 0.446   0.626 / 0.733 0.959 / 1.07  0.567 / 0.703 0.582 / 0.677 0.44
4  1 4,4,4,1,1,1 20    2.61 / 2.67     3.75 / 3.84   4.11 / 4.42   2.93 / 3.15   3.79 / 4.38   1.1
4  2 3,1,1,1,1,1 21    0.371 / 0.417   0.633 / 0.742 0.998 / 1.11  0.571 / 0.664 0.647 / 0.751 0.33
8  2 1           21    0.369 / 0.422   0.566 / 0.625 0.867 / 0.973 0.532 / 0.618 0.563 / 0.651 0.39
4  1 3           23    0.593 / 0.647   2.49 / 2.87   4.06 / 4.38   1.06 / 1.16   3.65 / 4.22   1.0
4  2 1,1,1,2,2,2 23    0.397 / 0.453   0.628 / 0.728 0.963 / 1.07  0.573 / 0.665 0.609 / 0.701 0.34
4  3 1           23    0.307 / 0.351   0.540 / 0.597 0.667 / 0.742 0.522 / 0.620 0.565 / 0.656 0.20
6  3 1           25    0.250 / 0.285   0.539 / 0.595 0.622 / 0.691 0.323 / 0.379 0.540 / 0.613 0.20
12 1 2           25    0.564 / 0.660   0.980 / 1.13  2.10 / 2.42   0.853 / 0.927 1.76 / 2.03   0.58
12 2 1           25    0.326 / 0.372   0.493 / 0.556 0.632 / 0.702 0.261 / 0.319 0.541 / 0.637 0.18
2  4 1           27    0.182 / 0.207   0.536 / 0.592 0.599 / 0.664 0.315 / 0.357 0.536 / 0.606 0.18
8  2 1,1,1,2,2,2 27    0.320 / 0.365   0.530 / 0.586 0.679 / 0.758 0.520 / 0.614 0.562 / 0.648 0.31
8  3 1           27    0.176 / 0.200   0.510 / 0.564 0.610 / 0.676 0.291 / 0.330 0.528 / 0.597 0.19
12 2 1,1,1,2,1,1 27    0.324 / 0.370   0.480 / 0.533 0.622 / 0.691 0.255 / 0.303 0.539 / 0.636 0.19
20 1 1           27    0.181 / 0.205   0.655 / 0.670 1.15 / 1.18   0.512 / 0.593 0.915 / 1.05  0.34
3  4 1           28    0.141 / 0.162   0.422 / 0.464 0.589 / 0.650 0.287 / 0.326 0.530 / 0.601 0.20
4  1 4           29    0.577 / 0.628   2.46 / 2.83   4.06 / 4.37   1.02 / 1.09   3.65 / 4.22   1.0
4  2 1,1,1,3,3,3 29    0.0658 / 0.0754 0.583 / 0.654 0.931 / 1.04  0.288 / 0.382 0.576 / 0.666 0.35
4  2 2           29    0.384 / 0.438   0.625 / 0.723 0.940 / 1.05  0.568 / 0.654 0.607 / 0.700 0.35
4  2 3,3,3,1,1,1 29    0.312 / 0.354   0.623 / 0.726 0.962 / 1.07  0.373 / 0.493 0.583 / 0.676 0.38
4  4 1           29    0.139 / 0.159   0.410 / 0.451 0.587 / 0.649 0.283 / 0.321 0.506 / 0.569 0.21
10 3 1           29    0.121 / 0.137   0.381 / 0.425 0.588 / 0.650 0.258 / 0.294 0.493 / 0.559 0.21
16 1 2           29    0.291 / 0.327   0.735 / 0.833 1.36 / 1.56   0.580 / 0.632 1.09 / 1.21   0.39
16 2 1           29    0.223 / 0.254   0.321 / 0.356 0.571 / 0.633 0.254 / 0.292 0.395 / 0.455 0.19
22 1 1           29    0.181 / 0.205   0.615 / 0.630 1.09 / 1.12   0.436 / 0.519 0.913 / 0.970 0.28
== = =========== ===== =============== ============= ============= ============= ============= =========

No set brings every stage within 0.12% and 0.3%. buf1 alone gets there with three triplets of each capacitance operator (0.066% and 0.075%), but buf16 stays between 0.57% and 4.1% on every set, and its best sets (q = 16, r = 2 and q = 4, r = 4) reach only 0.57% and 0.59%. Raising q or r lowers the tails slowly, and extra triplets of M_met2 do little because each covers one leg of the cluster. Every set with r = 1 is worse on buf16 than the default. Because the tt sweep already fails on buf16, the other corners were not swept. The default is therefore kept:

=========== =====
order       value
=========== =====
q           4
r           2
triplets    1 for each operator
model order 17
=========== =====

The orders are DOCUMENT_Q, DOCUMENT_R and DOCUMENT_TRIPLETS in adpole/reduce.py. The moment method keeps its own block of q = 4 whatever the document's orders, and PRIMA takes the document model's order.

Baselines
---------

PRIMA is an Arnoldi basis of the nominal net alone, with the driver column and as many Krylov vectors as give the document model's order, projected by congruence on the same G(p) and C(p). It matches the first moments at the sinks at nominal widths. The stage bench plays it back as one more copy and prints its error ratios as prima_delay_error_ratio, prima_wire_delay_error_ratio and prima_slew_error_ratio, which gate nothing.

The Elmore estimate is the first moment from the driver pin to each sink at the sample's widths, with the sink capacitances and the driver pin held. The bench prints elmore_wire_delay_error_ratio, the largest |T_Elmore − t_net| / max(5% t_net, 2 ps) over the unseen width samples, every sink and both edges, where t_net is the full net's measured net delay (driver pin to sink) of that sample, sink and edge. This is the form of every other error ratio of the bench, with the Elmore delay in place of the reduced copy's time. The same Elmore delay is used for both edges, and it is never compared with the stage delay.

Commands
--------

The results table was made on this machine on one core by::

    PYTHONPATH=. taskset -c 6 .venv/bin/python -m adpole.poles

which studies all five stages at tt, ss and ff and writes the histograms. It took 90 to 110 s without the cache (2 to 10 s a stage and corner) and 2 s from the cache. With ``--jobs 2`` the pairs are shared over two processes. The stage bench builds the same three models on the same net and reads the same cache files. The sweep table was made on one core in 220 s by::

    PYTHONPATH=. taskset -c 6 .venv/bin/python -m adpole.poles --corners tt --sweep 4/1/2 4/2/1 6/2/1 4/1/4,4,4,1,1,1 4/2/3,1,1,1,1,1 8/2/1 4/1/3 4/2/1,1,1,2,2,2 4/3/1 6/3/1 12/1/2 12/2/1 2/4/1 8/2/1,1,1,2,2,2 8/3/1 12/2/1,1,1,2,1,1 20/1/1 3/4/1 4/1/4 4/2/1,1,1,3,3,3 4/2/2 4/2/3,3,3,1,1,1 4/4/1 10/3/1 16/1/2 16/2/1 22/1/1

An order set is written q/r/t, where t is one triplet count for every operator or six counts joined by commas.
