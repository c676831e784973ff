# Adpole

Adpole is a regression bench for variational clock-net models behind the sky130_fd_sc_hd lpflow keep-alive clock cells. Each stage is one lpflow clock cell driving a generated clock-tree RC net on met2, met3 and met4. The net is written as a variational netlist in six parameters, the relative width change (w_met2, w_met3, w_met4) and thickness change (t_met2, t_met3, t_met4) of each layer, with the second-order Taylor terms that conductance and edge capacitance need (the w t cross term of conductance and the t² term of the edge capacitance, which goes as T^0.222). It is reduced by low-rank multi-parameter moment matching, and every reduced model keeps its second-order terms. The reduced models are realised as ngspice subcircuits and played back against the full net, written with its exact element values, behind the kit's plain cell netlist at the tt, ss and ff corners, over 27 samples of the ±30% box: the nominal point, the sixteen points of a 2^(6−2) fractional factorial (t_met3 = w_met2 w_met3 w_met4, t_met4 = w_met3 w_met4 t_met2), the thickness samples t_rcmin and t_rcmax read from the sheet resistance of the kit's RC-corner tech LEFs, and eight random points. The gates judge each stage's shipped second-order model, and a first-order copy of the document model is played beside it at tt as a study baseline. Passivity and the pole study cover the whole six-parameter box. Each bench also plays the full net with every figure of the kit's min and max tech LEFs, vias included, and prints the capacitance change of the thickness model beside the kit's OpenRCX rules. Neither gates anything. The full net of every sample is written as SPEF and timed by OpenSTA on the project's own Liberty, which is characterised from ngspice runs of the same plain netlists. Every figure comes from the project's own ngspice, OpenSTA and numerical runs.

The second kit, IHP SG13G2 (ihp-sg13g2), has no clock cells, so the project characterises sg13g2_buf_1 to _16 and sg13g2_inv_1 to _16 at typ, slow and fast into its own Liberty, with the PSP device models loaded through OSDI in every ngspice run. Its clock stages run the same method on nets of Metal2 to Metal4 behind the kit's plain sg13g2 buffers and inverters, over 25 samples (the kit has one tech LEF, so there are no thickness samples), timed by OpenSTA on the project's sg13g2 Liberty and on the kit's. sginv8 is left out of their sign-off and baselines: on the project's Liberty OpenSTA's dmp_ceff_elmore fails its driver solve for some of its samples and times them into the whole net capacitance (signoff/pending, miss:stage:sginv8; doc/sta.rst).

The figures of every stage and corner, with the run that made them, are in doc/figures.rst. The pole study is in doc/pole_study.rst, the Liberty in doc/liberty.rst, the timing comparison in doc/sta.rst, the cell delays against the kit's tables in doc/cell_delay.rst, the findings of the design reviews with the tests that cover them in doc/design_review.rst, and the time of each step of `make test` on two cores in doc/budget.rst.

## Stages

| stage | driver | sinks | net case | target load |
| --- | --- | --- | --- | --- |
| buf1 | sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 4 | tests/cases/ct_buf1.net | 40 fF |
| buf4 | sky130_fd_sc_hd__lpflow_clkbufkapwr_4 | 8 | tests/cases/ct_buf4.net | 170 fF |
| buf16 | sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 32 | tests/cases/ct_buf16.net | 580 fF |
| inv2 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 4 | tests/cases/ct_inv2.net | 130 fF |
| inv8 | sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | 16 | tests/cases/ct_inv8.net | 470 fF |

Every sink is the A pin of sky130_fd_sc_hd__lpflow_clkbufkapwr_1. An inverting stage's output falls on the input's rise, and its crossings are measured at the thresholds of the output's own edge. The shipped method of each stage (document or moment) and the document method's orders q and r are committed in baselines/shipped.csv, which `adpole select` writes by the order rule of doc/pole_study.rst. The rule reads only training points that playback never scores, and the bench reads the file, so playback gates the choice and never makes it. buf16 ships the moment model, because no set of orders brings its document model within half the net-delay bound on the training points (signoff/pending, miss:document_method:buf16).

| stage | driver | sinks | net case | target load |
| --- | --- | --- | --- | --- |
| sgbuf1 | sg13g2_buf_1 | 4 | tests/cases/sg_buf1.net | 40 fF |
| sgbuf4 | sg13g2_buf_4 | 8 | tests/cases/sg_buf4.net | 170 fF |
| sgbuf16 | sg13g2_buf_16 | 32 | tests/cases/sg_buf16.net | 580 fF |
| sginv2 | sg13g2_inv_2 | 4 | tests/cases/sg_inv2.net | 130 fF |
| sginv8 | sg13g2_inv_8 | 16 | tests/cases/sg_inv8.net | 470 fF, left out of sign-off (miss:stage:sginv8) |

The sg13g2 sinks are the A pin of sg13g2_buf_1, with the capacitance the project measures at each corner. Each deck feeds VDD from the corner's rail and ties VSS to 0 V. Every sg13g2 stage ships the document model at the orders the rule chose for it.

## Commands

| command | what it does |
| --- | --- |
| `make run [JOBS=N]` | creates .venv, installs the package, writes the project's Liberty at tt and plays back every stage at tt, N benches at a time (2 by default) |
| `make test` | the same set-up, then pytest, the lpflow Liberty of tt, ss and ff, the signoff configurations of the lpflow Liberty and the stages, the kit:sta check, the order rule's check of buf1's committed row, the baseline check of every corner, the Yosys mapping, the sg13g2 Liberty of typ, slow and fast with its signoff configuration, report and mapping, and the signoff configuration of the sg13g2 stages with their kit:sta check, the order rule's check of sgbuf1's row and the baseline checks |
| `make corners` | characterises both Liberty sets at every corner that the kits ship a Liberty for (16 of sky130_fd_sc_hd, 6 of sg13g2), runs signoff/lpflow_corners.toml and signoff/sg13g2_corners.toml, draws the histograms per arc and maps the clock design of each kit with every corner's Liberty, outside `make test` (doc/liberty.rst) |
| `adpole nets` | writes the net cases under tests/cases with fixed seeds |
| `adpole bench STAGE --corner C` | plays one stage back at one corner, runs the pole study and OpenSTA, and prints its figures as `name = value` lines; the log goes to build/runs/STAGE-C/bench.log |
| `adpole run --stages … --corners … [--jobs N] [--speed]` | runs N benches side by side (by default as many as the cores it may use), each one process with one ngspice thread and its own run folder, and ends them when it is ended; `--speed` also times each model alone |
| `adpole select [--kit K] [--stages …] [--check] [--jobs N]` | runs the order rule on the training points of kit K's stages (all five by default, sginv8 included) and writes their rows in baselines/shipped.csv, keeping the other rows; with `--check` it fails where a committed row differs from the rule's; the log of each stage goes to build/select/STAGE.log |
| `adpole baseline check --corner C` | compares the results of corner C with baselines/C.csv and writes build/reports/drift_C.md; `adpole baseline record` rewrites the baseline (doc/watch.rst) |
| `adpole baseline check --corner C --options … --tran …` | replays the stages under a changed option or analysis line with `adpole baseline play` and reports the drift; `adpole baseline listing DECK` prints the options ngspice holds for a deck |
| `python -m adpole.report` | writes the tables of doc/figures.rst from build/results |
| `python -m adpole.characterise --corners tt ss ff --jobs 2` | characterises the lpflow clock cells, printing a line as each cell and corner finishes, and writes build/lib/CORNER/adpole_lpflow_CORNER.lib with the NLDM tables and the CCS vectors of every arc |
| `python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2` | characterises sg13g2_buf_1 to _16 and sg13g2_inv_1 to _16 and writes build/lib/CORNER/adpole_sg13g2_CORNER.lib, judged by `signoff run signoff/sg13g2.toml` (doc/liberty.rst) |
| `python -m adpole.kitsta build/signoff/stages/report.json signoff/pending` | checks the kit:sta rows of signoff/pending against signoff's report; `--kit ihp-sg13g2` with build/signoff/sg13g2_stages/report.json for the sg13g2 stages |
| `python -m adpole.characterise --kit KIT --corners all` | characterises the kit's cells at every shipped corner, named by the kit (tt_100C_1v80, slow_1p35V_125C), into build/lib/CORNER/, and one corner can be given by that name as well |
| `python -m adpole.synth` | maps tests/cases/clock_tree.v with Yosys and the written Liberty of every CI corner, or of the corners given with `--corners` |
| `python -m adpole.poles` | the pole study of every stage and corner at the committed orders, the sweep of the document method's orders (`--sweep`) and the estimate beside playback (`--against`) |
| `python -m adpole.celldelay table` | times each driver, plain and RC-extracted, against the kit's tables at one point |
| `python -m adpole.pending signoff/pending` | fails on a pending row that names an accuracy check |
| `adpole verdict --corner C` | one line a stage with each gated figure of build/results against its bound; `make run` ends with it |

From an empty build/, `make run` took 816 s on one core (`taskset -c 0 make run JOBS=1`) and 466 s on two (`taskset -c 0,1 make run`), with other work on the machine at the same time (doc/budget.rst).

Playback results are cached in build/cache, keyed by the contents of the deck and of every file it reads at any depth, the sample, the analysis and options, the thresholds, the measuring code, the libngspice version and library hash, the kit's init commands, and any .spiceinit. `--no-cache` forces fresh runs.

Every sink is loaded with the A-pin capacitance of sky130_fd_sc_hd__lpflow_clkbufkapwr_1 that the project measures at each corner, with the characteriser's own run (the charge drawn from the input source over one ramp of the stage input's 0.1224740 ns transition, less the settled current, over the swing). The bench uses the mean of the rise and fall figures in the full and reduced nets and the pole study, and the project's Liberty carries the same rise and fall figures, so playback and OpenSTA load the sinks from one measurement. The kit Liberty's pin capacitance (2.097 fF at tt) is printed beside it and enters no model. The net generator sizes the wire of each case for its target load with the kit's figure, so the committed cases keep their geometry. OpenSTA's sign-off delay calculator is dmp_ceff_elmore. The project's Liberty also carries CCS output current vectors of every arc, taken from the characterisation transients and checked against their own NLDM entries (doc/liberty.rst), so on that Liberty ccs_ceff is timed beside dmp_ceff_elmore and arnoldi, each in its own OpenSTA run. The arnoldi and ccs_ceff figures are printed and gate nothing, and a bench fails its ccs_ceff figure where an arc fell back to dmp_ceff_elmore. OpenSTA 3.1.0 reports a failed driver solve of dmp_ceff_elmore only under the dcalc_error debug flag, so sta/stage.tcl sets it and a line that says "failed" fails the timing run as a Warning or Error line does.

| corner | sink pin, project (fF) | sink pin, kit Liberty (fF) |
| --- | --- | --- |
| tt | 1.6404 | 2.0970 |
| ss | 1.5942 | 2.0550 |
| ff | 1.6755 | 2.1580 |

## Tools

The project needs the tools of this machine image: ngspice 45 with libngspice, OpenSTA (`sta`), Yosys, Magic (through `signoff extract`, for the cell-delay table only), and `signoff`, the project's sign-off command. `signoff run signoff/stages.toml` re-runs the stage benches at every corner, judges each spec row and plants the faults of tests/faults, `signoff run signoff/lpflow.toml` judges the project's lpflow Liberty, `signoff run signoff/sg13g2.toml` its Liberty of the sg13g2 buffers and inverters, and `signoff run signoff/sg13g2_stages.toml` the sg13g2 stages with the low-VDD fault of tests/faults/sg13g2. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which .ci/run prints.

The Python package is pinned in pyproject.toml (numpy, scipy, pandas, matplotlib, liberty-parser, pytest) and installed from PyPI into .venv.

## Kit files read

Every bench log names the files it read with their sha256.

| file under $PDK_ROOT/sky130A | used for |
| --- | --- |
| libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | RPERSQ, CPERSQDIST, EDGECAPACITANCE, WIDTH and THICKNESS of met2, met3 and met4, and RESISTANCE of via2 and via3 |
| libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__{min,max}.tlef | RPERSQ, read as the thickness samples t_rcmin and t_rcmax, and every figure for the full net at the kit's RC corners |
| libs.tech/openlane/rules.openrcx.sky130A.{nom,min,max}.calibre | the lone-wire capacitance of each layer, compared with the thickness model |
| libs.tech/combined/sky130.lib.spice, sections tt, ss and ff | device models |
| libs.tech/ngspice/spinit | the set commands (`set ngbehavior=hsa`, the compatibility mode in which the kit's models are read, and `set ng_nomodcheck`) that every sky130 ngspice session runs before it loads a circuit |
| libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice | cell port order and the plain netlists of every deck |
| libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95}.lib | thresholds, slew derate, units, operating conditions, voltage_map, the index grids, the sink pin capacitance, and the kit's tables timed beside the project's Liberty |
| every .lib of libs.ref/sky130_fd_sc_hd/lib | the corner table, from each file's name, nom_voltage, nom_temperature and operating_conditions, and under `make corners` the figures of the row above for each corner |

| file under $PDK_ROOT/ihp-sg13g2 | used for |
| --- | --- |
| libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef | RPERSQ, CPERSQDIST, EDGECAPACITANCE, WIDTH and THICKNESS of Metal2 to Metal4, RESISTANCE of Via2 and Via3 |
| libs.tech/ngspice/models/cornerMOSlv.lib, sections mos_tt, mos_ss and mos_ff, with libs.tech/ngspice/osdi/psp103.osdi and psp103_nqs.osdi | device models, the OSDI modules loaded before every circuit |
| libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice | the cell netlists and the supply pins (VDD and VSS) |
| libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C}.lib | thresholds, slew derate, units, operating conditions (the rail), the index grids and the kit's tables |
| every .lib of libs.ref/sg13g2_stdcell/lib | the corner table, and under `make corners` the figures of the row above for each corner |
