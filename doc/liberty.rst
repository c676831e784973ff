Liberty of the lpflow clock cells
=================================

The project's Liberty describes the ten lpflow keep-alive clock cells of sky130_fd_sc_hd (clkbufkapwr_1, _2, _4, _8, _16 and clkinvkapwr_1, _2, _4, _8, _16, each under the prefix sky130_fd_sc_hd__lpflow\_) at the tt, ss and ff corners. Every number in it comes from ngspice runs of the kit's plain SPICE netlist, which is the netlist that the stage decks and the ngspice side of every timed path simulate. The header is copied from the kit's Liberty, so OpenSTA and Yosys read the project's library and the kit's under the same thresholds, units and operating conditions.

Characterisation
----------------

Each cell is simulated at each corner in its own process, with one ngspice thread and a run folder under build/runs/liberty/CORNER/CELL. Before the deck is loaded, the session runs the set commands of the kit's libs.tech/ngspice/spinit, ``set ngbehavior=hsa`` and ``set ng_nomodcheck``, so the model cards are read in the compatibility mode that the kit asks for, as in signoff's own sky130 runs. The deck, decks/arc.sp, loads the corner's section of libs.tech/combined/sky130.lib.spice and the plain cell netlist, supplies KAPWR, VPWR and VPB separately from the voltage_map of the kit's Liberty of that corner, and drives A with a straight ramp from VGND to KAPWR and back. One transient holds both input edges, half a period apart, so each run measures one rise and one fall at one input transition and one load. The ramp's rail-to-rail time is the index_1 transition times slew_derate_from_library over the span between the slew thresholds (a 0.1224740 ns transition is a 0.204 ns ramp with the kit's 20 and 80% and a derate of 1).

.. list-table::
   :header-rows: 1

   * - Liberty value
     - measurement
   * - cell_rise, cell_fall
     - input crossing at input_threshold_pct to output crossing at output_threshold_pct, in the window of the input edge
   * - rise_transition, fall_transition
     - time between the slew thresholds of the output, over slew_derate_from_library
   * - rise_capacitance, fall_capacitance
     - charge drawn from the input source over the window of one input edge, less its settled DC current, divided by the swing, at the stage input's transition of 0.1224740 ns into the smallest load of the kit's grid
   * - leakage_power, when A and !A
     - power of KAPWR, VPWR and VPB at DC with A at each rail
   * - rise_power, fall_power
     - energy of KAPWR, VPWR and VPB over the output edge's window, less the load's C V² where the output rises

rise_power and fall_power hold internal energy in Liberty's sense. On a rising output the supplies also deliver the load's C V², which is taken out of rise_power, so that a tool adding the switching energy of the load does not count it twice. The charge and energy of a window are taken over the current less its settled DC value at the input level that the window ends at. The window ends exactly where the next ramp starts, so a current sampled there can carry part of the next edge, and over a window of several nanoseconds that part would outweigh the energy of a small cell. The analysis and options (.dc, .tran with a step of a thousandth of the run and gear integration at reltol 1e-4) are written once in adpole/characterise.py and reach the deck, the log and the cache key from there. gmin is 1e-15 so that the leakage is that of the cell and not of gmin.

The half period is found before the grid is run. It starts at the longest ramp of the grid plus 1 ns and doubles that margin until the slowest point (largest transition into the largest load) crosses both slew thresholds inside its window and ends within 0.5% of the swing from its rail. Any other point that fails the same test makes the cell fail.

Grid
----

The grid starts from the kit's index_1 and index_2 of the cell's delay tables at that corner. After each round, every rectangle of the grid is simulated at its center and the four timing tables are read there bilinearly, as signoff's arcs check reads a table between points. Where a center misses by more than 0.6 of max(5%, 2 ps), the midpoints of the rectangle's edges are simulated too, and the grid gains the rectangle's midpoint along the axis whose edge midpoints miss more, and along the other axis where its edge midpoints also miss by more than 0.6. The grid is refined at most four times, and no axis grows past 16 points. The margin of 0.4 leaves room for signoff's runs, which are coarser. A cell whose worst center still exceeds the bound after the last round is left out of the library and named in the log.

Header and library
------------------

adpole/liberty.py copies the header statements from the kit's Liberty of the corner as they are written there, namely technology, delay_model, the units, the thresholds and slew derate, nom_process, nom_voltage, nom_temperature, the default operating_conditions group and every voltage_map. To these it adds one statement, ``voltage_map ("VDD", …)`` at the corner's KAPWR rail, which ccs_ceff needs (Output current vectors). Before a cell is written, the thresholds, derate, supplies and temperature that its decks used are compared with the header, and any difference is an error that names the setting, the value used and the value in the header. A corner whose temperature lies outside −40 to 125 °C is flagged as extrapolated in the characterisation log and in the comment at the top of the library.

Each cell has its area from the kit's LEF, always_on, both leakage states and their mean, the five pg_pins, the A pin with its capacitances and max_transition, and the output pin with its function, power_down_function, limits, one combinational timing group (positive_unate for a buffer, negative_unate for an inverter) and one internal_power group. Every table holds its own index_1 and index_2, because the grids of the cells differ. Both pins have KAPWR as related_power_pin and VGND as related_ground_pin. The pin capacitances are written to 17 significant digits and the tables to 10. The stage testbench loads its sinks with the mean of the same rise and fall figures, and the two must agree to 1e-12 relative.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``python -m adpole.characterise --corners tt ss ff``
     - build/lib/CORNER/adpole_lpflow_CORNER.lib and build/lib/CORNER/characterise.log, which names every file read with its sha256
   * - ``signoff run signoff/lpflow.toml``
     - logic, liberty, arcs and reference checks of the three libraries, in build/signoff/lpflow
   * - ``python -m adpole.liberty_report``
     - build/reports/liberty/TABLE_CORNER.png for cell_rise, cell_fall, rise_transition and fall_transition at each corner, and build/reports/liberty/summary.csv

Measured results are cached in build/cache under a key of the deck with each included file replaced by its sha256, the settings read from the kit's Liberty, the analysis, the measuring code, the ngspice version and library, and the kit's init commands. ``--no-cache`` runs every point again. doc/samples/adpole_lpflow_clkbufkapwr_1_tt.lib is one cell at tt, written by the command in its first line.

Power-aware attributes
----------------------

The power-aware attributes are those of the kit's Liberty for the lpflow cells. Every cell is always_on : "true", and its output pin has power_down_function : "(!KAPWR+VGND)", because the cell is supplied from KAPWR and stays powered while VPWR is switched off.

.. list-table::
   :header-rows: 1

   * - pg_pin
     - pg_type
     - further attribute
   * - KAPWR
     - backup_power
     - none
   * - VPWR
     - primary_power
     - related_bias_pin : "VPB"
   * - VGND
     - primary_ground
     - related_bias_pin : "VNB"
   * - VPB
     - nwell
     - physical_connection : "device_layer"
   * - VNB
     - pwell
     - physical_connection : "device_layer"

Limits
------

Each cell is limited to the range it was characterised over, so that OpenSTA reports a pin driven or loaded past the grid instead of extrapolating a table. The limits are written in the library's units (ns and pF at every corner of sky130A).

.. list-table::
   :header-rows: 1

   * - attribute
     - group
     - value
   * - max_transition
     - pin A and the output pin
     - largest index_1 of the cell's tables
   * - max_capacitance
     - output pin
     - largest index_2 of the cell's tables
   * - default_max_transition
     - library
     - smallest of the cells' largest index_1

The library's default is the smallest of the cells' limits, so that it lies inside every cell's grid. OpenSTA applies it only to an output pin without a max_transition of its own, and every pin here has one.

With lpflow_clkbufkapwr_1 at tt driving 1 pF from a 0.2 ns input, report_check_types -max_slew -max_capacitance finds X past both limits on the project's library (a slew of 13.22 ns against 1.5 ns, and 1 pF against 0.13093 pF), as it does on the kit's (11.37 ns against 1.5048 ns). The tests run that case, and 0.1% past and 0.1% inside each limit, on libraries written from made-up tables. Note that report_check_types -violators of the OpenSTA installed here (3.1.0) leaves out a max_capacitance excess below 1 fF, which the same report without -violators marks VIOLATED, so the tests read the listing of every checked pin (-max_count).

Output current vectors
----------------------

Every timing group also holds a current-source (CCS) driver model of its arc, an output_current_rise and an output_current_fall group with one vector group at each point of the arc's grid. The NLDM tables stay in the group, so a reader without CCS support times the cell as before. The vectors come from the transients that write the tables, and no transient is added for them. decks/arc.sp loads the output through a 0 V source, VLOAD, in series with CLOAD, and the current through that source is the current that the output pin drives into the load.

.. list-table::
   :header-rows: 1

   * - statement
     - holds
   * - ``output_current_template ("ccs_current")``
     - variable_1 input_net_transition, variable_2 total_output_net_capacitance, variable_3 time, with no index of its own
   * - ``vector ("ccs_current")``, index_1
     - the input transition of the grid point
   * - index_2
     - the load of the grid point
   * - index_3
     - the sample times, counted from the start of the input ramp
   * - reference_time
     - the input's crossing of its delay threshold, on the origin of index_3
   * - values
     - the load current in the library's current unit (mA for sky130, µA for sg13g2), positive into the load on a rising output and negative on a falling one

OpenSTA 3.1.0 rebuilds the voltage of a vector from zero at its first time point, by trapezoids of the current over index_2, sets the last point to the library's VDD and looks times up by voltage. The rebuilt voltage must therefore be the output's own and must never step back. At small transitions and loads the output is first pushed past its starting rail through the Miller capacitance before it switches. A vector that began at the extreme of that excursion would rebuild a voltage offset by the excursion, which reaches 279 mV on lpflow_clkbufkapwr_1 at tt at 0.01 ns into 0.5 fF. On a 40 ps edge written by hand with a 0.3 V excursion (tests/test_ccs.py), such a vector rebuilds a delay 11.5 times the bound off the edge's own, against 0.02 times for a vector that begins where the output leaves its rail. Each vector therefore starts where the output last leaves its starting rail before it is half way, and the excursion before that point is left out and printed per cell and corner. A vector ends where the output comes within 0.1% of the swing from its final rail, or at the earlier point where its rebuilt voltage already does, so that the rail at the last point is never a step back.

The sample times are the run's own time points. Intervals are split until the rebuilt voltage, straight between points as OpenSTA reads it, lies within 0.1% of the swing of the simulated output and its last point within 0.05%, or until the vector holds 40 points. A point on a brief reversal of the current near the rail, such as the kick that the end of the input ramp gives a settled output, is dropped where the rebuilt voltage would step back.

ccs_ceff hands an arc to dmp_ceff_elmore without a message when the input slew, the near capacitance of the driver's π model or the total load lies outside the vectors' axes. The vectors of an arc therefore cover its whole grid, down to the smallest load, and an arc with a grid point that has no vector gets no CCS group. The half period of a cell is lengthened until the slowest point's output also comes within 0.1% of its rail, so that its vectors can end there.

ccs_ceff and prima look up a supply named VDD and stop with "VDD not defined in library" where there is none. The kit's lpflow voltage_map names no VDD, so the lpflow Liberty adds ``voltage_map ("VDD", …)`` at the corner's KAPWR rail (kit.py, vdd_from). It is the one statement of the written header that is not the kit's. The sg13g2 Liberty writes its own voltage_map, which names VDD at the rail.

Checks of the vectors
~~~~~~~~~~~~~~~~~~~~~

When a corner's library text has been built, adpole/characterise.py reads every vector group back from that text and checks each vector of each arc with adpole/ccs.py.

.. list-table::
   :header-rows: 1

   * - check
     - bound
   * - charge of the vector against index_2 times the swing, from the starting rail to the final one (a unit slip or a window cut short)
     - 1%
   * - delay from reference_time to the output threshold and slew between the slew thresholds, of the rebuilt voltage, against the NLDM entries of the same grid point
     - 1% of the entry or 1 ps, whichever is larger
   * - rebuilt voltage, with OpenSTA's rail at the last point, monotonic over the whole vector
     - exact
   * - rebuilt voltage against the simulated output between the vector's ends, recorded when the vector is taken
     - 0.5% of the swing

A group that does not parse, a vector whose template, indices or count of values do not fit, a grid point with no vector or with two, and a missing group of an arc that was kept each fail the arc. An arc that misses loses its group, is logged as ``left out ccs:CELL/CORNER/EDGE`` with its errors and is listed in signoff/pending. The text is then built and checked once more, and a miss at that stage fails the corner.

A falling vector written positive passes these checks, because they read the vector under the writer's convention, and with a lumped load OpenSTA returns the NLDM figure. tests/test_ccs_timing.py therefore times one cell a kit with ccs_ceff into a small RC net read from SPEF (10 fF at the driver pin, 200 Ω, 20 fF at the far end) and compares the arrival at the far end with ngspice of the same cell and RC. The same test applies tests/faults/ccs/falling_vectors_positive.patch to a copy and must see the comparison fail.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - edge
     - ccs_ceff (ps)
     - ngspice (ps)
     - error (%)
   * - lpflow_clkbufkapwr_4, tt
     - rise
     - 172.91
     - 173.57
     - −0.38
   * - lpflow_clkbufkapwr_4, tt
     - fall
     - 192.91
     - 194.55
     - −0.84
   * - sg13g2_inv_2, typ
     - rise
     - 102.70
     - 104.09
     - −1.34
   * - sg13g2_inv_2, typ
     - fall
     - 95.05
     - 96.69
     - −1.70
   * - lpflow_clkbufkapwr_4, tt, falling vectors written positive
     - fall
     - 329.81
     - 194.55
     - +69.5

The bound is 2%. The figures are printed by ``python tests/test_ccs_timing.py``, which runs the cases of the test.

Every arc of both Liberty sets carries vectors at every corner of CI, and none was left out. The table gives the worst figure of each check over the corner's cells, arcs and grid points, as the lines of the characterisation log that begin with ``ccs`` print it per cell, corner and edge. Every rebuilt voltage was monotonic, and every vector holds at most 40 points. The last column is the excursion that the vector leaves out at the stage input's 0.1224740 ns transition into the lightest load of the kit's grid, over the cells and both edges.

.. list-table::
   :header-rows: 1

   * - corner
     - arcs
     - vectors
     - charge (%)
     - delay (of the bound)
     - slew (of the bound)
     - rebuilt against simulated (% of the swing)
     - largest excursion (mV)
     - excursion at the stage input (mV)
   * - tt
     - 20
     - 2234
     - 0.304
     - 0.347
     - 0.441
     - 0.314
     - 439.2
     - 28.6 to 142.6
   * - ss
     - 20
     - 2706
     - 0.230
     - 0.505
     - 0.426
     - 0.381
     - 524.6
     - 60.1 to 178.1
   * - ff
     - 20
     - 2620
     - 0.213
     - 0.352
     - 0.488
     - 0.286
     - 376.6
     - 16.6 to 117.7
   * - typ
     - 20
     - 1960
     - 0.208
     - 0.780
     - 0.720
     - 0.379
     - 131.1
     - 10.6 to 59.1
   * - slow
     - 20
     - 1874
     - 0.192
     - 0.640
     - 0.582
     - 0.384
     - 165.8
     - 17.5 to 75.2
   * - fast
     - 20
     - 1854
     - 0.276
     - 0.785
     - 0.886
     - 0.386
     - 129.4
     - 7.1 to 43.3

At every corner the largest excursion lies at the smallest transition and load of the grid (0.01 ns into 0.5 fF for the lpflow cells, 0.0186 ns into 1 fF for sg13g2) on a falling output. The sky130 figures come from ``python -m adpole.characterise --corners tt ss ff --jobs 5`` and the sg13g2 figures from ``python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2 --no-cache``, and ``signoff run signoff/lpflow.toml`` and ``signoff run signoff/sg13g2.toml`` then ended with SIGNOFF PASS on the libraries with the vectors and the added voltage_map.

Results
-------

All ten cells were written at all three corners and none was left out. ``signoff run signoff/lpflow.toml`` ended with SIGNOFF PASS: 390 of 390 arcs items, 30 logic items and 102 liberty items passed. The median error of the delay and slew tables against the kit's tables of the same corner was 12.99% at tt, 18.33% at ss and 9.93% at ff, against the bound of 25% for a plain netlist.

In the table below, the grid is index_1 by index_2 points after refinement, and the between-point error is the worst center of the last round as a share of max(5%, 2 ps). The kit median is the median of |own − kit| / |kit| over the cell's entries in signoff's reference table. The worst arc is the delay or slew item of signoff's arcs check with the largest error as a share of max(5%, 2 ps), with its error in percent of ngspice (negative where the table is faster). Items marked between lie off the grid.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - grid
     - between-point error
     - kit median (%)
     - worst arc (share of bound)
     - worst arc (%)
     - where
   * - clkbufkapwr_1
     - tt
     - 9 × 7
     - 0.46
     - 12.3
     - 0.13
     - -0.65
     - delay/A-X/rise/between at slew 38.09 ps, load 5.645 fF
   * - clkbufkapwr_2
     - tt
     - 9 × 7
     - 0.48
     - 10.3
     - 0.38
     - -1.92
     - delay/A-X/fall/between at slew 202.4 ps, load 2.784 fF
   * - clkbufkapwr_4
     - tt
     - 8 × 7
     - 0.58
     - 13.3
     - 0.57
     - -2.83
     - delay/A-X/rise/between at slew 466.5 ps, load 3.332 fF
   * - clkbufkapwr_8
     - tt
     - 9 × 7
     - 0.49
     - 16.9
     - 0.19
     - -0.97
     - delay/A-X/fall/between at slew 38.09 ps, load 49.26 fF
   * - clkbufkapwr_16
     - tt
     - 9 × 7
     - 0.53
     - 23.2
     - 0.20
     - -1.01
     - delay/A-X/fall/between at slew 558.6 ps, load 72.22 fF
   * - clkinvkapwr_1
     - tt
     - 11 × 13
     - 0.48
     - 11.5
     - 0.09
     - -0.46
     - delay/A-Y/rise at slew 87.8 ps, load 191.4 fF
   * - clkinvkapwr_2
     - tt
     - 12 × 13
     - 0.56
     - 8.2
     - 0.14
     - -0.71
     - slew/A-Y/fall/between at slew 756.9 ps, load 2.684 fF
   * - clkinvkapwr_4
     - tt
     - 12 × 15
     - 0.51
     - 8.6
     - 0.22
     - -1.10
     - delay/A-Y/fall/between at slew 70.47 ps, load 7.56 fF
   * - clkinvkapwr_8
     - tt
     - 11 × 15
     - 0.53
     - 14.4
     - 0.30
     - -1.50
     - slew/A-Y/fall/between at slew 1288 ps, load 308.9 fF
   * - clkinvkapwr_16
     - tt
     - 11 × 15
     - 0.56
     - 20.0
     - 0.25
     - -1.25
     - slew/A-Y/rise/between at slew 242.4 ps, load 74.05 fF
   * - clkbufkapwr_1
     - ss
     - 11 × 7
     - 0.50
     - 20.8
     - 0.15
     - -0.74
     - delay/A-X/fall/between at slew 2984 ps, load 7.917 fF
   * - clkbufkapwr_2
     - ss
     - 10 × 8
     - 0.50
     - 16.6
     - 0.08
     - -0.39
     - slew/A-X/rise at slew 3387 ps, load 614.2 fF
   * - clkbufkapwr_4
     - ss
     - 10 × 7
     - 0.57
     - 19.9
     - 0.23
     - -1.17
     - slew/A-X/rise/between at slew 528.4 ps, load 4.184 fF
   * - clkbufkapwr_8
     - ss
     - 10 × 7
     - 0.54
     - 24.1
     - 0.28
     - -1.42
     - delay/A-X/rise/between at slew 325.2 ps, load 5.012 fF
   * - clkbufkapwr_16
     - ss
     - 10 × 8
     - 0.58
     - 27.4
     - 0.31
     - -1.53
     - delay/A-X/rise/between at slew 1489 ps, load 119 fF
   * - clkinvkapwr_1
     - ss
     - 13 × 12
     - 0.57
     - 14.7
     - 0.32
     - -1.61
     - delay/A-Y/rise/between at slew 2984 ps, load 58.76 fF
   * - clkinvkapwr_2
     - ss
     - 14 × 15
     - 0.53
     - 14.0
     - 0.21
     - -1.13
     - slew/A-Y/rise/between at slew 133.5 ps, load 2.683 fF
   * - clkinvkapwr_4
     - ss
     - 12 × 16
     - 0.56
     - 15.3
     - 0.12
     - -0.62
     - delay/A-Y/fall/between at slew 1489 ps, load 213.6 fF
   * - clkinvkapwr_8
     - ss
     - 13 × 16
     - 0.53
     - 19.2
     - 0.24
     - -1.22
     - slew/A-Y/fall/between at slew 1059 ps, load 12.49 fF
   * - clkinvkapwr_16
     - ss
     - 14 × 15
     - 0.54
     - 25.3
     - 0.37
     - -1.83
     - slew/A-Y/fall/between at slew 4194 ps, load 1536 fF
   * - clkbufkapwr_1
     - ff
     - 10 × 9
     - 0.59
     - 8.9
     - 0.20
     - +0.99
     - slew/A-X/fall/between at slew 1288 ps, load 17.09 fF
   * - clkbufkapwr_2
     - ff
     - 10 × 9
     - 0.59
     - 8.5
     - 0.34
     - -1.69
     - delay/A-X/fall/between at slew 202.4 ps, load 3.747 fF
   * - clkbufkapwr_4
     - ff
     - 9 × 8
     - 0.58
     - 7.9
     - 0.35
     - +1.76
     - slew/A-X/fall/between at slew 202.4 ps, load 40.09 fF
   * - clkbufkapwr_8
     - ff
     - 10 × 7
     - 0.58
     - 9.8
     - 0.46
     - +2.32
     - slew/A-X/rise/between at slew 558.6 ps, load 58.32 fF
   * - clkbufkapwr_16
     - ff
     - 10 × 8
     - 0.56
     - 16.2
     - 0.33
     - -1.63
     - delay/A-X/rise/between at slew 162.4 ps, load 20.89 fF
   * - clkinvkapwr_1
     - ff
     - 12 × 14
     - 0.51
     - 10.9
     - 0.44
     - -5.52
     - delay/A-Y/fall/between at slew 374.4 ps, load 0.9682 fF
   * - clkinvkapwr_2
     - ff
     - 12 × 15
     - 0.52
     - 8.5
     - 0.28
     - -1.60
     - delay/A-Y/fall/between at slew 162.4 ps, load 4.314 fF
   * - clkinvkapwr_4
     - ff
     - 12 × 16
     - 0.56
     - 8.5
     - 0.14
     - -0.70
     - slew/A-Y/rise/between at slew 105.1 ps, load 12.55 fF
   * - clkinvkapwr_8
     - ff
     - 12 × 16
     - 0.54
     - 8.4
     - 0.14
     - -0.71
     - slew/A-Y/rise/between at slew 969.2 ps, load 25.15 fF
   * - clkinvkapwr_16
     - ff
     - 11 × 16
     - 0.56
     - 17.7
     - 0.19
     - -0.94
     - slew/A-Y/rise/between at slew 374.4 ps, load 12.96 fF

The figures come from these commands, run in this order:

- ``python -m adpole.characterise --corners tt ss ff --jobs 5`` (1685 s of characterisation summed over the cells, one core a cell)
- ``signoff run signoff/lpflow.toml``
- ``python -m adpole.liberty_report``

The inverters' cell_fall is negative at the largest input transitions into the smallest loads at tt and ff. The plain netlist switches below half the swing, so on a slow rising input the output crosses 50% before the input does. A DC sweep of the plain netlist at each corner's supply, in the kit's compatibility mode, puts the switching point (where the output equals the input) of clkinvkapwr_2 to _16 at 46.6% of KAPWR at tt, 49.0% at ss and 45.3% at ff, and that of clkinvkapwr_1 half a point higher. At 1.5 ns into 0.5 fF, the corner entry of the tables, cell_fall is −68 ps (clkinvkapwr_1) to −101 ps (clkinvkapwr_16) at ff. At tt it is −10 ps to −26 ps for clkinvkapwr_2 to _16, while clkinvkapwr_1 stays at +17 ps. At ss, where the switching point lies within one point of half the swing, no entry is negative. Of the buffers only clkbufkapwr_1 has a negative delay, its cell_rise at ff (−43 ps at the same entry). These figures are read from the libraries written by ``python -m adpole.characterise --corners tt ss ff``.

At grid points the arcs check's runs differ from the tables by at most 0.60% at tt, 0.74% at ss and 0.44% at ff. Both run the kit's models in its compatibility mode. Without that mode the rising outputs of the buffers at ff are about 2.7% slower: at the grid point of lpflow_clkbufkapwr_8 at 0.4665 ns and 0.3376 pF, the arc deck run in batch gives a rise_transition of 414.66 ps without ``set ngbehavior=hsa`` and 403.53 ps with it, the characteriser's session gives 403.53 ps, and tests/test_kit_mode.py requires the session to agree with the batch run in the kit's mode to 0.1% there. The same test reads the ff table of lpflow_clkbufkapwr_16 at the center of a grid rectangle (1.288 ns into 0.3447 pF) against the batch run in the kit's mode, 219.61 ps against 213.64 ps (+2.79%), where the bound is 5%.

Liberty of the sg13g2 buffers and inverters
===========================================

The second kit, IHP SG13G2, has no clock cells of its own, so its clock stages use the buffers and inverters of sg13g2_stdcell. The project characterises sg13g2_buf_1, _2, _4, _8, _16 and sg13g2_inv_1, _2, _4, _8, _16 at the typ, slow and fast corners by the method of the lpflow cells above, on the kit's SPICE netlist, libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice. The same deck, measurement, grid refinement and writer serve both kits. Each kit is described once in adpole/kit.py (its files, routing layers and cuts, corners, supplies and compiled models), and the kit reader, the characteriser and the writer take everything kit-specific from that description.

.. list-table::
   :header-rows: 1

   * - corner
     - models section of cornerMOSlv.lib
     - VDD (V)
     - temperature (°C)
     - kit Liberty
   * - typ
     - mos_tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C.lib
   * - slow
     - mos_ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C.lib
   * - fast
     - mos_ff
     - 1.32
     - −40
     - sg13g2_stdcell_fast_1p32V_m40C.lib

All three temperatures lie inside −40 to 125 °C, so no sg13g2 corner is flagged as extrapolated.

Supplies and models
-------------------

The kit's Liberty files have no voltage_map and no pg_pin. The supply pins are therefore read from the cell netlist, as the ports of ``.subckt sg13g2_buf_1 X A VDD VSS`` that are not signal pins. VSS is the ground pin named by the kit description and is tied to 0 V, and VDD is fed from the voltage of the corner Liberty's operating_conditions, which must equal nom_voltage and the corner's VDD above. A Liberty without the operating_conditions named by default_operating_conditions is an error that names the file. The deck has no KAPWR, and the input swings between VSS and VDD.

The PSP transistor models of the kit are compiled Verilog-A. Every libngspice session of an sg13g2 run loads libs.tech/ngspice/osdi/psp103.osdi and psp103_nqs.osdi with ngspice's ``osdi`` command before any circuit, and the copy of the deck written to the run folder carries the same modules as ``pre_osdi`` lines in a ``.control`` block, so that it runs in batch as it ran in the session. A missing module is an error that names it. Both modules are needed, because the kit's model cards use psp103va and pspnqs103va. With psp103.osdi alone ngspice prints "Unknown model type pspnqs103va" and ignores the card, and the session treats that line as an error. The sha256 of each module is written to the characterisation log and enters the cache key.

The characterisation log of a corner names with its sha256 every file read: the tech LEF, the kit Liberty, cornerMOSlv.lib and the model files it includes, the cell netlist, the cell LEF that gives the areas, the two OSDI modules and decks/arc.sp.

Header and library
------------------

The header statements are copied from the kit's Liberty of the corner as for the lpflow cells, except technology, which the sg13g2 Liberty does not have. The kit description lists which of technology and voltage_map a kit's header holds, and a header that lacks one it should have, or has one it should not, is an error that names it. The library is written to build/lib/CORNER/adpole_sg13g2_CORNER.lib with voltage_map entries of its own, built from the supplies of the decks.

.. list-table::
   :header-rows: 1

   * - statement
     - value
   * - voltage_map
     - VDD at the operating_conditions voltage, VSS at 0
   * - pg_pin VDD
     - pg_type primary_power
   * - pg_pin VSS
     - pg_type primary_ground
   * - related_power_pin, related_ground_pin
     - VDD and VSS on pin A and on the output pin

The sg13g2 cells have no always_on and no power_down_function. The limits, tables, pin capacitances, leakage and output current vectors are written as for the lpflow cells. doc/samples/adpole_sg13g2_buf_1_typ.lib is one cell at typ, written by the command in its first line.

The input pin capacitance at the stage input's transition into 1 fF, the smallest load of the kit's grid, is 2.798 fF for sg13g2_buf_1 at typ (2.654 fF at slow and 2.953 fF at fast), against 2.263 fF in the kit's Liberty. Rise and fall agree within 0.01%. This is the figure that the sg13g2 stages load their sinks with.

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2``
     - build/lib/CORNER/adpole_sg13g2_CORNER.lib and build/lib/CORNER/characterise.log
   * - ``signoff run signoff/sg13g2.toml``
     - logic, liberty, arcs and reference checks of the three libraries, in build/signoff/sg13g2
   * - ``python -m adpole.liberty_report --kit ihp-sg13g2``
     - build/reports/liberty_sg13g2/TABLE_CORNER.png and summary.csv
   * - ``python -m adpole.synth --kit ihp-sg13g2``
     - tests/cases/clock_tree_sg13g2.v mapped with the library of each corner

The clock design of tests/cases/clock_tree_sg13g2.v is that of tests/cases/clock_tree.v with the sg13g2 cell names. Yosys places sg13g2_buf_4 with clkbufmap and sg13g2_inv_2 with techmap, and its eight sinks are sg13g2_buf_1. The mapping reports 224.9856 µm² at every corner, the sum of the areas in the written file, and Yosys prints no warning.

Results
-------

All ten cells were written at all three corners and none was left out. ``signoff run signoff/sg13g2.toml`` ended with SIGNOFF PASS: 390 of 390 arcs items, 30 logic items and 102 liberty items passed, and OpenSTA and Yosys read each library with no complaint. The median error of the delay and slew tables against the kit's tables was 6.35% at typ, 5.84% at slow and 5.57% at fast, against the bound of 25% for a plain netlist. The sg13g2 kit's tables lie closer to the plain netlist than the sky130 kit's lpflow tables do.

The columns are those of the lpflow table above.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - grid
     - between-point error
     - kit median (%)
     - worst arc (share of bound)
     - worst arc (%)
     - where
   * - buf_1
     - typ
     - 7 × 9
     - 0.54
     - 1.6
     - 0.17
     - -0.87
     - delay/A-X/rise/between at slew 1885 ps, load 51.9 fF
   * - buf_2
     - typ
     - 7 × 10
     - 0.41
     - 3.4
     - 0.09
     - -0.43
     - delay/A-X/rise/between at slew 1885 ps, load 480 fF
   * - buf_4
     - typ
     - 8 × 10
     - 0.46
     - 5.4
     - 0.22
     - -1.09
     - delay/A-X/fall/between at slew 951.9 ps, load 207.6 fF
   * - buf_8
     - typ
     - 7 × 10
     - 0.45
     - 6.2
     - 0.35
     - -1.73
     - slew/A-X/fall/between at slew 951.9 ps, load 35.91 fF
   * - buf_16
     - typ
     - 7 × 10
     - 0.46
     - 7.4
     - 0.20
     - -1.01
     - delay/A-X/fall/between at slew 135.3 ps, load 141 fF
   * - inv_1
     - typ
     - 9 × 11
     - 0.59
     - 6.0
     - 0.44
     - -2.21
     - slew/A-Y/rise/between at slew 951.9 ps, load 5.2 fF
   * - inv_2
     - typ
     - 12 × 11
     - 0.55
     - 7.3
     - 0.09
     - -0.45
     - slew/A-Y/rise at slew 1885 ps, load 129.6 fF
   * - inv_4
     - typ
     - 12 × 11
     - 0.61
     - 7.9
     - 0.37
     - -1.83
     - slew/A-Y/fall/between at slew 407.2 ps, load 70.45 fF
   * - inv_8
     - typ
     - 12 × 11
     - 0.68
     - 8.1
     - 0.34
     - -1.68
     - slew/A-Y/rise/between at slew 407.2 ps, load 35.91 fF
   * - inv_16
     - typ
     - 12 × 11
     - 0.71
     - 8.7
     - 0.32
     - -1.61
     - delay/A-Y/rise/between at slew 2196 ps, load 141 fF
   * - buf_1
     - slow
     - 7 × 9
     - 0.53
     - 1.4
     - 0.18
     - -0.88
     - delay/A-X/rise/between at slew 1885 ps, load 51.9 fF
   * - buf_2
     - slow
     - 7 × 10
     - 0.44
     - 3.4
     - 0.14
     - -0.70
     - delay/A-X/rise/between at slew 485.1 ps, load 103.8 fF
   * - buf_4
     - slow
     - 7 × 10
     - 0.48
     - 5.5
     - 0.45
     - -2.23
     - delay/A-X/fall/between at slew 485.1 ps, load 6.787 fF
   * - buf_8
     - slow
     - 7 × 10
     - 0.48
     - 6.2
     - 0.25
     - -1.25
     - delay/A-X/rise/between at slew 251.7 ps, load 35.91 fF
   * - buf_16
     - slow
     - 7 × 10
     - 0.49
     - 6.9
     - 0.09
     - -0.46
     - slew/A-X/rise/between at slew 251.7 ps, load 2304 fF
   * - inv_1
     - slow
     - 10 × 11
     - 0.60
     - 4.8
     - 0.13
     - -0.65
     - slew/A-Y/rise at slew 57.6 ps, load 300 fF
   * - inv_2
     - slow
     - 11 × 11
     - 0.58
     - 6.4
     - 0.54
     - -2.70
     - delay/A-Y/rise/between at slew 485.1 ps, load 18.17 fF
   * - inv_4
     - slow
     - 11 × 11
     - 0.67
     - 7.3
     - 0.36
     - -1.78
     - slew/A-Y/fall/between at slew 1107 ps, load 70.45 fF
   * - inv_8
     - slow
     - 11 × 11
     - 0.73
     - 8.0
     - 0.66
     - -3.30
     - delay/A-Y/fall/between at slew 485.1 ps, load 6.819 fF
   * - inv_16
     - slow
     - 11 × 11
     - 0.77
     - 8.6
     - 0.11
     - -0.54
     - slew/A-Y/fall at slew 951.9 ps, load 24.34 fF
   * - buf_1
     - fast
     - 8 × 9
     - 0.50
     - 1.8
     - 0.15
     - -0.73
     - delay/A-X/fall/between at slew 38.1 ps, load 9.4 fF
   * - buf_2
     - fast
     - 8 × 9
     - 0.52
     - 3.1
     - 0.33
     - -1.66
     - delay/A-X/fall/between at slew 951.9 ps, load 35.35 fF
   * - buf_4
     - fast
     - 9 × 9
     - 0.59
     - 4.6
     - 0.58
     - -2.91
     - delay/A-X/fall/between at slew 485.1 ps, load 12.57 fF
   * - buf_8
     - fast
     - 8 × 9
     - 0.59
     - 5.6
     - 0.35
     - -1.76
     - delay/A-X/fall/between at slew 1885 ps, load 70.83 fF
   * - buf_16
     - fast
     - 8 × 10
     - 0.41
     - 6.9
     - 0.33
     - -1.63
     - delay/A-X/rise/between at slew 951.9 ps, load 141 fF
   * - inv_1
     - fast
     - 9 × 11
     - 0.59
     - 6.0
     - 0.37
     - -1.84
     - delay/A-Y/rise/between at slew 77.1 ps, load 9.4 fF
   * - inv_2
     - fast
     - 10 × 11
     - 0.67
     - 6.8
     - 0.23
     - +1.15
     - slew/A-Y/rise/between at slew 135.3 ps, load 62.4 fF
   * - inv_4
     - fast
     - 10 × 11
     - 0.78
     - 7.3
     - 0.42
     - -2.09
     - slew/A-Y/rise/between at slew 135.3 ps, load 18.36 fF
   * - inv_8
     - fast
     - 10 × 11
     - 0.85
     - 7.9
     - 0.21
     - -1.05
     - delay/A-Y/fall/between at slew 2196 ps, load 35.91 fF
   * - inv_16
     - fast
     - 11 × 11
     - 0.70
     - 7.7
     - 0.52
     - -2.61
     - delay/A-Y/rise/between at slew 135.3 ps, load 281.1 fF

The figures come from these commands, run in this order on two cores (taskset -c 6,7):

- ``python -m adpole.characterise --kit ihp-sg13g2 --corners typ slow fast --jobs 2 --no-cache`` (2 min 26 s)
- ``signoff run signoff/sg13g2.toml`` (26 s)
- ``python -m adpole.liberty_report --kit ihp-sg13g2``

A cell takes 5 to 14 s at a corner with the PSP models, for 135 to 327 transients, so the sg13g2 library costs less than half as much as the lpflow one.

Every shipped corner
====================

A library release is characterised at every corner for which the kit ships a Liberty file: 16 corners of sky130_fd_sc_hd for the lpflow cells and 6 of sg13g2 for its buffers and inverters. CI keeps its sample of three corners a kit (tt, ss and ff, and typ, slow and fast), and ``make corners`` characterises and signs off the rest outside ``make test``. The method, the deck, the grid refinement and the writer are those of the sections above.

Corner table
------------

The corners are read from the kit's own Liberty folder, libs.ref/sky130_fd_sc_hd/lib and libs.ref/sg13g2_stdcell/lib. The file name gives the corner's name, its process word and the rail and temperature that it claims, so sky130_fd_sc_hd__ss_n40C_1v28.lib is the corner ss_n40C_1v28 (ss, 1.28 V, −40 °C) and sg13g2_stdcell_slow_1p35V_125C.lib is slow_1p35V_125C (slow, 1.35 V, 125 °C). The process word chooses the models section. The rail and temperature are then read from the header's nom_voltage and nom_temperature and from the voltage and temperature of the operating_conditions group that default_operating_conditions names. Each of the four must equal the figure in the name to 1e-9 relative, and one that differs is an error that names the attribute, its value and the file name.

.. list-table::
   :header-rows: 1

   * - kit
     - process word
     - models section
   * - sky130A
     - tt, ss, ff
     - tt, ss, ff of libs.tech/combined/sky130.lib.spice
   * - ihp-sg13g2
     - typ, slow, fast
     - mos_tt, mos_ss, mos_ff of libs.tech/ngspice/models/cornerMOSlv.lib

The two sky130 _ccsnoise files add noise models to corners that have a file of their own (ff_n40C_1v95 and ss_n40C_1v60), so they are read as repeats and skipped. A repeat whose own corner file is missing is an error, and so is a .lib file whose name fits no corner of the kit, so that a file added to the kit cannot pass unseen.

The CI names are kept and name the same files as before: tt is tt_025C_1v80, ss is ss_100C_1v60, ff is ff_n40C_1v95, typ is typ_1p20V_25C, slow is slow_1p08V_125C and fast is fast_1p32V_m40C. A test checks each CI row against the row read from its file, and checks all 22 rows read from the installed kits. Every command that takes ``--corners`` accepts a CI name, a corner by the kit's own name, or ``all`` for every shipped corner of the kit.

None of the 22 corners lies outside −40 to 125 °C. A corner that did would be flagged as extrapolated in the characterisation log, in the comment at the top of its library and in the output of ``python -m adpole.liberty_report``, and a test shows the flag on a copy of the tt header set to 150 °C.

Grid
----

Each corner starts from the index values of its own kit Liberty, which differ by corner, and gains points between them as at the CI corners. For lpflow_clkbufkapwr_1 the largest index_1 is 1.5 ns at every tt and ff corner and at ss_n40C_1v76, 5 ns at ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v44 and ss_n40C_1v60, and 10 ns at ss_100C_1v40, ss_n40C_1v35 and ss_n40C_1v40. Its largest index_2 ranges from 0.066 pF at ss_n40C_1v28 to 0.398 pF at ss_100C_1v40. The sg13g2 grids are the same at all six corners (2.507 ns and 0.3 pF for sg13g2_buf_1).

.. list-table::
   :header-rows: 1

   * - command
     - result
   * - ``python -m adpole.characterise --corners all``
     - build/lib/CORNER/adpole_lpflow_CORNER.lib and characterise.log for the 16 sky130 corners
   * - ``python -m adpole.characterise --kit ihp-sg13g2 --corners all``
     - build/lib/CORNER/adpole_sg13g2_CORNER.lib and characterise.log for the 6 sg13g2 corners
   * - ``signoff run signoff/lpflow_corners.toml``
     - logic, liberty, arcs and reference checks of the 16 lpflow libraries, in build/signoff/lpflow_corners
   * - ``signoff run signoff/sg13g2_corners.toml``
     - the same checks of the 6 sg13g2 libraries, in build/signoff/sg13g2_corners
   * - ``python -m adpole.liberty_report --corners all --signoff build/signoff/lpflow_corners --output build/reports/liberty_corners``
     - the histograms per arc of every corner, summary.csv, and corners.csv and corners.rst with one row a corner (``--kit ihp-sg13g2`` and the sg13g2 folders for the other kit)
   * - ``python -m adpole.synth --corners all``
     - the kit's clock design mapped by Yosys with the library of every corner (``--kit ihp-sg13g2`` for the other kit)

``make corners`` runs these commands in this order. The two limits files, signoff/lpflow_corners.limits.toml and signoff/sg13g2_corners.limits.toml, list every corner with its process, vdd and temp, and the project's configurations add the library paths and the cells. signoff's reference check finds the kit's table of a corner by its process word, nom_voltage and temperature.

Cells left out
--------------

A cell that signoff finds to miss at a corner is left out of that corner's library and listed in signoff/pending as NAME:liberty:CELL/CORNER/present, with its measured error. The characteriser reads these rows from the pending list (``--pending``, signoff/pending by default) and writes the library without the cell, and its log names the row. A missing or unreadable pending list stops the run.

No cell is left out at any shipped corner.

Results
-------

Every corner of both kits was characterised and written with all ten cells. ``signoff run signoff/lpflow_corners.toml`` ended with SIGNOFF PASS, with 2122 of 2122 arcs items, 160 logic items, 544 liberty items and 16 reference items passed. ``signoff run signoff/sg13g2_corners.toml`` ended with SIGNOFF PASS (780 arcs items). Yosys mapped the clock design of each kit with the library of every corner at the same area as the CI corners, with no warning.

The medians are those of |own − kit| / |kit| over the entries of signoff's reference table of the corner, per table type and over all four, where the bound is 25% for a plain netlist. The all-tables column equals signoff's own kit_median_error figure of each corner to 0.05%. The worst arc is the delay or slew item of the arcs check with the largest error as a share of max(5%, 2 ps). The characterisation time is summed over the cells, each on one core. The table was written by ``python -m adpole.liberty_report`` with the arguments of ``make corners``, from one run of ``taskset -c 2-7 make corners``, while other runs held the remaining two cores.

.. list-table::
   :header-rows: 1

   * - corner
     - cell_rise (%)
     - cell_fall (%)
     - rise_transition (%)
     - fall_transition (%)
     - all tables (%)
     - worst arc (share of bound)
     - cells written
     - characterisation (s)
   * - ff_100C_1v65
     - 13.0
     - 8.3
     - 8.8
     - 12.8
     - 10.7
     - 0.42
     - 10 of 10
     - 643
   * - ff_100C_1v95
     - 15.2
     - 10.1
     - 8.3
     - 11.8
     - 11.3
     - 0.51
     - 10 of 10
     - 947
   * - ff_n40C_1v56
     - 9.0
     - 7.4
     - 7.7
     - 14.2
     - 9.5
     - 0.49
     - 10 of 10
     - 889
   * - ff_n40C_1v65
     - 8.9
     - 8.1
     - 6.7
     - 13.6
     - 9.3
     - 0.36
     - 10 of 10
     - 842
   * - ff_n40C_1v76
     - 9.4
     - 8.1
     - 6.6
     - 12.9
     - 9.5
     - 0.47
     - 10 of 10
     - 649
   * - ff_n40C_1v95
     - 11.1
     - 8.1
     - 7.2
     - 11.9
     - 9.9
     - 0.49
     - 10 of 10
     - 735
   * - ss_100C_1v40
     - 16.2
     - 19.0
     - 16.1
     - 20.1
     - 18.1
     - 0.41
     - 10 of 10
     - 827
   * - ss_100C_1v60
     - 17.9
     - 18.6
     - 17.8
     - 18.8
     - 18.3
     - 0.49
     - 10 of 10
     - 720
   * - ss_n40C_1v28
     - 13.6
     - 20.0
     - 20.1
     - 24.5
     - 19.9
     - 0.24
     - 10 of 10
     - 525
   * - ss_n40C_1v35
     - 12.1
     - 19.2
     - 17.1
     - 21.5
     - 18.3
     - 0.54
     - 10 of 10
     - 523
   * - ss_n40C_1v40
     - 13.4
     - 18.3
     - 18.1
     - 20.4
     - 18.1
     - 0.55
     - 10 of 10
     - 619
   * - ss_n40C_1v44
     - 14.0
     - 18.8
     - 19.2
     - 20.3
     - 18.5
     - 0.52
     - 10 of 10
     - 548
   * - ss_n40C_1v60
     - 14.4
     - 17.1
     - 19.4
     - 17.5
     - 17.4
     - 0.52
     - 10 of 10
     - 581
   * - ss_n40C_1v76
     - 16.4
     - 19.0
     - 21.0
     - 16.8
     - 18.3
     - 0.47
     - 10 of 10
     - 365
   * - tt_025C_1v80
     - 11.8
     - 13.2
     - 12.5
     - 14.8
     - 13.0
     - 0.46
     - 10 of 10
     - 505
   * - tt_100C_1v80
     - 13.1
     - 13.4
     - 13.0
     - 15.6
     - 13.7
     - 0.45
     - 10 of 10
     - 485
   * - fast_1p32V_m40C
     - 5.4
     - 6.5
     - 4.5
     - 5.5
     - 5.6
     - 0.36
     - 10 of 10
     - 286
   * - fast_1p65V_m40C
     - 5.5
     - 5.9
     - 4.3
     - 4.5
     - 5.1
     - 0.52
     - 10 of 10
     - 277
   * - slow_1p08V_125C
     - 5.6
     - 6.6
     - 4.9
     - 6.1
     - 5.8
     - 0.45
     - 10 of 10
     - 249
   * - slow_1p35V_125C
     - 5.1
     - 6.4
     - 3.5
     - 5.1
     - 5.1
     - 0.56
     - 10 of 10
     - 254
   * - typ_1p20V_25C
     - 5.7
     - 6.9
     - 5.7
     - 7.3
     - 6.4
     - 0.56
     - 10 of 10
     - 323
   * - typ_1p50V_25C
     - 4.8
     - 6.0
     - 3.9
     - 5.1
     - 5.0
     - 0.46
     - 10 of 10
     - 265

No corner passes 0.56 of the arcs bound. The worst are typ_1p20V_25C (0.56, sg13g2_inv_1) and ss_n40C_1v40 (0.55), and no ff corner passes 0.51.

Every arc of both Liberty sets carries output current vectors at every shipped corner, and none was left out. Over the 19 corners outside CI the largest charge error is 0.36% (sg13g2_inv_16 at slow_1p35V_125C), the largest rebuilt delay 0.98 of its bound (lpflow_clkinvkapwr_1 rise at ff_100C_1v95) and the largest rebuilt slew 0.98 of its bound (sg13g2_inv_8 fall at fast_1p65V_m40C), as the ``ccs`` lines of each corner's characterisation log print them, and every rebuilt voltage is monotonic.
