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

The orders were swept at tt over every set below, each up to the moment method's order of 29, on all five stages and over the six-parameter box. Each stage entry is the tail and the vertex worst of the dominant pole in percent. The last column is an estimate of the worst net-delay error ratio over the five stages and the playback's unseen samples, with the driver replaced by a resistor behind a 100 ps ramp (120 Ω for buf16, scaled inversely with drive strength for the others). It only indicates where the delay gates might move, and the gated figures come from playback.

== = =========== ===== ============= ============ =========== ============ ============ =========
q  r triplets    order buf1          buf4         buf16       inv2         inv8         net delay
== = =========== ===== ============= ============ =========== ============ ============ =========
4  1 2           17    7.61 / 10.8   9.59 / 14.9  12.6 / 19.5 8.45 / 14.5  12.7 / 19.8  1.18
4  2 1           17    1.02 / 1.45   1.64 / 2.59  2.32 / 4.31 1.45 / 2.46  1.58 / 3.05  0.379
6  2 1           19    0.947 / 1.38  1.59 / 2.42  2.25 / 4.00 1.42 / 2.27  1.38 / 2.40  0.438
4  1 4,4,4,1,1,1 20    7.93 / 11.1   10.7 / 16.8  12.7 / 19.6 8.54 / 14.4  12.7 / 19.8  1.13
4  2 3,1,1,1,1,1 21    0.932 / 1.31  1.62 / 2.46  2.31 / 4.30 1.44 / 2.24  1.45 / 2.79  0.323
8  2 1           21    0.856 / 1.30  1.46 / 2.03  1.97 / 3.61 1.32 / 2.07  1.35 / 2.27  0.397
4  1 3           23    1.83 / 2.48   8.28 / 13.1  12.6 / 19.5 2.82 / 4.17  12.2 / 19.1  1.03
4  2 1,1,1,2,2,2 23    0.962 / 1.40  1.62 / 2.40  2.24 / 4.09 1.44 / 2.23  1.40 / 2.56  0.337
4  3 1           23    0.702 / 1.07  1.41 / 1.95  1.63 / 2.52 1.34 / 2.09  1.35 / 2.28  0.207
6  3 1           25    0.611 / 0.907 1.40 / 1.94  1.57 / 2.30 0.926 / 1.31 1.32 / 2.11  0.198
12 1 2           25    1.21 / 2.09   2.74 / 4.38  7.09 / 11.3 2.29 / 3.54  5.95 / 9.53  0.6
12 2 1           25    0.744 / 1.14  1.27 / 1.80  1.57 / 2.36 0.74 / 1.18  1.29 / 2.23  0.178
2  4 1           27    0.421 / 0.632 1.43 / 1.91  1.53 / 2.19 0.898 / 1.31 1.31 / 2.07  0.175
8  2 1,1,1,2,2,2 27    0.737 / 1.10  1.36 / 1.85  1.64 / 2.62 1.30 / 2.06  1.35 / 2.26  0.299
8  3 1           27    0.454 / 0.684 1.36 / 1.82  1.55 / 2.25 0.836 / 1.22 1.29 / 2.04  0.193
12 2 1,1,1,2,1,1 27    0.742 / 1.13  1.26 / 1.75  1.55 / 2.32 0.725 / 1.15 1.28 / 2.22  0.202
20 1 1           27    0.419 / 0.64  1.71 / 2.43  3.18 / 4.59 1.41 / 2.22  2.75 / 4.47  0.34
3  4 1           28    0.339 / 0.529 1.13 / 1.54  1.50 / 2.15 0.839 / 1.22 1.29 / 2.06  0.195
4  1 4           29    1.80 / 2.38   8.23 / 13.0  12.6 / 19.4 2.69 / 3.98  12.2 / 19.1  1.01
4  2 1,1,1,3,3,3 29    0.164 / 0.287 1.52 / 2.15  2.19 / 3.90 0.787 / 1.38 1.37 / 2.34  0.362
4  2 2           29    0.92 / 1.36   1.61 / 2.38  2.19 / 4.00 1.44 / 2.19  1.40 / 2.56  0.347
4  2 3,3,3,1,1,1 29    0.78 / 1.12   1.61 / 2.40  2.25 / 4.09 0.985 / 1.70 1.38 / 2.37  0.367
4  4 1           29    0.339 / 0.529 1.10 / 1.51  1.50 / 2.14 0.829 / 1.20 1.25 / 1.94  0.203
10 3 1           29    0.316 / 0.49  1.01 / 1.37  1.50 / 2.14 0.74 / 1.08  1.21 / 1.88  0.21
16 1 2           29    0.655 / 0.984 1.91 / 2.92  4.43 / 6.93 1.54 / 2.27  3.01 / 5.18  0.395
16 2 1           29    0.495 / 0.752 0.883 / 1.20 1.42 / 2.10 0.722 / 1.03 0.992 / 1.52 0.151
22 1 1           29    0.418 / 0.637 1.57 / 2.30  2.91 / 4.18 1.18 / 1.90  2.57 / 3.92  0.299
== = =========== ===== ============= ============ =========== ============ ============ =========

No set brings any stage within 0.12% and 0.3% on both figures, and buf16 stays between 1.42% and 12.6% on the tail on every set. Its best sets (q = 16, r = 2 and q = 2 to 10 with r = 3 or 4) reach 1.42 to 1.57%. Raising q or r lowers the tails slowly, and extra triplets of M_met2 do little because each covers one leg of the cluster. Every set with r = 1 is worse on buf16 than the default. Because the tt sweep already fails on every stage, the other corners were not swept. The default is therefore kept:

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

The results tables were made on this machine by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --jobs 6

which studies all five stages at tt, ss and ff and writes the histograms. It read the studies that the stage benches of ``adpole run --stages buf1 buf4 buf16 inv2 inv8 --corners tt ss ff --speed`` had cached, in 8 s. The stage bench builds the same three models on the same net and reads the same cache files. The sweep table was made in 51 s on five processes by::

    PYTHONPATH=. .venv/bin/python -m adpole.poles --corners tt --jobs 5 --sweep 4/1/2 4/2/1 6/2/1 4/1/4,4,4,1,1,1 4/2/3,1,1,1,1,1 8/2/1 4/1/3 4/2/1,1,1,2,2,2 4/3/1 6/3/1 12/1/2 12/2/1 2/4/1 8/2/1,1,1,2,2,2 8/3/1 12/2/1,1,1,2,1,1 20/1/1 3/4/1 4/1/4 4/2/1,1,1,3,3,3 4/2/2 4/2/3,3,3,1,1,1 4/4/1 10/3/1 16/1/2 16/2/1 22/1/1

An order set is written q/r/t, where t is one triplet count for every operator or six counts joined by commas.
