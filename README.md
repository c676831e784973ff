# Adpole

Adpole is a regression bench for variational clock-net models behind the sky130_fd_sc_hd lpflow keep-alive clock cells. Each stage is one lpflow clock cell driving a generated clock-tree RC net on met2, met3 and met4. The net is written as a variational netlist in the relative width change of each layer (p_met2, p_met3, p_met4) and reduced by low-rank multi-parameter moment matching. The reduced models are realised as ngspice subcircuits and played back against the full net behind the same RC-extracted cell, at the tt, ss and ff corners, over seventeen width samples of the ±30% box. Every figure comes from the project's own ngspice and numerical runs.

The figures of the built stages, with the run that made them, are in doc/figures.rst, and the findings of the design review with the tests that cover them are in doc/design_review.rst.

## Stages

| stage | driver | sinks | net case | target load |
| --- | --- | --- | --- | --- |
| buf1 | sky130_fd_sc_hd__lpflow_clkbufkapwr_1 | 4 | tests/cases/ct_buf1.net | 40 fF |
| buf16 | sky130_fd_sc_hd__lpflow_clkbufkapwr_16 | 32 | tests/cases/ct_buf16.net | 580 fF |

The cases of buf4, inv2 and inv8 are generated and committed, but these stages are not played back yet. signoff/pending lists every part that is not built.

## Commands

| command | what it does |
| --- | --- |
| `make run` | creates .venv, installs the package, extracts the cells, plays back buf1 and buf16 at tt and prints their figures |
| `make test` | the same set-up, then pytest, every built stage at tt, ss and ff with a check of the committed choice of shipped model, and `signoff run signoff/stages.toml` |
| `adpole nets` | writes the net cases under tests/cases with fixed seeds |
| `adpole bench STAGE --corner C` | plays one stage back at one corner and prints its figures as `name = value` lines; the log goes to build/runs/STAGE-C/bench.log |
| `adpole run --stages … --corners … [--speed]` | runs benches side by side, one process each; `--speed` also times each model alone |
| `adpole select [--check]` | runs every built stage at every corner and writes, or with `--check` compares, baselines/shipped.csv |

Results are cached in build/cache, keyed by the deck, the files it includes, the sample, the analysis, the thresholds, the measuring code, the libngspice version and library hash, and any .spiceinit. `--no-cache` forces fresh runs.

## Tools

The project needs the tools of this machine image: ngspice 45 with libngspice, Magic (through `signoff extract`), and `signoff`, the project's sign-off command. `signoff run signoff/stages.toml` re-runs the stage benches at every corner, judges each spec row of signoff/stages.limits.toml and plants the faults of tests/faults. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The Python package is pinned in pyproject.toml (numpy, scipy, pandas, matplotlib, liberty-parser, pytest) and installed from PyPI into .venv.

## Kit files read

Every bench log names the files it read with their sha256.

| file under $PDK_ROOT/sky130A | used for |
| --- | --- |
| libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef | RPERSQ, CPERSQDIST, EDGECAPACITANCE and WIDTH of met2, met3 and met4, and RESISTANCE of via2 and via3 |
| libs.tech/combined/sky130.lib.spice, sections tt, ss and ff | device models |
| libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice | cell port order, plain netlists |
| libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95}.lib | thresholds, slew derate, units, operating conditions, voltage_map and the sink pin capacitance |
| build/extracted/CELL.spice, from `signoff extract signoff/stages.toml` | the RC-extracted cells of the stage decks |
