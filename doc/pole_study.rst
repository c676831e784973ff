Pole study
==========

The pole study compares the dominant poles of every reduced model with those of the full net over the ±30% box of the six parameters, the width and thickness change of met2, met3 and met4. The net is taken with the driver pin held by an ideal source and every sink loaded with the A-pin capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 that the project measures at the corner, as in playback. The poles are −1/μ for the largest μ of C x = μ G x over every node but the driver pin. The five of smallest magnitude are kept, the dominant pole first.

Method
------

The full net is solved by Lanczos (scipy.sparse.linalg.eigsh with G as the inner product) when it has more than 200 free nodes and by a dense symmetric solve otherwise. Every Lanczos pair must have a residual below 1e-8, so a solve that stops short is an error and not a pole. A reduced model is solved densely for all its poles, and a μ below 1e-12 of the largest is a pole at infinity and is dropped.

Each model is evaluated at the nominal point, the 64 vertices and 1000 points drawn uniformly from the six-parameter box with seed 20261207. The full net is assembled at every point from its exact element values, with the edge capacitance at (1 + t)^0.222, and each reduced model from its second-order Taylor terms. At each point the poles of the full net are paired with those of the model by taking the closest remaining pair first, by relative error, and each model pole serves one full-net pole. A pole that the model lacks is therefore paired with a distant one and shows as a large error, instead of shifting the pairing of its neighbours. The error of a pole is |λ_model − λ_full| / |λ_full|.

=========== ===========================================================================
figure      definition
=========== ===========================================================================
tail        worst error of the dominant pole over the 1000 random points
vertex      worst error of the dominant pole over the 64 vertices
median, p95 median and 95th percentile of the dominant pole's error over the random points
five        the same statistics of the worst of the five poles at each point
=========== ===========================================================================

The stage bench prints the tail and the vertex of the shipped model as pole_error_max_pct and pole_error_vertex_pct, in percent, and logs every statistic of every model. The spec rows STAGE_pole_tail (max 0.12) and STAGE_pole_vertex (max 0.3) are stretch rows that print and gate nothing, because the specification compares the tail with the reference document and does not pass on it. A failed eigen solve of the full net or of a model withholds that model's figures, and the log names the point and the cause.

The study is cached in build/cache/poles-KEY.json. The key holds the sink capacitance and sink nodes, the seed, the number of points, the box, the solver settings, the source of adpole/poles.py and every matrix of the net and of each model, the second-order terms included. One histogram a stage and corner is written to build/reports/poles/STAGE-CORNER.png, with the random points of each model on a logarithmic axis, the vertices as markers, and 0.12% and 0.3% marked.

Results
-------

The reference document reports, for its 333-node industrial clock tree RCNetB with three metal-width parameters, a largest dominant-pole error under 0.12% over 1000 random evaluations and under 0.3% at ±30% ("Low-Rank Approximation Based Multi-Parameter Moment Matching", section Key Results). The table gives the same figures of the three models in percent over the six-parameter box, with the document method and PRIMA at each stage's committed orders (the order column), and the moment method at order 29. Its last row holds the reference document's figures of its own method, which varies widths alone.

===== ====== ===== ============= =============== =========== ============= ========== ============
stage corner order document tail document vertex moment tail moment vertex PRIMA tail PRIMA vertex
===== ====== ===== ============= =============== =========== ============= ========== ============
buf1  tt     9     8.08          11.6            0.112       0.139         5.62       9.91
buf1  ss     9     8.09          11.6            0.113       0.14          5.61       9.88
buf1  ff     9     8.08          11.6            0.111       0.138         5.63       9.94
buf4  tt     17    1.64          2.59            0.126       0.165         3.21       5.33
buf4  ss     17    1.64          2.58            0.126       0.166         3.2        5.32
buf4  ff     17    1.65          2.59            0.126       0.165         3.21       5.34
buf16 tt     31    1.5           2.14            0.126       0.164         3.81       5.57
buf16 ss     31    1.5           2.14            0.126       0.164         3.8        5.57
buf16 ff     31    1.5           2.14            0.126       0.164         3.81       5.58
inv2  tt     14    4.5           7.53            0.14        0.17          3.32       5.34
inv2  ss     14    4.49          7.53            0.14        0.17          3.32       5.3
inv2  ff     14    4.5           7.53            0.14        0.17          3.33       5.37
inv8  tt     31    1.18          1.72            0.138       0.171         3.34       4.98
inv8  ss     31    1.18          1.72            0.138       0.172         3.34       4.98
inv8  ff     31    1.18          1.72            0.138       0.171         3.34       4.98
RCNetB              below 0.12    below 0.3
===== ====== ===== ============= =============== =========== ============= ========== ============

The document method misses the reference figures on every stage, by a factor of 9.8 (inv8) to 67 (buf1) on the tail. The order rule chooses on net delay, and the tail follows the order it chose: buf1 at order 9 reads 8.08%, inv2 at order 14 reads 4.50%, and inv8 and buf16 at order 31 read 1.18% and 1.50%. At the former default of order 17 buf1 read 1.02% and inv2 1.45%, so the lower orders that the rule takes where the net delay allows raise the tail, and no stage's playback depends on it. The moment method reaches 0.11 to 0.14% on the tail and 0.14 to 0.17% at the vertices, and that error is the second-order Taylor model's own. At the vertices of buf1 at tt the full net's second-order model is 0.138% off the exact net, and the moment model is 2e-4% off the full net's second-order model. PRIMA at the document model's order is worse than the document method on every stage but buf1 and inv2, where the document model's few parameter blocks cost more than they give at low order. The corners differ only in the sink capacitance, so every figure stays within 1% of its value at tt. The stage bench prints the figures of its shipped model, so buf16, which ships the moment model, prints 0.126% and 0.164% at tt.

The errors at tt in more detail, in percent:

===== ======== ====== =============== ============ ========== ============ =============
stage model    median 95th percentile five, median five, tail five, vertex five, nominal
===== ======== ====== =============== ============ ========== ============ =============
buf1  document 1.07   4.37            2.36e+03     4.35e+03   5.25e+03     2.32e+03
buf1  moment   0.0141 0.0465          218          241        251          220
buf1  PRIMA    0.726  2.56            321          498        884          316
buf4  document 0.144  0.833           45.5         114        218          43
buf4  moment   0.0158 0.0711          215          523        709          215
buf4  PRIMA    0.473  1.83            2.33         32         49.6         7.51e-11
buf16 document 0.123  0.691           1.72         26.8       100          0.00183
buf16 moment   0.0155 0.0712          359          604        661          347
buf16 PRIMA    0.454  1.91            1.61         23.8       99.4         2.85e-11
inv2  document 0.519  1.81            265          475        887          250
inv2  moment   0.017  0.0568          127          236        287          125
inv2  PRIMA    0.458  1.8             1.93         46.6       96.4         5.54e-10
inv8  document 0.0949 0.542           2.64         30         113          0.202
inv8  moment   0.0169 0.0595          47.1         221        226          43.6
inv8  PRIMA    0.377  1.64            2.45         29.5       100          6.47e-12
===== ======== ====== =============== ============ ========== ============ =============

Every model places the dominant pole within 1e-7% at the nominal point, except the order-9 document models of buf1 and sgbuf1 (q = 2), which are 0.056% and 0.030% off there. The worst of the five poles is another matter. The moment model's worst of the five is above 40% on every stage even at nominal, so its basis resolves the dominant pole and not the next ones, and the document model of buf1, buf4 and inv2 does the same at orders 9 to 17. PRIMA and the order-31 document models match all five closely at nominal and lose them only as the parameters move.

The sg13g2 stages
-----------------

The sg13g2 stages are studied in the same way, over the six parameters w and t of Metal2, Metal3 and Metal4, with every sink loaded by the A-pin capacitance of sg13g2_buf_1 that the project measures at the corner (2.798 fF at typ, 2.654 fF at slow and 2.953 fF at fast). The document method and PRIMA are at each stage's committed orders, and the moment method at order 29 (28 on sginv2, where one vector deflates). The table gives the dominant pole's tail and vertex worst in percent, from::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --stages sgbuf1 sgbuf4 sgbuf16 sginv2 sginv8 --corners typ slow fast --jobs 2 --no-histogram

which read the studies that the stage benches of ``signoff run signoff/sg13g2_stages.toml`` had cached and ran those of sginv8, 15.7 s in all.

======= ====== ===== ============= =============== =========== ============= ========== ============
stage   corner order document tail document vertex moment tail moment vertex PRIMA tail PRIMA vertex
======= ====== ===== ============= =============== =========== ============= ========== ============
sgbuf1  typ    9     5.62          7.56            0.101       0.122         3.75       6.04
sgbuf1  slow   9     5.62          7.56            0.103       0.124         3.73       5.95
sgbuf1  fast   9     5.61          7.56            0.0993      0.119         3.78       6.27
sgbuf4  typ    27    1.25          1.7             0.119       0.155         2.15       3.31
sgbuf4  slow   27    1.24          1.69            0.12        0.157         2.15       3.3
sgbuf4  fast   27    1.25          1.71            0.118       0.154         2.16       3.32
sgbuf16 typ    29    1.66          2.32            0.118       0.153         2.98       4.24
sgbuf16 slow   29    1.66          2.32            0.119       0.155         2.98       4.24
sgbuf16 fast   29    1.66          2.33            0.117       0.152         2.99       4.24
sginv2  typ    24    1.02          1.41            0.136       0.164         1.6        2.55
sginv2  slow   24    1.01          1.4             0.137       0.165         1.59       2.54
sginv2  fast   24    1.02          1.41            0.135       0.163         1.61       2.55
sginv8  typ    30    1.16          1.56            0.134       0.165         2.95       4.43
sginv8  slow   30    1.16          1.56            0.134       0.166         2.94       4.41
sginv8  fast   30    1.16          1.57            0.133       0.164         2.97       4.45
======= ====== ===== ============= =============== =========== ============= ========== ============

The figures follow those of the sky130 stages. The document method misses the reference figures by a factor of 8.5 (sginv2) to 47 (sgbuf1) on the tail, and sgbuf1 at order 9 is the worst stage at 5.62% and 7.56%. The moment method reaches 0.099 to 0.137% on the tail and 0.119 to 0.166% at the vertices. Every sg13g2 stage ships the document model, so every sg13g2 pole_tail and pole_vertex row misses (signoff/pending, miss:pole_tail:sg13g2_document). Both rows are stretch rows and gate nothing. The corners again differ only in the sink capacitance, and every figure stays within 1% of its value at typ. sginv8 is left out of signoff/sg13g2_stages.toml, as OpenSTA cannot time it (doc/sta.rst, miss:stage:sginv8 in signoff/pending), and the study runs it when it is named.

Document method orders
----------------------

The document method has three orders: q, the length of the Krylov block of the driver, r, the length of the block started from each left singular vector, and the number of singular triplets kept for the conductance and capacitance operators of each layer (M and N of met2, met3 and met4, in that order). Gw_k and Gt_k are one matrix, and Ct_k is a multiple of Cw_k on a layer of one width, so the thickness operators share the SVD of the width operators and add no direction. The model order is 1 + q + r times the number of triplets, less any deflated vector. When more than one triplet is asked for and the last one falls in a cluster of equal singular values, the vectors are taken from that cluster along the projections of the driver's Krylov vectors, so the basis depends on the net alone. On these H-trees the top singular value of M_met2 repeats once for every met2 leg of like shape (17 times on buf16), and one triplet keeps one of those directions.

The orders, and with them the shipped method, are chosen per stage by the order rule below, on training points that playback never scores. ``adpole select`` runs the rule and writes its choice into baselines/shipped.csv, and the stage bench reads the orders and the shipped method from that file. Playback therefore gates the choice and never makes it. A document model that the file ships and playback then fails stays in as a failing row.

Order rule
~~~~~~~~~~

Sets are tried at rank one, one triplet an operator, over q from 2 to 8 and r from 1 to 6, 42 sets in all. They are taken in order of increasing nominal order 1 + q + r n, where n is the number of distinct operators (six on every stage of both kits), and the smaller q comes first where two sets have the same nominal order. At every corner of the stage's kit the document model of the set is reduced and its net-delay estimate is taken over all training points. The first set whose estimate is at most 0.5 at every corner is taken, the document model ships at its orders, and no further set is tried. Where no set passes, the moment model ships and the set of least estimate is kept, so that the document copy is still played back beside it. The realised order can be lower than the nominal one where a vector deflates, which happens from about order 29 on buf16, so the orders in the tables below are those of the reduced models.

The estimate is the linear-driver ramp response of poles.delay_estimate. The driver is a resistor behind a 0 to 1 V ramp of 100 ps, and the full net with its exact element values and the document model with its second-order terms are both run by the trapezoidal rule in steps of 0.5 ps up to 3 ns. The net delay of a sink runs from the driver pin's 50% crossing to the sink's. The estimate is the largest |t_model − t_full| / max(5% t_full, 2 ps) over every sink and training point, the form of the gated net-delay ratio. Only the rising edge is run, because a linear net has the same delays on both edges. All training points of a set are run in one array pass over the stacked reduced matrices.

The training points are the 48 vertices of the ±30% box that the 2^(6−2) factorial design leaves out and 16 points drawn uniformly from the box with their own seed, 20261223 (TRAINING_SEED in adpole/poles.py). poles.training_points refuses a point equal to any playback sample of the stage's kit, which is the nominal point, the sixteen factorial points, the thickness samples t_rcmin and t_rcmax of sky130A and the eight random samples. tests/test_order_rule.py shows for both kits that none is, and that every training point differs from every sample by more than 10⁻³ in at least one parameter.

The driver resistance is the slope of the driver's delay in load, read from the project's own Liberty of the corner (build/lib/CORNER/adpole_lpflow_CORNER.lib or adpole_sg13g2_CORNER.lib). It is the mean of the cell_rise and cell_fall slopes, at the stage's input transition of 0.1224740 ns, on the table interval that holds the net's nominal load (wire and sinks). A Liberty, cell or table that is missing, or a slope that is not positive, stops the rule with an error that names the stage and corner. Each resistance is written with its two slopes and its file in build/select/STAGE.log. The estimate depends on it (at review, sgbuf16's estimate at q = 4, r = 4 moved from 0.520 to 0.434 between 60 and 240 Ω), which is why it is measured for every stage and corner.

=========== ======== ======== ======== ====================
stage       typical  slow     fast     load at typical (fF)
=========== ======== ======== ======== ====================
buf1        6713     9750     5297     38.17
buf4        1563     2344     1272     166.35
buf16       390.8    586.0    316.8    565.39
inv2        2513     3835     1984     128.17
inv8        628.2    958.9    496.1    462.69
sgbuf1      2482     4002     1610     42.14
sgbuf4      621.2    1001.6   403.1    174.28
sgbuf16     156.0    251.6    101.4    597.11
sginv2      1238     1998     803.7    132.14
sginv8      309.8    499.9    201.4    478.56
=========== ======== ======== ======== ====================

The table gives the driver resistance in ohms at the typical, slow and fast corner of each kit (tt, ss and ff for the sky130 stages, typ, slow and fast for the sg13g2 stages). The rise slope exceeds the fall slope on every buffer, by up to a factor of 2.7 on lpflow_clkbufkapwr_1 at ff, and the mean is used.

Chosen orders
~~~~~~~~~~~~~

================ ======== = = ===== ======== ====== ==== ============
stage            method   q r order estimate corner sets time (s)
================ ======== = = ===== ======== ====== ==== ============
buf1             document 2 1 9     0.0785   ff     1    113.8
buf4             document 4 2 17    0.3034   ff     10   161.3
buf16            moment   6 4 31    0.5155   ff     42   405.6
inv2             document 7 1 14    0.3777   ff     6    116.6
inv8             document 6 4 31    0.4570   ff     26   210.4
sgbuf1           document 2 1 9     0.2257   fast   1    28.1
sgbuf4           document 8 3 27    0.4952   slow   22   48.3
sgbuf16          document 4 4 29    0.4978   fast   24   93.3
sginv2           document 5 3 24    0.3432   typ    18   37.3
sginv8           document 6 4 30    0.4158   slow   26   75.2
================ ======== = = ===== ======== ====== ==== ============

The estimate is the worst over the corners of the kit, at the corner named, and sets counts the sets tried. buf16 is the one stage where no set passes. Its estimate falls from 4.39 at q = 2, r = 1 to 0.67 at q = 4, r = 3, and every set from q = 4, r = 4 onward lies between 0.516 and 0.554, where deflation holds the order at 29 to 32. The least, 0.5155 at q = 6, r = 4 (order 31), is kept, and buf16 ships the moment model (signoff/pending, miss:document_method:buf16). sginv8, which is left out of sign-off, is run by the rule as well and keeps its row. The rows were written by ``adpole select --jobs 2`` and ``adpole select --kit ihp-sg13g2 --jobs 2``. The times were taken when ``adpole select --check --jobs 2`` and ``adpole select --kit ihp-sg13g2 --check --jobs 2`` ran the rule again on every stage under ``taskset -c 2,3``, one stage a process, and gave the committed rows. The sky130 times come from a run beside other work on the machine. Each time includes the full net's delays at the 64 training points and three corners, which is most of it where few sets are tried.

The estimate beside playback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate reads training points, so it is compared with playback at one scored sample per stage, the one where the document copy's net delay is worst in playback, with the document model at the committed orders. This comparison chooses nothing.

======= ====== = = ========== ======== ======== ===================
stage   corner q r sample     playback estimate estimate / playback
======= ====== = = ========== ======== ======== ===================
buf1    tt     2 1 factorial1 0.0732   0.0735   1.004
buf4    tt     4 2 factorial1 0.2345   0.2408   1.027
buf16   tt     6 4 factorial1 0.4727   0.5005   1.059
inv2    tt     7 1 factorial1 0.3088   0.3149   1.019
inv8    tt     6 4 factorial1 0.4331   0.4442   1.026
sgbuf1  typ    2 1 factorial1 0.2109   0.2174   1.031
sgbuf4  typ    8 3 factorial1 0.4882   0.3964   0.812
sgbuf16 typ    4 4 factorial1 0.4776   0.4617   0.967
sginv2  typ    5 3 factorial1 0.3134   0.3245   1.036
======= ====== = = ========== ======== ======== ===================

The worst sample is the all-minus point factorial1 on every stage. The estimate reads 0.97 to 1.06 of playback on eight stages and 0.81 on sgbuf4, whose playback is 0.488 of the bound at typ while the estimate on the training points is at most 0.495 at any corner. The half of the bound that the rule leaves covers that shortfall, but a stage whose estimate is low by more than a factor of 2 would ship a document model that fails playback, and its row would then fail sign-off. sginv8 has no playback results, since its benches are not part of sign-off. The table was printed from the results of ``signoff run signoff/stages.toml`` and ``signoff run signoff/sg13g2_stages.toml`` by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --against --stages buf1 buf4 buf16 inv2 inv8 --corners tt
    PYTHONPATH=. .venv/bin/python -m adpole.poles --against --stages sgbuf1 sgbuf4 sgbuf16 sginv2 --corners typ

The sweep
~~~~~~~~~

The sweep reduces the document model of each set at one corner and gives for every stage the dominant pole's tail and vertex worst in percent and the estimate on the training points, written tail / vertex / estimate to the four digits that the command prints. It covers the former default q = 4, r = 2 and the sets that the stages chose, at tt.

=  =  ========  ==========================  ========================  ======================  ========================  ======================
q  r  order     buf1                        buf4                      buf16                   inv2                      inv8
=  =  ========  ==========================  ========================  ======================  ========================  ======================
2  1  9         8.08 / 11.6 / 0.07803       11.92 / 19.2 / 1.217      13.94 / 22.11 / 4.346   12.26 / 19.77 / 0.8597    13.64 / 21.37 / 4.862
7  1  14        2.403 / 4.516 / 0.03401     6.093 / 9.75 / 0.5631     12.49 / 19.29 / 3.744   4.497 / 7.526 / 0.3758    9.313 / 14.82 / 3.44
4  2  17        1.018 / 1.449 / 0.01285     1.644 / 2.586 / 0.2996    2.319 / 4.309 / 1.122   1.45 / 2.458 / 0.2789     1.58 / 3.048 / 1.167
8  2  21        0.8561 / 1.303 / 0.01053    1.464 / 2.03 / 0.2092     1.969 / 3.609 / 1.177   1.323 / 2.073 / 0.1605    1.348 / 2.269 / 0.5992
4  3  23        0.7017 / 1.068 / 0.01101    1.406 / 1.945 / 0.2007    1.634 / 2.515 / 0.6639  1.336 / 2.09 / 0.1648     1.353 / 2.282 / 0.6135
6  3  25        0.6105 / 0.9073 / 0.009672  1.398 / 1.943 / 0.2258    1.566 / 2.302 / 0.6233  0.9257 / 1.31 / 0.1186    1.317 / 2.112 / 0.5694
4  4  29        0.339 / 0.5288 / 0.006142   1.102 / 1.509 / 0.1499    1.501 / 2.141 / 0.5106  0.8291 / 1.202 / 0.07538  1.246 / 1.943 / 0.558
6  4  29 to 31  0.4234 / 0.6458 / 0.006851  0.8553 / 1.164 / 0.08766  1.499 / 2.141 / 0.5084  0.8033 / 1.176 / 0.07145  1.182 / 1.719 / 0.4506
=  =  ========  ==========================  ========================  ======================  ========================  ======================

The former table gave 0.379 as the worst estimate over the five stages at q = 4, r = 2, with guessed driver resistances and on the playback's samples. At the measured resistances and on the training points the same set reads 1.12 on buf16 and 1.17 on inv8. The pole tail falls with the order on every stage, while the estimate need not (in the rule's log inv2 reads 0.814 at q = 3, r = 1 and 1.112 at q = 4, r = 1), so the rule reads the estimate and the tail chooses nothing. The table was made in 215 s on two processes (``taskset -c 4,5``, with other runs on the machine) by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --corners tt --jobs 2 --sweep 2/1/1 7/1/1 4/2/1 8/2/1 4/3/1 6/3/1 4/4/1 6/4/1

and tests/test_order_rule.py reruns buf1's entry of the q = 4, r = 2 row. An order set is written q/r/t, where t is one triplet count for every operator or six counts joined by commas.

The committed orders are in baselines/shipped.csv. DOCUMENT_Q, DOCUMENT_R and DOCUMENT_TRIPLETS in adpole/reduce.py (q = 4, r = 2, one triplet) are the defaults of the tests and of a reduction called without orders, and no stage bench uses them. The moment method keeps its own block of q = 4 whatever the document's orders, and PRIMA takes the document model's order.

Baselines
---------

PRIMA is an Arnoldi basis of the nominal net alone, with the driver column and as many Krylov vectors as give the document model's order, projected by congruence on the same G(p) and C(p). It matches the first moments at the sinks at nominal widths. The stage bench plays it back as one more copy and prints its error ratios as prima_delay_error_ratio, prima_wire_delay_error_ratio and prima_slew_error_ratio, which gate nothing.

The Elmore estimate is the first moment from the driver pin to each sink at the sample's widths, with the sink capacitances and the driver pin held. The bench prints elmore_wire_delay_error_ratio, the largest |T_Elmore − t_net| / max(5% t_net, 2 ps) over the unseen width samples, every sink and both edges, where t_net is the full net's measured net delay (driver pin to sink) of that sample, sink and edge. This is the form of every other error ratio of the bench, with the Elmore delay in place of the reduced copy's time. The same Elmore delay is used for both edges, and it is never compared with the stage delay.

Commands
--------

The results tables were made on this machine by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --jobs 2 --no-histogram

which studies all five stages at tt, ss and ff at the orders of baselines/shipped.csv. It read the studies that the stage benches of ``signoff run signoff/stages.toml`` had cached, in 7.3 s. The stage bench builds the same three models on the same net and reads the same cache files. The order rule is run by::

    PYTHONPATH=. .venv/bin/python -m adpole select --jobs 2
    PYTHONPATH=. .venv/bin/python -m adpole select --kit ihp-sg13g2 --jobs 2

and ``make test`` runs ``adpole select --check --stages buf1`` and ``adpole select --kit ihp-sg13g2 --check --stages sgbuf1``, which fail where the rule no longer gives the committed row.
