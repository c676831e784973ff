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

The reference document reports, for its 333-node industrial clock tree RCNetB with three metal-width parameters, a largest dominant-pole error under 0.12% over 1000 random evaluations and under 0.3% at ±30% ("Low-Rank Approximation Based Multi-Parameter Moment Matching", section Key Results). The table gives the same figures of the three models in percent over the six-parameter box, with the document method at its chosen orders (order 17), the moment method at order 29 and PRIMA at order 17. Its last row holds the reference document's figures of its own method, which varies widths alone.

====== ====== ============= =============== =========== ============= ========== ============
stage  corner document tail document vertex moment tail moment vertex PRIMA tail PRIMA vertex
====== ====== ============= =============== =========== ============= ========== ============
buf1   tt     1.02          1.45            0.112       0.139         1.71       3.08
buf1   ss     1.02          1.45            0.113       0.14          1.71       3.07
buf1   ff     1.02          1.45            0.111       0.138         1.71       3.09
buf4   tt     1.64          2.59            0.126       0.165         3.21       5.33
buf4   ss     1.64          2.58            0.126       0.166         3.20       5.32
buf4   ff     1.65          2.59            0.126       0.165         3.21       5.34
buf16  tt     2.32          4.31            0.126       0.164         5.90       9.35
buf16  ss     2.32          4.31            0.126       0.164         5.89       9.32
buf16  ff     2.32          4.31            0.126       0.164         5.92       9.37
inv2   tt     1.45          2.46            0.14        0.17          2.47       3.93
inv2   ss     1.45          2.45            0.14        0.17          2.47       3.92
inv2   ff     1.45          2.46            0.14        0.17          2.47       3.93
inv8   tt     1.58          3.05            0.138       0.171         5.16       8.80
inv8   ss     1.58          3.04            0.138       0.172         5.13       8.76
inv8   ff     1.58          3.05            0.138       0.171         5.18       8.83
RCNetB        below 0.12    below 0.3
====== ====== ============= =============== =========== ============= ========== ============

The document method misses the reference figures by a factor of 8.5 to 19 on the tail and 4.8 to 14 on the vertices. With widths alone the same models were at 0.40 to 1.00% and 0.46 to 1.12%, so the thickness parameters roughly double the tail. A vertex of the six-parameter box changes a segment's conductance by the factor (1 ± 0.3)², 0.49 to 1.69, against 0.7 to 1.3 with widths alone. The moment method reaches 0.11 to 0.14% on the tail and 0.14 to 0.17% at the vertices, and that error is the second-order Taylor model's own. At the vertices of buf1 at tt the full net's second-order model is 0.138% off the exact net, and the moment model is 2e-4% off the full net's second-order model. PRIMA, which has no parameter blocks, is 1.7 to 3.3 times worse than the document method on the tail. The corners differ only in the sink capacitance, so every figure stays within 1% of its value at tt. The stage bench prints the figures of its shipped model, which is the moment model on buf16 and inv8, where the document model misses the net-delay bound in playback, so their pole_error_max_pct and pole_error_vertex_pct are 0.126% and 0.164% (buf16) and 0.138% and 0.171% (inv8) at tt.

The errors at tt in more detail, in percent:

===== ======== ====== =============== ============ ========== ============ =============
stage model    median 95th percentile five, median five, tail five, vertex five, nominal
===== ======== ====== =============== ============ ========== ============ =============
buf1  document 0.0986 0.488           5.95         30.1       36.3         2.07
buf1  moment   0.0141 0.0465          218          241        251          220
buf1  PRIMA    0.336  1.05            2.25         23.2       28.9         7.6e-13
buf4  document 0.144  0.833           45.5         114        218          43.0
buf4  moment   0.0158 0.0711          215          523        709          215
buf4  PRIMA    0.473  1.83            2.33         32.0       49.6         7.5e-11
buf16 document 0.194  1.21            24.2         44.8       154          22.6
buf16 moment   0.0155 0.0712          359          604        661          347
buf16 PRIMA    0.608  2.67            1.83         29.2       100          2.0e-4
inv2  document 0.164  0.74            80.4         163        225          63.3
inv2  moment   0.017  0.0568          127          236        287          125
inv2  PRIMA    0.373  1.40            1.84         33.0       93.5         2.3e-12
inv8  document 0.157  0.883           23.8         170        226          21.4
inv8  moment   0.0169 0.0595          47.1         221        226          43.6
inv8  PRIMA    0.532  2.38            2.67         31.1       123          0.0428
===== ======== ====== =============== ============ ========== ============ =============

Every model places the dominant pole within 1e-7% at the nominal point. The worst of the five poles is another matter. The moment model's worst of the five is above 40% on every stage even at nominal, so its basis resolves the dominant pole and not the next ones. PRIMA matches all five within 0.05% at nominal and loses them only as the parameters move.

The sg13g2 stages
-----------------

The sg13g2 stages are studied in the same way, over the six parameters w and t of Metal2, Metal3 and Metal4, with every sink loaded by the A-pin capacitance of sg13g2_buf_1 that the project measures at the corner (2.798 fF at typ, 2.654 fF at slow and 2.953 fF at fast). The models have the orders of the sky130 stages, 17 for the document method and PRIMA and 29 for the moment method. The table gives the dominant pole's tail and vertex worst in percent, from::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --stages sgbuf1 sgbuf4 sgbuf16 sginv2 sginv8 --corners typ slow fast --jobs 4 --no-histogram

which read in 5.5 s the studies that the stage benches of ``signoff run signoff/sg13g2_stages.toml`` had cached.

======= ====== ============= =============== =========== ============= ========== ============
stage   corner document tail document vertex moment tail moment vertex PRIMA tail PRIMA vertex
======= ====== ============= =============== =========== ============= ========== ============
sgbuf1  typ    1.2           2.22            0.101       0.122         1.19       2.25
sgbuf1  slow   1.19          2.2             0.103       0.124         1.18       2.23
sgbuf1  fast   1.21          2.24            0.0993      0.119         1.2        2.27
sgbuf4  typ    1.71          2.53            0.119       0.155         2.65       4.57
sgbuf4  slow   1.71          2.52            0.12        0.157         2.62       4.47
sgbuf4  fast   1.71          2.54            0.118       0.154         2.68       4.68
sgbuf16 typ    2.78          5.59            0.118       0.153         7.19       11.3
sgbuf16 slow   2.78          5.58            0.119       0.155         7.18       11.2
sgbuf16 fast   2.78          5.6             0.117       0.152         7.2        11.3
sginv2  typ    1.61          2.4             0.136       0.164         2.13       3.31
sginv2  slow   1.61          2.4             0.137       0.165         2.13       3.3
sginv2  fast   1.61          2.41            0.135       0.163         2.13       3.32
sginv8  typ    2.4           4.59            0.134       0.165         5.18       8.23
sginv8  slow   2.4           4.59            0.134       0.166         5.16       8.19
sginv8  fast   2.4           4.59            0.133       0.164         5.21       8.28
======= ====== ============= =============== =========== ============= ========== ============

The figures follow those of the sky130 stages. The document method misses the reference figures by a factor of 10 to 23 on the tail, and sgbuf16 is the worst stage at 2.78% and 5.6%. The moment method reaches 0.099 to 0.137% on the tail and 0.119 to 0.166% at the vertices. sgbuf16 and sginv8 ship the moment model, whose document model misses the net-delay bound (1.667 and 1.511 of it at fast), so sgbuf16_pole_tail meets 0.12% at every corner (0.117 to 0.119%) and sginv8_pole_tail misses it (0.133 to 0.134%). The three stages that ship the document model miss the tail at 1.19 to 1.71%. Both rows are stretch rows and gate nothing. The corners again differ only in the sink capacitance, and every figure stays within 3% of its value at typ. sginv8 has since been left out of signoff/sg13g2_stages.toml, as OpenSTA cannot time it (doc/sta.rst, miss:stage:sginv8 in signoff/pending), so its rows here and the sginv8_pole rows were measured in the sign-off run before that; the study still runs it when named.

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
buf1        6715     9750     5297     38.17
buf4        1563     2340     1296     166.35
buf16       390.8    584.6    322.8    565.39
inv2        2515     3831     2016     128.17
inv8        628.2    957.4    503.9    462.69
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
buf1             document 2 1 9     0.0785   ff     1    56.0
buf4             document 4 2 17    0.3031   ff     10   81.9
buf16            moment   6 4 31    0.5149   ff     42   180.2
inv2             document 7 1 14    0.3777   ff     6    60.3
inv8             document 6 4 31    0.4566   ff     26   78.4
sgbuf1           document 2 1 9     0.2257   fast   1    26.6
sgbuf4           document 8 3 27    0.4952   slow   22   47.7
sgbuf16          document 4 4 29    0.4978   fast   24   90.5
sginv2           document 5 3 24    0.3432   typ    18   37.2
sginv8           document 6 4 30    0.4158   slow   26   69.6
================ ======== = = ===== ======== ====== ==== ============

The estimate is the worst over the corners of the kit, at the corner named, and sets counts the sets tried. buf16 is the one stage where no set passes. Its estimate falls from 4.39 at q = 2, r = 1 to 0.67 at q = 4, r = 3, and every set from q = 4, r = 4 onward lies between 0.515 and 0.554, where deflation holds the order at 29 to 32. The least, 0.5149 at q = 6, r = 4 (order 31), is kept, and buf16 ships the moment model (signoff/pending, miss:document_method:buf16). sginv8, which is left out of sign-off, is run by the rule as well and keeps its row. The times were taken by ``adpole select --jobs 2`` and ``adpole select --kit ihp-sg13g2 --jobs 2`` under ``taskset -c 2,3``, one stage a process, while the sg13g2 cells were characterised on the same two cores, and each includes the full net's delays at the 64 training points and three corners. The file rows were written by the same two commands.

The estimate beside playback
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate reads training points, so it is compared with playback at one scored sample per stage, the one where the document copy's net delay is worst in playback, with the document model at the committed orders. This comparison chooses nothing.

@@AGAINST@@

The sweep
~~~~~~~~~

The sweep reduces the document model of each set at one corner and gives for every stage the dominant pole's tail and vertex worst in percent and the estimate on the training points, written tail / vertex / estimate to the four digits that the command prints. It covers the former default q = 4, r = 2 and the sets that the stages chose, at tt.

=  =  ========  =========================  ========================  ======================  ========================  ======================
q  r  order     buf1                       buf4                      buf16                   inv2                      inv8
=  =  ========  =========================  ========================  ======================  ========================  ======================
2  1  9         8.08 / 11.6 / 0.07801      11.92 / 19.2 / 1.217      13.94 / 22.11 / 4.346   12.26 / 19.77 / 0.8597    13.64 / 21.37 / 4.862
7  1  14        2.403 / 4.515 / 0.034      6.093 / 9.75 / 0.5631     12.49 / 19.29 / 3.744   4.497 / 7.526 / 0.3759    9.313 / 14.82 / 3.44
4  2  17        1.018 / 1.449 / 0.01285    1.644 / 2.586 / 0.2996    2.319 / 4.309 / 1.122   1.45 / 2.458 / 0.279      1.58 / 3.048 / 1.167
8  2  21        0.8561 / 1.303 / 0.01053   1.464 / 2.03 / 0.2092     1.969 / 3.609 / 1.177   1.323 / 2.073 / 0.1606    1.348 / 2.269 / 0.5992
4  3  23        0.7017 / 1.068 / 0.01101   1.406 / 1.945 / 0.2007    1.634 / 2.515 / 0.6639  1.336 / 2.09 / 0.1649     1.353 / 2.282 / 0.6135
6  3  25        0.6105 / 0.9073 / 0.00967  1.398 / 1.943 / 0.2258    1.566 / 2.302 / 0.6233  0.9257 / 1.31 / 0.1186    1.317 / 2.112 / 0.5694
4  4  29        0.339 / 0.5288 / 0.006141  1.102 / 1.509 / 0.1499    1.501 / 2.141 / 0.5106  0.8291 / 1.202 / 0.07544  1.246 / 1.943 / 0.558
6  4  29 to 31  0.4234 / 0.6458 / 0.00685  0.8553 / 1.164 / 0.08766  1.499 / 2.141 / 0.5084  0.8033 / 1.176 / 0.07143  1.182 / 1.719 / 0.4506
=  =  ========  =========================  ========================  ======================  ========================  ======================

The former table gave 0.379 as the worst estimate over the five stages at q = 4, r = 2, with guessed driver resistances and on the playback's samples. At the measured resistances and on the training points the same set reads 1.12 on buf16 and 1.17 on inv8. The pole tail falls with the order on every stage, while the estimate need not (in the rule's log inv2 reads 0.814 at q = 3, r = 1 and 1.112 at q = 4, r = 1), so the rule reads the estimate and the tail chooses nothing. The table was made in 133 s on two processes by::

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

    PYTHONPATH=. .venv/bin/python -m adpole.poles --jobs 6

which studies all five stages at tt, ss and ff and writes the histograms. It read the studies that the stage benches of ``adpole run --stages buf1 buf4 buf16 inv2 inv8 --corners tt ss ff --speed`` had cached, in 8 s. The stage bench builds the same three models on the same net and reads the same cache files. The sweep table was made in 51 s on five processes by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --corners tt --jobs 5 --sweep 4/1/2 4/2/1 6/2/1 4/1/4,4,4,1,1,1 4/2/3,1,1,1,1,1 8/2/1 4/1/3 4/2/1,1,1,2,2,2 4/3/1 6/3/1 12/1/2 12/2/1 2/4/1 8/2/1,1,1,2,2,2 8/3/1 12/2/1,1,1,2,1,1 20/1/1 3/4/1 4/1/4 4/2/1,1,1,3,3,3 4/2/2 4/2/3,3,3,1,1,1 4/4/1 10/3/1 16/1/2 16/2/1 22/1/1

An order set is written q/r/t, where t is one triplet count for every operator or six counts joined by commas.
